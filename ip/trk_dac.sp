* Drift-tracking DAC
.subckt trk_dac T0 T1 T2 T3 T4 T5 T6 BYPASS VTRK VDD VSS

* Divide VDD into 128 codes
xrs128 VDD s127 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ about 5.6 kohm, 128 of them keep the string near 3 uA at ff_cold
xrs127 s127 s126 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs126 s126 s125 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs125 s125 s124 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs124 s124 s123 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs123 s123 s122 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs122 s122 s121 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs121 s121 s120 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs120 s120 s119 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs119 s119 s118 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs118 s118 s117 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs117 s117 s116 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs116 s116 s115 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs115 s115 s114 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs114 s114 s113 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs113 s113 s112 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs112 s112 s111 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs111 s111 s110 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs110 s110 s109 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs109 s109 s108 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs108 s108 s107 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs107 s107 s106 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs106 s106 s105 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs105 s105 s104 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs104 s104 s103 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs103 s103 s102 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs102 s102 s101 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs101 s101 s100 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs100 s100 s99 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs99 s99 s98 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs98 s98 s97 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs97 s97 s96 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs96 s96 s95 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs95 s95 s94 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs94 s94 s93 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs93 s93 s92 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs92 s92 s91 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs91 s91 s90 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs90 s90 s89 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs89 s89 s88 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs88 s88 s87 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs87 s87 s86 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs86 s86 s85 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs85 s85 s84 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs84 s84 s83 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs83 s83 s82 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs82 s82 s81 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs81 s81 s80 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs80 s80 s79 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs79 s79 s78 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs78 s78 s77 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs77 s77 s76 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs76 s76 s75 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs75 s75 s74 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs74 s74 s73 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs73 s73 s72 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs72 s72 s71 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs71 s71 s70 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs70 s70 s69 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs69 s69 s68 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs68 s68 s67 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs67 s67 s66 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs66 s66 s65 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs65 s65 s64 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs64 s64 s63 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs63 s63 s62 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs62 s62 s61 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs61 s61 s60 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs60 s60 s59 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs59 s59 s58 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs58 s58 s57 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs57 s57 s56 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs56 s56 s55 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs55 s55 s54 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs54 s54 s53 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs53 s53 s52 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs52 s52 s51 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs51 s51 s50 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs50 s50 s49 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs49 s49 s48 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs48 s48 s47 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs47 s47 s46 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs46 s46 s45 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs45 s45 s44 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs44 s44 s43 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs43 s43 s42 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs42 s42 s41 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs41 s41 s40 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs40 s40 s39 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs39 s39 s38 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs38 s38 s37 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs37 s37 s36 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs36 s36 s35 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs35 s35 s34 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs34 s34 s33 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs33 s33 s32 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs32 s32 s31 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs31 s31 s30 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs30 s30 s29 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs29 s29 s28 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs28 s28 s27 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs27 s27 s26 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs26 s26 s25 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs25 s25 s24 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs24 s24 s23 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs23 s23 s22 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs22 s22 s21 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs21 s21 s20 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs20 s20 s19 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs19 s19 s18 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs18 s18 s17 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs17 s17 s16 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs16 s16 s15 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs15 s15 s14 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs14 s14 s13 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs13 s13 s12 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs12 s12 s11 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs11 s11 s10 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs10 s10 s9 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs9 s9 s8 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs8 s8 s7 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs7 s7 s6 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs6 s6 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs5 s5 s4 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs4 s4 s3 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs3 s3 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs2 s2 s1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step
xrs1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.62 $ unit step

* Invert the code bits
xmit0p t0b T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, drives the tree gates of one bit, speed is not needed
xmit0n t0b T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmit1p t1b T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmit0p
xmit1n t1b T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmit0n
xmit2p t2b T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmit0p
xmit2n t2b T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmit0n
xmit3p t3b T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmit0p
xmit3n t3b T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmit0n
xmit4p t4b T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmit0p
xmit4n t4b T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmit0n
xmit5p t5b T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmit0p
xmit5n t5b T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmit0n
xmit6p t6b T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmit0p
xmit6n t6b T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmit0n
xmibypassp bypassb BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmit0p
xmibypassn bypassb BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmit0n

* Select the tap, nfets below mid-scale and pfets above
xms1_0a n1_0 t0b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-vt, about 7 kohm at 0.85 V and ss, -40 C, leaks under 1 nA hot
xms1_0b n1_0 T0 s1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_1a n1_1 t0b s2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_1b n1_1 T0 s3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_2a n1_2 t0b s4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_2b n1_2 T0 s5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_3a n1_3 t0b s6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_3b n1_3 T0 s7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_4a n1_4 t0b s8 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_4b n1_4 T0 s9 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_5a n1_5 t0b s10 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_5b n1_5 T0 s11 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_6a n1_6 t0b s12 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_6b n1_6 T0 s13 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_7a n1_7 t0b s14 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_7b n1_7 T0 s15 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_8a n1_8 t0b s16 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_8b n1_8 T0 s17 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_9a n1_9 t0b s18 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_9b n1_9 T0 s19 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_10a n1_10 t0b s20 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_10b n1_10 T0 s21 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_11a n1_11 t0b s22 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_11b n1_11 T0 s23 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_12a n1_12 t0b s24 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_12b n1_12 T0 s25 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_13a n1_13 t0b s26 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_13b n1_13 T0 s27 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_14a n1_14 t0b s28 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_14b n1_14 T0 s29 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_15a n1_15 t0b s30 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_15b n1_15 T0 s31 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_16a n1_16 t0b s32 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_16b n1_16 T0 s33 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_17a n1_17 t0b s34 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_17b n1_17 T0 s35 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_18a n1_18 t0b s36 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_18b n1_18 T0 s37 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_19a n1_19 t0b s38 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_19b n1_19 T0 s39 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_20a n1_20 t0b s40 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_20b n1_20 T0 s41 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_21a n1_21 t0b s42 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_21b n1_21 T0 s43 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_22a n1_22 t0b s44 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_22b n1_22 T0 s45 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_23a n1_23 t0b s46 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_23b n1_23 T0 s47 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_24a n1_24 t0b s48 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_24b n1_24 T0 s49 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_25a n1_25 t0b s50 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_25b n1_25 T0 s51 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_26a n1_26 t0b s52 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_26b n1_26 T0 s53 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_27a n1_27 t0b s54 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_27b n1_27 T0 s55 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_28a n1_28 t0b s56 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_28b n1_28 T0 s57 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_29a n1_29 t0b s58 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_29b n1_29 T0 s59 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_30a n1_30 t0b s60 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_30b n1_30 T0 s61 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_31a n1_31 t0b s62 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_31b n1_31 T0 s63 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms1_32a n1_32 T0 s64 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-vt at 0.5 um, 0.35 um leaks 0.55 uA/um at ff and 125 C
xms1_32b n1_32 t0b s65 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_33a n1_33 T0 s66 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_33b n1_33 t0b s67 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_34a n1_34 T0 s68 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_34b n1_34 t0b s69 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_35a n1_35 T0 s70 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_35b n1_35 t0b s71 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_36a n1_36 T0 s72 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_36b n1_36 t0b s73 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_37a n1_37 T0 s74 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_37b n1_37 t0b s75 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_38a n1_38 T0 s76 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_38b n1_38 t0b s77 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_39a n1_39 T0 s78 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_39b n1_39 t0b s79 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_40a n1_40 T0 s80 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_40b n1_40 t0b s81 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_41a n1_41 T0 s82 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_41b n1_41 t0b s83 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_42a n1_42 T0 s84 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_42b n1_42 t0b s85 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_43a n1_43 T0 s86 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_43b n1_43 t0b s87 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_44a n1_44 T0 s88 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_44b n1_44 t0b s89 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_45a n1_45 T0 s90 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_45b n1_45 t0b s91 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_46a n1_46 T0 s92 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_46b n1_46 t0b s93 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_47a n1_47 T0 s94 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_47b n1_47 t0b s95 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_48a n1_48 T0 s96 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_48b n1_48 t0b s97 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_49a n1_49 T0 s98 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_49b n1_49 t0b s99 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_50a n1_50 T0 s100 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_50b n1_50 t0b s101 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_51a n1_51 T0 s102 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_51b n1_51 t0b s103 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_52a n1_52 T0 s104 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_52b n1_52 t0b s105 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_53a n1_53 T0 s106 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_53b n1_53 t0b s107 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_54a n1_54 T0 s108 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_54b n1_54 t0b s109 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_55a n1_55 T0 s110 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_55b n1_55 t0b s111 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_56a n1_56 T0 s112 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_56b n1_56 t0b s113 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_57a n1_57 T0 s114 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_57b n1_57 t0b s115 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_58a n1_58 T0 s116 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_58b n1_58 t0b s117 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_59a n1_59 T0 s118 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_59b n1_59 t0b s119 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_60a n1_60 T0 s120 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_60b n1_60 t0b s121 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_61a n1_61 T0 s122 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_61b n1_61 t0b s123 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_62a n1_62 T0 s124 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_62b n1_62 t0b s125 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_63a n1_63 T0 s126 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms1_63b n1_63 t0b s127 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_0a n2_0 t1b n1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_0b n2_0 T1 n1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_1a n2_1 t1b n1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_1b n2_1 T1 n1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_2a n2_2 t1b n1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_2b n2_2 T1 n1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_3a n2_3 t1b n1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_3b n2_3 T1 n1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_4a n2_4 t1b n1_8 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_4b n2_4 T1 n1_9 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_5a n2_5 t1b n1_10 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_5b n2_5 T1 n1_11 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_6a n2_6 t1b n1_12 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_6b n2_6 T1 n1_13 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_7a n2_7 t1b n1_14 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_7b n2_7 T1 n1_15 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_8a n2_8 t1b n1_16 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_8b n2_8 T1 n1_17 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_9a n2_9 t1b n1_18 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_9b n2_9 T1 n1_19 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_10a n2_10 t1b n1_20 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_10b n2_10 T1 n1_21 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_11a n2_11 t1b n1_22 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_11b n2_11 T1 n1_23 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_12a n2_12 t1b n1_24 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_12b n2_12 T1 n1_25 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_13a n2_13 t1b n1_26 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_13b n2_13 T1 n1_27 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_14a n2_14 t1b n1_28 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_14b n2_14 T1 n1_29 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_15a n2_15 t1b n1_30 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_15b n2_15 T1 n1_31 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms2_16a n2_16 T1 n1_32 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_16b n2_16 t1b n1_33 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_17a n2_17 T1 n1_34 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_17b n2_17 t1b n1_35 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_18a n2_18 T1 n1_36 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_18b n2_18 t1b n1_37 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_19a n2_19 T1 n1_38 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_19b n2_19 t1b n1_39 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_20a n2_20 T1 n1_40 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_20b n2_20 t1b n1_41 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_21a n2_21 T1 n1_42 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_21b n2_21 t1b n1_43 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_22a n2_22 T1 n1_44 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_22b n2_22 t1b n1_45 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_23a n2_23 T1 n1_46 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_23b n2_23 t1b n1_47 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_24a n2_24 T1 n1_48 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_24b n2_24 t1b n1_49 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_25a n2_25 T1 n1_50 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_25b n2_25 t1b n1_51 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_26a n2_26 T1 n1_52 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_26b n2_26 t1b n1_53 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_27a n2_27 T1 n1_54 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_27b n2_27 t1b n1_55 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_28a n2_28 T1 n1_56 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_28b n2_28 t1b n1_57 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_29a n2_29 T1 n1_58 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_29b n2_29 t1b n1_59 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_30a n2_30 T1 n1_60 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_30b n2_30 t1b n1_61 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_31a n2_31 T1 n1_62 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms2_31b n2_31 t1b n1_63 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_0a n3_0 t2b n2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_0b n3_0 T2 n2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_1a n3_1 t2b n2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_1b n3_1 T2 n2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_2a n3_2 t2b n2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_2b n3_2 T2 n2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_3a n3_3 t2b n2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_3b n3_3 T2 n2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_4a n3_4 t2b n2_8 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_4b n3_4 T2 n2_9 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_5a n3_5 t2b n2_10 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_5b n3_5 T2 n2_11 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_6a n3_6 t2b n2_12 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_6b n3_6 T2 n2_13 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_7a n3_7 t2b n2_14 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_7b n3_7 T2 n2_15 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms3_8a n3_8 T2 n2_16 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_8b n3_8 t2b n2_17 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_9a n3_9 T2 n2_18 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_9b n3_9 t2b n2_19 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_10a n3_10 T2 n2_20 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_10b n3_10 t2b n2_21 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_11a n3_11 T2 n2_22 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_11b n3_11 t2b n2_23 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_12a n3_12 T2 n2_24 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_12b n3_12 t2b n2_25 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_13a n3_13 T2 n2_26 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_13b n3_13 t2b n2_27 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_14a n3_14 T2 n2_28 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_14b n3_14 t2b n2_29 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_15a n3_15 T2 n2_30 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms3_15b n3_15 t2b n2_31 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms4_0a n4_0 t3b n3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms4_0b n4_0 T3 n3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms4_1a n4_1 t3b n3_2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms4_1b n4_1 T3 n3_3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms4_2a n4_2 t3b n3_4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms4_2b n4_2 T3 n3_5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms4_3a n4_3 t3b n3_6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms4_3b n4_3 T3 n3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms4_4a n4_4 T3 n3_8 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms4_4b n4_4 t3b n3_9 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms4_5a n4_5 T3 n3_10 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms4_5b n4_5 t3b n3_11 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms4_6a n4_6 T3 n3_12 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms4_6b n4_6 t3b n3_13 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms4_7a n4_7 T3 n3_14 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms4_7b n4_7 t3b n3_15 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms5_0a n5_0 t4b n4_0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms5_0b n5_0 T4 n4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms5_1a n5_1 t4b n4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms5_1b n5_1 T4 n4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms5_2a n5_2 T4 n4_4 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms5_2b n5_2 t4b n4_5 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms5_3a n5_3 T4 n4_6 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms5_3b n5_3 t4b n4_7 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms6_0a n6_0 t5b n5_0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms6_0b n6_0 T5 n5_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms6_1a n6_1 T5 n5_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms6_1b n6_1 t5b n5_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a
xms7_0 tap t6b n6_0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_0a
xms7_1 tap t6b n6_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xms1_32a

* Stiffen the string during a bypass
xmbh bh bypassb VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ header, wide so that it tilts the 24 kohm booster by under half a code
xmbf bf BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ footer, half the header for about the same resistance
xrb16 bh b15 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ 1.5 kohm, eight codes of the main string
xrb15 b15 b14 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb14 b14 b13 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb13 b13 b12 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb12 b12 b11 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb11 b11 b10 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb10 b10 b9 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb9 b9 b8 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb8 b8 b7 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb7 b7 b6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb6 b6 b5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb5 b5 b4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb4 b4 b3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb3 b3 b2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb2 b2 b1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xrb1 b1 bf VSS sky130_fd_pr__res_high_po w=1.41 l=5.43 $ as xrb16
xmt1 s8 BYPASS b1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tie below mid-scale, as a lower tree switch
xmt2 s16 BYPASS b2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1
xmt3 s24 BYPASS b3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1
xmt4 s32 BYPASS b4 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1
xmt5 s40 BYPASS b5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1
xmt6 s48 BYPASS b6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1
xmt7 s56 BYPASS b7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1
xmt8n s64 BYPASS b8 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmt1
xmt8p s64 bypassb b8 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmt9
xmt9 s72 bypassb b9 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard vt, a low-vt pfet would short the string through the booster when hot
xmt10 s80 bypassb b10 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmt9
xmt11 s88 bypassb b11 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmt9
xmt12 s96 bypassb b12 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmt9
xmt13 s104 bypassb b13 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmt9
xmt14 s112 bypassb b14 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmt9
xmt15 s120 bypassb b15 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmt9

* Filter the tap onto VTRK
xrf1_1 tap f1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ 345 um strip, about 0.34 Mohm
xrf1_2 f1_1 f1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_3 f1_2 f1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_4 f1_3 f1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_5 f1_4 f1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_6 f1_5 f1_6 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_7 f1_6 f1_7 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_8 f1_7 f1_8 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_9 f1_8 f1_9 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_10 f1_9 f1_10 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_11 f1_10 f1_11 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_12 f1_11 f1_12 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_13 f1_12 f1_13 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf1_14 f1_13 j1 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_1 j1 f2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_2 f2_1 f2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_3 f2_2 f2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_4 f2_3 f2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_5 f2_4 f2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_6 f2_5 f2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_7 f2_6 f2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_8 f2_7 f2_8 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_9 f2_8 f2_9 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_10 f2_9 f2_10 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_11 f2_10 f2_11 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_12 f2_11 f2_12 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_13 f2_12 f2_13 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf2_14 f2_13 j2 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_1 j2 f3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_2 f3_1 f3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_3 f3_2 f3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_4 f3_3 f3_4 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_5 f3_4 f3_5 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_6 f3_5 f3_6 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_7 f3_6 f3_7 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_8 f3_7 f3_8 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_9 f3_8 f3_9 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_10 f3_9 f3_10 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_11 f3_10 f3_11 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_12 f3_11 f3_12 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_13 f3_12 f3_13 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf3_14 f3_13 j3 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_1 j3 f4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_2 f4_1 f4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_3 f4_2 f4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_4 f4_3 f4_4 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_5 f4_4 f4_5 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_6 f4_5 f4_6 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_7 f4_6 f4_7 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_8 f4_7 f4_8 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_9 f4_8 f4_9 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_10 f4_9 f4_10 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_11 f4_10 f4_11 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_12 f4_11 f4_12 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_13 f4_12 f4_13 VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xrf4_14 f4_13 VTRK VSS sky130_fd_pr__res_high_po w=0.35 l=345 $ as xrf1_1
xcf VTRK VSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9 $ with the varactor and the strips' own capacitance, 43 us typical

* Bypass the filter
xmbj1n j1 BYPASS tap VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharges one leg, minimum size
xmbj1p j1 bypassb tap VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmbyp
xmbj2n j2 BYPASS tap VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmbj1n
xmbj2p j2 bypassb tap VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmbj1p
xmbj3n j3 BYPASS tap VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmbj1n
xmbj3p j3 bypassb tap VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xmbj1p
xmbyn VTRK BYPASS tap VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-vt, carries mid-scale when cold
xmbyp VTRK bypassb tap VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard vt, a low-vt pfet's leakage would short the filter resistor when hot
.ends trk_dac
