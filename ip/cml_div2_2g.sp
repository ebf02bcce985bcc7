* CML divide-by-2, 2 GHz
.subckt cml_div2_2g INP INN OUTP OUTN IBN EN VDD VSS

* Bias replica and enable
xbias IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ replica of one clocked-tail finger, an eighth of a tail
xpass IBN EN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, minimum size
xclamp NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the clock gates to ground on disable
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter, drives one small gate
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter, drives one small gate

* Input coupling and clock bias
xcinp INP GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes 0.7 of the first stage swing to the clock gates
xcinn INN GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes 0.7 of the first stage swing to the clock gates
xrbp NB GP VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, corner near 60 MHz with the coupling cap
xrbn NB GN VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, corner near 60 MHz with the coupling cap

* Master latch, tracks while GP is high
xrmp VDD MP VSS sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm, 0.6 to 1.0 V per side into the converter
* Lengthen one master load by 3% so that a perfectly balanced simulation still leaves
* the metastable point and starts dividing.
xrmn VDD MN VSS sky130_fd_pr__res_high_po w=1.41 l=5.45 $ 1.53 kohm, the start-up imbalance
xtms SM GP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ eight times the replica, 160 uA at rest
xtmh HM GN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ eight times the replica, 160 uA at rest
xsm1 MN OUTP SM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regenerates within a quarter cycle at 2.3 GHz
xsm2 MP OUTN SM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regenerates within a quarter cycle at 2.3 GHz
xhm1 MP MN HM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds with loop gain above 1 at ss_hot
xhm2 MN MP HM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds with loop gain above 1 at ss_hot

* Slave latch, tracks while GN is high
xrsp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm, 0.6 to 1.0 V per side into the converter
xrsn VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kohm, 0.6 to 1.0 V per side into the converter
xtss SS GN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ eight times the replica, 160 uA at rest
xtsh HS GP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ eight times the replica, 160 uA at rest
xss1 OUTP MP SS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regenerates within a quarter cycle at 2.3 GHz
xss2 OUTN MN SS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regenerates within a quarter cycle at 2.3 GHz
xhs1 OUTP OUTN HS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds with loop gain above 1 at ss_hot
xhs2 OUTN OUTP HS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds with loop gain above 1 at ss_hot
.ends cml_div2_2g
