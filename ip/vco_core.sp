* LC oscillator core

.subckt vco_core TP TN VCTRL VTRK B0 B1 B2 B3 EN VDD VSS

* cross-coupled pair
xpairp TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.4 pd=23.2 ps=33.2  $ 400 um for a start-up gain above 2.5 in band 0 at ss_hot with the bank on
xpairn TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.4 pd=23.2 ps=33.2  $ matches xpairp

* fixed tank capacitance
xcfixgp TP VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  $ with the drawn wiring, places the top band near 4.2 GHz at tt and holds the common-mode ratio under 2.2
xcfixgn TN VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  $ matches cfixgp

* bank bit 0
xinvp0 bb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter, drives bias resistors only
xinvn0 bb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter, drives bias resistors only
xcgp0_0 TP gp0 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ 24 fF unit, repeated 2^bit times a side
xcgn0_0 TN gn0 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp0_0 TP fp0 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ 15 fF unit, its share of the bit set by the common-mode ratio
xcfn0_0 TN fn0 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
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
xcgp1_0 TP gp1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ 24 fF unit, repeated 2^bit times a side
xcgn1_0 TN gn1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp1_0 TP fp1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ 15 fF unit, its share of the bit set by the common-mode ratio
xcfn1_0 TN fn1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp1_1 TP gp1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn1_1 TN gn1 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp1_1 TP fp1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn1_1 TN fn1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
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
xcgp2_0 TP gp2 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ 24 fF unit, repeated 2^bit times a side
xcgn2_0 TN gn2 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp2_0 TP fp2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ 15 fF unit, its share of the bit set by the common-mode ratio
xcfn2_0 TN fn2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp2_1 TP gp2 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn2_1 TN gn2 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp2_1 TP fp2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn2_1 TN fn2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp2_2 TP gp2 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn2_2 TN gn2 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp2_2 TP fp2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn2_2 TN fn2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp2_3 TP gp2 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn2_3 TN gn2 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp2_3 TP fp2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn2_3 TN fn2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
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
xcgp3_0 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ 24 fF unit, repeated 2^bit times a side
xcgn3_0 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp3_0 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ 15 fF unit, its share of the bit set by the common-mode ratio
xcfn3_0 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp3_1 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn3_1 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp3_1 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn3_1 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp3_2 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn3_2 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp3_2 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn3_2 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp3_3 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn3_3 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp3_3 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn3_3 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp3_4 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn3_4 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp3_4 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn3_4 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp3_5 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn3_5 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp3_5 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn3_5 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp3_6 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn3_6 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp3_6 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn3_6 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcgp3_7 TP gp3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcgn3_7 TN gn3 sky130_fd_pr__cap_mim_m3_1 w=3.31 l=3.31  $ repeated unit
xcfp3_7 TP fp3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xcfn3_7 TN fn3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57  $ repeated unit
xswgp3 gp3 bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=81.6 l=0.15 nf=8 ad=11.8 as=14.8 pd=2.32 ps=22.7  $ 10.2 um a unit plate, low loss in band 0 for a small off-capacitance
xswgn3 gn3 bb3 VSS VSS sky130_fd_pr__nfet_01v8 w=81.6 l=0.15 nf=8 ad=11.8 as=14.8 pd=2.32 ps=22.7  $ matches xswgp
xswf3 fp3 bb3 fn3 VSS sky130_fd_pr__nfet_01v8 w=30.4 l=0.15 nf=8 ad=4.41 as=5.51 pd=2.32 ps=9.92  $ series switch, sees both plates in series so it can be smaller
xrgp3 gp3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ about 20 kohm, parks the off plate at VDD so the swing never forward-biases the junction
xrgn3 gn3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfp3 fp3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp
xrfn3 fn3 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ as rgp

* varactor bias from VDD
xrdivtop VDD vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=6  $ string top, 0.9 of VDD on vbias2
xrdivmid vbias2 vbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=9  $ string middle, 0.75 of VDD on vbias1
xrdivbot vbias1 vfoot VSS sky130_fd_pr__res_high_po w=0.35 l=45  $ string bottom, about 33 uA through the string
xdivsw vfoot EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ opens the string in standby, small against the 46 kohm leg
xcbias1 vbias1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ quiets the string against supply noise
xcbias2 vbias2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ as cbias1

* varactor gate feed
xriso VCTRL vgate VSS sky130_fd_pr__res_high_po w=0.35 l=5.5  $ about 5 kohm, floats the gate node at the common-mode resonance

* varactor section 1
xccp1 TP vwp1 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1  $ about four times the section's largest capacitance
xvarp1 vwp1 vgate vwp1 vwp1 sky130_fd_pr__pfet_01v8_lvt w=16.6 l=0.5 nf=4 ad=2.41 as=3.61 pd=1.16 ps=9.46  $ lowest section, well at 0.75 of VDD
xrwp1 vwp1 vbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 30 kohm, far above the coupling reactance
xccn1 TN vwn1 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1  $ matches ccp1
xvarn1 vwn1 vgate vwn1 vwn1 sky130_fd_pr__pfet_01v8_lvt w=16.6 l=0.5 nf=4 ad=2.41 as=3.61 pd=1.16 ps=9.46  $ matches xvarp1
xrwn1 vwn1 vbias1 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ as rwp1

* varactor section 2
xccp2 TP vwp2 sky130_fd_pr__cap_mim_m3_1 w=10.68 l=10.68  $ about four times the section's largest capacitance
xvarp2 vwp2 vgate vwp2 vwp2 sky130_fd_pr__pfet_01v8_lvt w=14.9 l=0.5 nf=4 ad=2.16 as=3.24 pd=1.16 ps=8.61  $ middle section, well at 0.9 of VDD
xrwp2 vwp2 vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 30 kohm, far above the coupling reactance
xccn2 TN vwn2 sky130_fd_pr__cap_mim_m3_1 w=10.68 l=10.68  $ matches ccp2
xvarn2 vwn2 vgate vwn2 vwn2 sky130_fd_pr__pfet_01v8_lvt w=14.9 l=0.5 nf=4 ad=2.16 as=3.24 pd=1.16 ps=8.61  $ matches xvarp2
xrwn2 vwn2 vbias2 VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ as rwp2

* varactor section 3
xccp3 TP vwp3 sky130_fd_pr__cap_mim_m3_1 w=13.36 l=13.36  $ about four times the section's largest capacitance
xvarp3 vwp3 vgate vwp3 vwp3 sky130_fd_pr__pfet_01v8_lvt w=23.2 l=0.5 nf=6 ad=3.36 as=4.49 pd=1.74 ps=9.47  $ top section, well at VDD, 1.4 times the others to hold the gain up at the top of the window
xrwp3 vwp3 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ about 30 kohm, far above the coupling reactance
xccn3 TN vwn3 sky130_fd_pr__cap_mim_m3_1 w=13.36 l=13.36  $ matches ccp3
xvarn3 vwn3 vgate vwn3 vwn3 sky130_fd_pr__pfet_01v8_lvt w=23.2 l=0.5 nf=6 ad=3.36 as=4.49 pd=1.74 ps=9.47  $ matches xvarp3
xrwn3 vwn3 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=33  $ as rwp3

.ends vco_core
