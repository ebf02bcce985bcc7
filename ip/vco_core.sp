* LC oscillator core

.subckt vco_core TP TN VCTRL VTRK B0 B1 B2 B3 EN BYPASS VDD VSS

* cross-coupled pair
xpairp TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=80 ad=46.4 as=47.5 pd=23.2 ps=31.2  $ 320 um, the least that keeps the start-up gain above 2.5 at ss_hot, because its capacitance sets the top band
xpairn TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=80 ad=46.4 as=47.5 pd=23.2 ps=31.2  $ matches xpairp

* fixed tank capacitance
xcfixgp TP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ trim only, the drawn wiring to ground already holds the common-mode ratio
xcfixgn TN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ matches cfixgp

* bank bit 0
xinvp0 bb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives bias resistors only
xinvn0 bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, drives bias resistors only
xcgp0_0 TP gp0 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ 19 fF unit, repeated 2^bit times a side, sized so the bit 3 step keeps the bands overlapping at ff_cold
xcgn0_0 TN gn0 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp0_0 TP fp0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ 12 fF unit, its share of the bit set by the common-mode ratio
xcfn0_0 TN fn0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xswgp0 gp0 bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=10.2 l=0.15 nf=1 ad=2.96 as=2.96 pd=21 ps=21  $ 10.2 um a unit plate, low loss in band 0 for a small off-capacitance
xswgn0 gn0 bb0 VSS VSS sky130_fd_pr__nfet_01v8 w=10.2 l=0.15 nf=1 ad=2.96 as=2.96 pd=21 ps=21  $ matches xswgp
xswf0 fp0 bb0 fn0 VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.1 as=1.1 pd=8.18 ps=8.18  $ series switch, sees both plates in series so it can be smaller
xrgp0 gp0 B0 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kohm, parks the off plate at VDD so the swing never forward-biases the junction
xrgn0 gn0 B0 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfp0 fp0 B0 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfn0 fn0 B0 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp

* bank bit 1
xinvp1 bb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives bias resistors only
xinvn1 bb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, drives bias resistors only
xcgp1_0 TP gp1 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ 19 fF unit, repeated 2^bit times a side, sized so the bit 3 step keeps the bands overlapping at ff_cold
xcgn1_0 TN gn1 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp1_0 TP fp1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ 12 fF unit, its share of the bit set by the common-mode ratio
xcfn1_0 TN fn1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp1_1 TP gp1 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn1_1 TN gn1 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp1_1 TP fp1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn1_1 TN fn1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xswgp1 gp1 bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=20.4 l=0.15 nf=2 ad=2.96 as=5.92 pd=0.58 ps=21  $ 10.2 um a unit plate, low loss in band 0 for a small off-capacitance
xswgn1 gn1 bb1 VSS VSS sky130_fd_pr__nfet_01v8 w=20.4 l=0.15 nf=2 ad=2.96 as=5.92 pd=0.58 ps=21  $ matches xswgp
xswf1 fp1 bb1 fn1 VSS sky130_fd_pr__nfet_01v8 w=7.6 l=0.15 nf=2 ad=1.1 as=2.2 pd=0.58 ps=8.18  $ series switch, sees both plates in series so it can be smaller
xrgp1 gp1 B1 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kohm, parks the off plate at VDD so the swing never forward-biases the junction
xrgn1 gn1 B1 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfp1 fp1 B1 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfn1 fn1 B1 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp

* bank bit 2
xinvp2 bb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives bias resistors only
xinvn2 bb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, drives bias resistors only
xcgp2_0 TP gp2 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ 19 fF unit, repeated 2^bit times a side, sized so the bit 3 step keeps the bands overlapping at ff_cold
xcgn2_0 TN gn2 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp2_0 TP fp2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ 12 fF unit, its share of the bit set by the common-mode ratio
xcfn2_0 TN fn2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp2_1 TP gp2 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn2_1 TN gn2 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp2_1 TP fp2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn2_1 TN fn2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp2_2 TP gp2 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn2_2 TN gn2 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp2_2 TP fp2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn2_2 TN fn2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp2_3 TP gp2 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn2_3 TN gn2 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp2_3 TP fp2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn2_3 TN fn2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xswgp2 gp2 bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=40.8 l=0.15 nf=4 ad=5.92 as=8.87 pd=1.16 ps=21.6  $ 10.2 um a unit plate, low loss in band 0 for a small off-capacitance
xswgn2 gn2 bb2 VSS VSS sky130_fd_pr__nfet_01v8 w=40.8 l=0.15 nf=4 ad=5.92 as=8.87 pd=1.16 ps=21.6  $ matches xswgp
xswf2 fp2 bb2 fn2 VSS sky130_fd_pr__nfet_01v8 w=15.2 l=0.15 nf=4 ad=2.2 as=3.31 pd=1.16 ps=8.76  $ series switch, sees both plates in series so it can be smaller
xrgp2 gp2 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kohm, parks the off plate at VDD so the swing never forward-biases the junction
xrgn2 gn2 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfp2 fp2 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfn2 fn2 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp

* bank bit 3
xinvp3 bb3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives bias resistors only
xinvn3 bb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, drives bias resistors only
xcgp3_0 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ 19 fF unit, repeated 2^bit times a side, sized so the bit 3 step keeps the bands overlapping at ff_cold
xcgn3_0 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp3_0 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ 12 fF unit, its share of the bit set by the common-mode ratio
xcfn3_0 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp3_1 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn3_1 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp3_1 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn3_1 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp3_2 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn3_2 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp3_2 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn3_2 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp3_3 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn3_3 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp3_3 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn3_3 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp3_4 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn3_4 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp3_4 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn3_4 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp3_5 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn3_5 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp3_5 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn3_5 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp3_6 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn3_6 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp3_6 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn3_6 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcgp3_7 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcgn3_7 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=2.96 l=2.96  $ repeated unit
xcfp3_7 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xcfn3_7 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ repeated unit
xswgp3 gp3 bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=81.6 l=0.15 nf=8 ad=11.8 as=14.8 pd=2.32 ps=22.7  $ 10.2 um a unit plate, low loss in band 0 for a small off-capacitance
xswgn3 gn3 bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=81.6 l=0.15 nf=8 ad=11.8 as=14.8 pd=2.32 ps=22.7  $ matches xswgp
xswf3 fp3 bb3 fn3 VSS sky130_fd_pr__nfet_01v8 w=30.4 l=0.15 nf=8 ad=4.41 as=5.51 pd=2.32 ps=9.92  $ series switch, sees both plates in series so it can be smaller
xrgp3 gp3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kohm, parks the off plate at VDD so the swing never forward-biases the junction
xrgn3 gn3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfp3 fp3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfn3 fn3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp

* varactor well bias
* Each well is a string tap plus the threshold of a follower like the varactors, so the C-V curves
* stay put on VCTRL and VTRK. The foot replica lowers the wells by a further 0.6 to 1.1 mV/K against the coil copper.
xdiode vfoot vfoot vjunc vjunc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 ad=0.58 as=0.725 pd=2.32 ps=3.9  $ diode replica at the string foot, adds a falling temperature term to every tap
xrdiv0 vdiv1 vjunc VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv1 vdiv2 vdiv1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv2 vdiv3 vdiv2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv3 vdiv4 vdiv3 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv4 vdiv5 vdiv4 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv5 vdiv6 vdiv5 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv6 vdiv7 vdiv6 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv7 vdiv8 vdiv7 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv8 vdiv9 vdiv8 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv9 vdiv10 vdiv9 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv10 vdiv11 vdiv10 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xrdiv11 VDD vdiv11 VSS sky130_fd_pr__res_high_po w=0.35 l=7.5  $ equal units, about 0.11 V a step at tt
xmref pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ reference of the follower mirrors, long for matching
xrref0 pref vref1 VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ with xmref about 4 uA
xrref1 vref1 vref2 VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ with xmref about 4 uA
xrref2 vref2 vfoot VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ with xmref about 4 uA
xmsrc1 vwell1 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ copies xmref, wide so that a well can rise to within 0.1 V of VDD
xrep1 vfoot vdiv1 vwell1 vwell1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 ad=0.58 as=0.725 pd=2.32 ps=3.9  $ 0.5 um fingers like the varactors, adds their threshold to the tap
xcwell1 vbody1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the bodies against the swing coupled through the plate resistors
xmsrc3 vwell3 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ copies xmref, wide so that a well can rise to within 0.1 V of VDD
xrep3 vfoot vdiv3 vwell3 vwell3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 ad=0.58 as=0.725 pd=2.32 ps=3.9  $ 0.5 um fingers like the varactors, adds their threshold to the tap
xcwell3 vbody3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the bodies against the swing coupled through the plate resistors
xmsrc5 vwell5 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ copies xmref, wide so that a well can rise to within 0.1 V of VDD
xrep5 vfoot vdiv5 vwell5 vwell5 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 ad=0.58 as=0.725 pd=2.32 ps=3.9  $ 0.5 um fingers like the varactors, adds their threshold to the tap
xcwell5 vbody5 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the bodies against the swing coupled through the plate resistors
xmsrc7 vwell7 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ copies xmref, wide so that a well can rise to within 0.1 V of VDD
xrep7 vfoot vdiv7 vwell7 vwell7 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 ad=0.58 as=0.725 pd=2.32 ps=3.9  $ 0.5 um fingers like the varactors, adds their threshold to the tap
xcwell7 vbody7 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the bodies against the swing coupled through the plate resistors
xmsrc9 vwell9 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ copies xmref, wide so that a well can rise to within 0.1 V of VDD
xrep9 vfoot vdiv9 vwell9 vwell9 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 ad=0.58 as=0.725 pd=2.32 ps=3.9  $ 0.5 um fingers like the varactors, adds their threshold to the tap
xcwell9 vbody9 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the bodies against the swing coupled through the plate resistors
xmsrc10 vwell10 pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ copies xmref, wide so that a well can rise to within 0.1 V of VDD
xrep10 vfoot vdiv10 vwell10 vwell10 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=8 ad=0.58 as=0.725 pd=2.32 ps=3.9  $ 0.5 um fingers like the varactors, adds their threshold to the tap
xcwell10 vbody10 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the bodies against the swing coupled through the plate resistors
xdivsw vfoot EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ opens the string in standby

* well filters
* In lock each well reaches its varactor bodies through about 0.78 Mohm, which with the bodies' own
* capacitance (a corner near 150 kHz) takes the bias network's noise at 1 MHz down by about 16 dB.
* It is res_high_po: res_xhigh_po would give 4 Mohm in the same column, but its model's end
* resistance is a sum of exponentials that costs every transient of the oscillator 13% more work. BYPASS shorts the
* resistors through every start, search and wake, so the bodies follow the wells as quickly as before.
* The well capacitors sit on the bodies, where the swing arrives through the plate resistors.
xbypassp bypassb BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xbypassn bypassb BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter
xrf1 vwell1 vbody1 VSS sky130_fd_pr__res_high_po w=0.35 l=700  $ about 0.78 Mohm, as long as the drawn column allows
xbn1 vwell1 BYPASS vbody1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, with xbp under 17 kohm for wells of 0.6 to 1.9 V at every corner
xbp1 vwell1 bypassb vbody1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, because regular devices both stay off for wells of 0.8 to 1.1 V at ss and -40 C
xrf3 vwell3 vbody3 VSS sky130_fd_pr__res_high_po w=0.35 l=700  $ about 0.78 Mohm, as long as the drawn column allows
xbn3 vwell3 BYPASS vbody3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, with xbp under 17 kohm for wells of 0.6 to 1.9 V at every corner
xbp3 vwell3 bypassb vbody3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, because regular devices both stay off for wells of 0.8 to 1.1 V at ss and -40 C
xrf5 vwell5 vbody5 VSS sky130_fd_pr__res_high_po w=0.35 l=700  $ about 0.78 Mohm, as long as the drawn column allows
xbn5 vwell5 BYPASS vbody5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, with xbp under 17 kohm for wells of 0.6 to 1.9 V at every corner
xbp5 vwell5 bypassb vbody5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, because regular devices both stay off for wells of 0.8 to 1.1 V at ss and -40 C
xrf7 vwell7 vbody7 VSS sky130_fd_pr__res_high_po w=0.35 l=700  $ about 0.78 Mohm, as long as the drawn column allows
xbn7 vwell7 BYPASS vbody7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, with xbp under 17 kohm for wells of 0.6 to 1.9 V at every corner
xbp7 vwell7 bypassb vbody7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, because regular devices both stay off for wells of 0.8 to 1.1 V at ss and -40 C
xrf9 vwell9 vbody9 VSS sky130_fd_pr__res_high_po w=0.35 l=700  $ about 0.78 Mohm, as long as the drawn column allows
xbn9 vwell9 BYPASS vbody9 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, with xbp under 17 kohm for wells of 0.6 to 1.9 V at every corner
xbp9 vwell9 bypassb vbody9 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, because regular devices both stay off for wells of 0.8 to 1.1 V at ss and -40 C
xrf10 vwell10 vbody10 VSS sky130_fd_pr__res_high_po w=0.35 l=700  $ about 0.78 Mohm, as long as the drawn column allows
xbn10 vwell10 BYPASS vbody10 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, with xbp under 17 kohm for wells of 0.6 to 1.9 V at every corner
xbp10 vwell10 bypassb vbody10 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, because regular devices both stay off for wells of 0.8 to 1.1 V at ss and -40 C

* varactor gate feed
xriso VCTRL vgate VSS sky130_fd_pr__res_high_po w=0.35 l=2  $ about 2 kohm, still 50 times the gate node's reactance at the common-mode resonance, and its thermal noise moves the gates

* varactor section 1
xcmp1 TP vmp1 sky130_fd_pr__cap_mim_m3_1 w=10.36 l=10.36  $ about 3.7 times the varactor maximum
xvmp1 vmp1 vgate vmp1 vmp1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=40 ad=2.9 as=3.04 pd=11.6 ps=13.2  $ edge section, larger because it has one neighbour to overlap
xrmp1 vmp1 vbody1 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xcmn1 TN vmn1 sky130_fd_pr__cap_mim_m3_1 w=10.36 l=10.36  $ about 3.7 times the varactor maximum
xvmn1 vmn1 vgate vmn1 vmn1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=40 ad=2.9 as=3.04 pd=11.6 ps=13.2  $ edge section, larger because it has one neighbour to overlap
xrmn1 vmn1 vbody1 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance

* varactor section 2
xcmp2 TP vmp2 sky130_fd_pr__cap_mim_m3_1 w=8.67 l=8.67  $ about 3.7 times the varactor maximum
xvmp2 vmp2 vgate vmp2 vmp2 sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=28 ad=2.03 as=2.17 pd=8.12 ps=9.7  $ 0.5 um fingers for the lowest threshold, so the top wells stay below VDD
xrmp2 vmp2 vbody3 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xcmn2 TN vmn2 sky130_fd_pr__cap_mim_m3_1 w=8.67 l=8.67  $ about 3.7 times the varactor maximum
xvmn2 vmn2 vgate vmn2 vmn2 sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=28 ad=2.03 as=2.17 pd=8.12 ps=9.7  $ 0.5 um fingers for the lowest threshold, so the top wells stay below VDD
xrmn2 vmn2 vbody3 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance

* varactor section 3
xcmp3 TP vmp3 sky130_fd_pr__cap_mim_m3_1 w=8.67 l=8.67  $ about 3.7 times the varactor maximum
xvmp3 vmp3 vgate vmp3 vmp3 sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=28 ad=2.03 as=2.17 pd=8.12 ps=9.7  $ 0.5 um fingers for the lowest threshold, so the top wells stay below VDD
xrmp3 vmp3 vbody5 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xcmn3 TN vmn3 sky130_fd_pr__cap_mim_m3_1 w=8.67 l=8.67  $ about 3.7 times the varactor maximum
xvmn3 vmn3 vgate vmn3 vmn3 sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=28 ad=2.03 as=2.17 pd=8.12 ps=9.7  $ 0.5 um fingers for the lowest threshold, so the top wells stay below VDD
xrmn3 vmn3 vbody5 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance

* varactor section 4
xcmp4 TP vmp4 sky130_fd_pr__cap_mim_m3_1 w=9.26 l=9.26  $ about 3.7 times the varactor maximum
xvmp4 vmp4 vgate vmp4 vmp4 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=32 ad=2.32 as=2.46 pd=9.28 ps=10.9  $ 0.5 um fingers for the lowest threshold, so the top wells stay below VDD
xrmp4 vmp4 vbody7 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xcmn4 TN vmn4 sky130_fd_pr__cap_mim_m3_1 w=9.26 l=9.26  $ about 3.7 times the varactor maximum
xvmn4 vmn4 vgate vmn4 vmn4 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=32 ad=2.32 as=2.46 pd=9.28 ps=10.9  $ 0.5 um fingers for the lowest threshold, so the top wells stay below VDD
xrmn4 vmn4 vbody7 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance

* varactor section 5
xcmp5 TP vmp5 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9  $ about 3.7 times the varactor maximum
xvmp5 vmp5 vgate vmp5 vmp5 sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=72 ad=5.22 as=5.36 pd=20.9 ps=22.5  $ edge section, larger because it has one neighbour to overlap
xrmp5 vmp5 vbody10 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xcmn5 TN vmn5 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9  $ about 3.7 times the varactor maximum
xvmn5 vmn5 vgate vmn5 vmn5 sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=72 ad=5.22 as=5.36 pd=20.9 ps=22.5  $ edge section, larger because it has one neighbour to overlap
xrmn5 vmn5 vbody10 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance

* tracking varactor, floating and grounded parts
* The grounded part takes VTRK directly, so the tracking DAC filter and xctg hold its gates.
xrtf VTRK vtf VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ about 10 kohm, floats the gate node in common mode, low for its thermal noise on the gates
xctg VTRK VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 60 fF, grounds the gate node locally beside the tracking DAC filter
xctfp1 TP vtfp1 sky130_fd_pr__cap_mim_m3_1 w=6.13 l=6.13  $ about 3.7 times the varactor maximum
xvtfp1 vtfp1 vtf vtfp1 vtfp1 sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=14 ad=1.01 as=1.16 pd=4.06 ps=5.64  $ a quarter of its section, the floating share that holds the ratio over the codes
xrtfp1 vtfp1 vbody3 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctfn1 TN vtfn1 sky130_fd_pr__cap_mim_m3_1 w=6.13 l=6.13  $ about 3.7 times the varactor maximum
xvtfn1 vtfn1 vtf vtfn1 vtfn1 sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=14 ad=1.01 as=1.16 pd=4.06 ps=5.64  $ a quarter of its section, the floating share that holds the ratio over the codes
xrtfn1 vtfn1 vbody3 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctfp2 TP vtfp2 sky130_fd_pr__cap_mim_m3_1 w=6.95 l=6.95  $ about 3.7 times the varactor maximum
xvtfp2 vtfp2 vtf vtfp2 vtfp2 sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=18 ad=1.3 as=1.45 pd=5.22 ps=6.8  $ a quarter of its section, the floating share that holds the ratio over the codes
xrtfp2 vtfp2 vbody5 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctfn2 TN vtfn2 sky130_fd_pr__cap_mim_m3_1 w=6.95 l=6.95  $ about 3.7 times the varactor maximum
xvtfn2 vtfn2 vtf vtfn2 vtfn2 sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=18 ad=1.3 as=1.45 pd=5.22 ps=6.8  $ a quarter of its section, the floating share that holds the ratio over the codes
xrtfn2 vtfn2 vbody5 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctfp3 TP vtfp3 sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68  $ about 3.7 times the varactor maximum
xvtfp3 vtfp3 vtf vtfp3 vtfp3 sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 nf=22 ad=1.59 as=1.74 pd=6.38 ps=7.96  $ a quarter of its section, the floating share that holds the ratio over the codes
xrtfp3 vtfp3 vbody9 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctfn3 TN vtfn3 sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68  $ about 3.7 times the varactor maximum
xvtfn3 vtfn3 vtf vtfn3 vtfn3 sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 nf=22 ad=1.59 as=1.74 pd=6.38 ps=7.96  $ a quarter of its section, the floating share that holds the ratio over the codes
xrtfn3 vtfn3 vbody9 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctgp1 TP vtgp1 sky130_fd_pr__cap_mim_m3_1 w=11.11 l=11.11  $ about 3.7 times the varactor maximum
xvtgp1 vtgp1 VTRK vtgp1 vtgp1 sky130_fd_pr__pfet_01v8_lvt w=23 l=0.35 nf=46 ad=3.33 as=3.48 pd=13.3 ps=14.9  $ three quarters of its section, grounded through VTRK
xrtgp1 vtgp1 vbody3 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctgn1 TN vtgn1 sky130_fd_pr__cap_mim_m3_1 w=11.11 l=11.11  $ about 3.7 times the varactor maximum
xvtgn1 vtgn1 VTRK vtgn1 vtgn1 sky130_fd_pr__pfet_01v8_lvt w=23 l=0.35 nf=46 ad=3.33 as=3.48 pd=13.3 ps=14.9  $ three quarters of its section, grounded through VTRK
xrtgn1 vtgn1 vbody3 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctgp2 TP vtgp2 sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58  $ about 3.7 times the varactor maximum
xvtgp2 vtgp2 VTRK vtgp2 vtgp2 sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=50 ad=3.62 as=3.77 pd=14.5 ps=16.1  $ three quarters of its section, grounded through VTRK
xrtgp2 vtgp2 vbody5 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctgn2 TN vtgn2 sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58  $ about 3.7 times the varactor maximum
xvtgn2 vtgn2 VTRK vtgn2 vtgn2 sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=50 ad=3.62 as=3.77 pd=14.5 ps=16.1  $ three quarters of its section, grounded through VTRK
xrtgn2 vtgn2 vbody5 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctgp3 TP vtgp3 sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9  $ about 3.7 times the varactor maximum
xvtgp3 vtgp3 VTRK vtgp3 vtgp3 sky130_fd_pr__pfet_01v8_lvt w=31 l=0.35 nf=62 ad=4.5 as=4.64 pd=18 ps=19.6  $ three quarters of its section, grounded through VTRK
xrtgp3 vtgp3 vbody9 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance
xctgn3 TN vtgn3 sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9  $ about 3.7 times the varactor maximum
xvtgn3 vtgn3 VTRK vtgn3 vtgn3 sky130_fd_pr__pfet_01v8_lvt w=31 l=0.35 nf=62 ad=4.5 as=4.64 pd=18 ps=19.6  $ three quarters of its section, grounded through VTRK
xrtgn3 vtgn3 vbody9 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 33 kohm, far above the coupling reactance

.ends vco_core
