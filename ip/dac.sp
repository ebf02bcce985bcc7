* Precharge DAC and tracking comparator
.subckt dac D0 D1 D2 D3 EN DRIVE VCZ VCTRL CMP IBN VDD VSS

* Divide VDD for the comparator
xrt16 VDD t15 VSS sky130_fd_pr__res_high_po w=0.69 l=34.27 $ 0.5 V above tap 15, about 16.7 kohm
xrt15 t15 t14 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step of 60 mV, about 2 kohm keeps the string near 30 uA
xrt14 t14 t13 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt13 t13 t12 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt12 t12 t11 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt11 t11 t10 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt10 t10 t9 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt9 t9 t8 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt8 t8 t7 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt7 t7 t6 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt6 t6 t5 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt5 t5 t4 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt4 t4 t3 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt3 t3 t2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt2 t2 t1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt1 t1 t0 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13 $ unit step
xrt0 t0 tfoot VSS sky130_fd_pr__res_high_po w=0.69 l=26.9 $ 0.4 V to tap 0, less the footer's resistance
xmft tfoot EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 100 ohm, 1% of the bottom resistor

* Divide VDD for the precharge
xmhp ptop preb VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.3 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3 $ about 24 ohm against the 510 ohm top resistor, 0.3 um to cut hot leakage
xrp16 ptop p15 VSS sky130_fd_pr__res_high_po w=5.73 l=7.8 $ 0.5 V above tap 15, less the header's resistance
xrp15a p15 p14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ two in parallel make a 65 ohm step, so the whole string is near 1.9 kohm
xrp15b p15 p14 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp14a p14 p13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp14b p14 p13 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp13a p13 p12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp13b p13 p12 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp12a p12 p11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp12b p12 p11 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp11a p11 p10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp11b p11 p10 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp10a p10 p9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp10b p10 p9 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp9a p9 p8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp9b p9 p8 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp8a p8 p7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp8b p8 p7 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp7a p7 p6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp7b p7 p6 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp6a p6 p5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp6b p6 p5 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp5a p5 p4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp5b p5 p4 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp4a p4 p3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp4b p4 p3 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp3a p3 p2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp3b p3 p2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp2a p2 p1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp2b p2 p1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp1a p1 p0 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp1b p1 p0 VSS sky130_fd_pr__res_high_po w=5.73 l=1.0 $ unit half step
xrp0 p0 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.32 $ 0.4 V to tap 0, about 430 ohm

* Buffer the code
xmbp0 db0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 2.3 pF of switch gates
xmbn0 db0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width
xmtp0 dt0 db0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 2.3 pF of switch gates
xmtn0 dt0 db0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width
xmbp1 db1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 2.3 pF of switch gates
xmbn1 db1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width
xmtp1 dt1 db1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 2.3 pF of switch gates
xmtn1 dt1 db1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width
xmbp2 db2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 2.3 pF of switch gates
xmbn2 db2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width
xmtp2 dt2 db2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 2.3 pF of switch gates
xmtn2 dt2 db2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width
xmbp3 db3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 2.3 pF of switch gates
xmbn3 db3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width
xmtp3 dt3 db3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 2.3 pF of switch gates
xmtn3 dt3 db3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width

* Gate the precharge with EN
xmgp1 gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
xmgp2 gate DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
xmgn1 gate DRIVE gmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, drives only one inverter
xmgn2 gmid EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, drives only one inverter
xmip pre gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the output nfets and the next inverter
xmin pre gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the pfet, at half width
xmjp preb pre VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives the 300 um header and the output pfets
xmjn preb pre VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the pfet, at half width
xmep enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmen enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Select the comparator reference
xca1_0 ca1_0 db0 t0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca1_1 ca1_0 dt0 t1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca1_2 ca1_1 db0 t2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca1_3 ca1_1 dt0 t3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca1_4 ca1_2 db0 t4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca1_5 ca1_2 dt0 t5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca1_6 ca1_3 db0 t6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca1_7 ca1_3 dt0 t7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca1_8 ca1_4 dt0 t8 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca1_9 ca1_4 db0 t9 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca1_10 ca1_5 dt0 t10 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca1_11 ca1_5 db0 t11 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca1_12 ca1_6 dt0 t12 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca1_13 ca1_6 db0 t13 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca1_14 ca1_7 dt0 t14 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca1_15 ca1_7 db0 t15 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca2_0 ca2_0 db1 ca1_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca2_1 ca2_0 dt1 ca1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca2_2 ca2_1 db1 ca1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca2_3 ca2_1 dt1 ca1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca2_4 ca2_2 dt1 ca1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca2_5 ca2_2 db1 ca1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca2_6 ca2_3 dt1 ca1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca2_7 ca2_3 db1 ca1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca3_0 ca3_0 db2 ca2_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca3_1 ca3_0 dt2 ca2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca3_2 ca3_1 dt2 ca2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca3_3 ca3_1 db2 ca2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V
xca4_0 ref db3 ca3_0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, taps at or below 0.82 V
xca4_1 ref db3 ca3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only a gate, low-vt for taps from 0.88 V

* Select the precharge tap
xcb1_0n cb1_0 db0 p0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low-vt, with its pfet under 200 ohm at 0.8 to 1.0 V, ss, 1.71 V, -40 C
xcb1_0p cb1_0 dt0 p0 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ low-vt and twice the nfet, standard vt leaves a gap near 1 V when cold
xcb1_1n cb1_0 dt0 p1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_1p cb1_0 db0 p1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_2n cb1_1 db0 p2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_2p cb1_1 dt0 p2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_3n cb1_1 dt0 p3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_3p cb1_1 db0 p3 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_4n cb1_2 db0 p4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_4p cb1_2 dt0 p4 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_5n cb1_2 dt0 p5 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_5p cb1_2 db0 p5 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_6n cb1_3 db0 p6 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_6p cb1_3 dt0 p6 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_7n cb1_3 dt0 p7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_7p cb1_3 db0 p7 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_8n cb1_4 db0 p8 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_8p cb1_4 dt0 p8 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_9n cb1_4 dt0 p9 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_9p cb1_4 db0 p9 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_10n cb1_5 db0 p10 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_10p cb1_5 dt0 p10 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_11n cb1_5 dt0 p11 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_11p cb1_5 db0 p11 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_12n cb1_6 db0 p12 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_12p cb1_6 dt0 p12 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_13n cb1_6 dt0 p13 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_13p cb1_6 db0 p13 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_14n cb1_7 db0 p14 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_14p cb1_7 dt0 p14 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb1_15n cb1_7 dt0 p15 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb1_15p cb1_7 db0 p15 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb2_0n cb2_0 db1 cb1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb2_0p cb2_0 dt1 cb1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb2_1n cb2_0 dt1 cb1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb2_1p cb2_0 db1 cb1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb2_2n cb2_1 db1 cb1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb2_2p cb2_1 dt1 cb1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb2_3n cb2_1 dt1 cb1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb2_3p cb2_1 db1 cb1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb2_4n cb2_2 db1 cb1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb2_4p cb2_2 dt1 cb1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb2_5n cb2_2 dt1 cb1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb2_5p cb2_2 db1 cb1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb2_6n cb2_3 db1 cb1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb2_6p cb2_3 dt1 cb1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb2_7n cb2_3 dt1 cb1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb2_7p cb2_3 db1 cb1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb3_0n cb3_0 db2 cb2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb3_0p cb3_0 dt2 cb2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb3_1n cb3_0 dt2 cb2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb3_1p cb3_0 db2 cb2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb3_2n cb3_1 db2 cb2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb3_2p cb3_1 dt2 cb2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb3_3n cb3_1 dt2 cb2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb3_3p cb3_1 db2 cb2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb4_0n pout db3 cb3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb4_0p pout dt3 cb3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p
xcb4_1n pout dt3 cb3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xcb1_0n
xcb4_1p pout db3 cb3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xcb1_0p

* Drive the filter
xmozn VCZ pre pout VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ standard vt keeps hot leakage off Cz, so twice the tree width
xmozp VCZ preb pout VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as a tree pfet
xmocn VCTRL pre pout VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only about 0.5 pF to charge, kept small to load VCTRL lightly
xmocp VCTRL preb pout VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, low-vt as the tree

* Mirror the bias
xmcb IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 20 uA from the bias block
xmcs IBN EN nbg VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass switch, no DC current
xmco nbg enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the mirror off in standby
xmtn tn nbg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode, 20 uA tail
xmrn pbg nbg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the diode, feeds the pfet reference
xmrp pbg pbg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ pfet reference diode at 20 uA
xmtp tp pbg VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ copy of the pfet diode, 20 uA tail

* Compare with complementary input pairs
xmn1 a1 VCTRL tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low-vt so the pair reaches down to 0.6 V
xmn2 a2 ref tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to xmn1
xmp1 b1 VCTRL tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low-vt so the pair reaches up to 0.9 V
xmp2 b2 ref tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to xmp1

* Sum the pair currents
xmla1 a1 a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-vt load keeps the nfet pair saturated at 1.3 V
xmla2 a2 a2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmla1
xmlb1 b1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nfet load of the pfet pair
xmlb2 b2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmlb1
xmxa b1 a2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copies the reference-side nfet current into b1
xmxb a1 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the reference-side pfet current out of a1
xmop cmpo a1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xmla1, sources the VCTRL-side sum
xmon cmpo b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmlb1, sinks the reference-side sum
xmoff cmpo enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output low in standby

* Square up the output
xmq1p cmpb cmpo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xmq1n cmpb cmpo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmq2p CMP cmpb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input and wire
xmq2n CMP cmpb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the pfet, at half width
.ends dac
