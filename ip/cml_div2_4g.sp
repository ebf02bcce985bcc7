* CML divide-by-2, 4 GHz
.subckt cml_div2_4g INP INN OUTP OUTN IBN EN VDD VSS

* Bias replica and enable
xbias IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ replica of one clocked-tail finger, a sixth of a tail
xpass IBN EN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, minimum size
xclamp NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the clock gates to ground on disable
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter, drives one small gate
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter, drives one small gate

* Input coupling and clock bias
xcinp INP GP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, passes two thirds of the tank swing to the clock gates
xcinn INN GN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, passes two thirds of the tank swing to the clock gates
xrbp NB GP VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, corner near 100 MHz with the coupling cap
xrbn NB GN VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, corner near 100 MHz with the coupling cap

* Master latch, tracks while GP is high
xrmp VDD MP VSS sky130_fd_pr__res_high_po w=1.41 l=3.14 $ 1 kohm, about 0.6 V per side at 4 GHz
* Lengthen one master load by 3% so that a perfectly balanced simulation still leaves
* the metastable point and starts dividing.
xrmn VDD MN VSS sky130_fd_pr__res_high_po w=1.41 l=3.23 $ 1.02 kohm, the start-up imbalance
xtms SM GP VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ six times the replica, 120 uA at rest and 0.3 mA on average when clocked
xtmh HM GN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ six times the replica, 120 uA at rest and 0.3 mA on average when clocked
xsm1 MN OUTP SM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regenerates within a quarter cycle at 4.6 GHz
xsm2 MP OUTN SM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regenerates within a quarter cycle at 4.6 GHz
xhm1 MP MN HM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds with loop gain above 1 at ss_hot
xhm2 MN MP HM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds with loop gain above 1 at ss_hot

* Slave latch, tracks while GN is high
xrsp VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=3.14 $ 1 kohm, about 0.6 V per side at 4 GHz
xrsn VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=3.14 $ 1 kohm, about 0.6 V per side at 4 GHz
xtss SS GN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ six times the replica, 120 uA at rest and 0.3 mA on average when clocked
xtsh HS GP VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ six times the replica, 120 uA at rest and 0.3 mA on average when clocked
xss1 OUTP MP SS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regenerates within a quarter cycle at 4.6 GHz
xss2 OUTN MN SS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ regenerates within a quarter cycle at 4.6 GHz
xhs1 OUTP OUTN HS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds with loop gain above 1 at ss_hot
xhs2 OUTN OUTP HS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ holds with loop gain above 1 at ss_hot
.ends cml_div2_4g
