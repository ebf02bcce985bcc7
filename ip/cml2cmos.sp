* CML to CMOS converter
.subckt cml2cmos INP INN OUT IBN EN VDD VSS

* Bias termination
xbias IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sinks the 20 uA bias leg, no mirror is taken from it

* Trip-point replica, a shorted copy of the input gates
xrpp VT VT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio as the input gates so the trip points agree
xrpe VT EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the replica high when disabled, minimum size
xrna VT VT RS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same ratio as the input gates so the trip points agree
xrnb RS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ enable in series, as in the input gates
xcdec VT VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF holds the trip point against the kickback of both inputs

* Input coupling and self-bias
xcinp INP GA sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, four times the gate it drives
xcinn INN GB sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, four times the gate it drives
xrbp VT GA VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, corner near 200 MHz with the coupling cap
xrbn VT GB VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, corner near 200 MHz with the coupling cap

* Input gates, NAND with EN so that a disabled converter draws no current
xapa XA GA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load on the divider, gain near 8 at the trip point
xape XA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls XA high when disabled, minimum size
xana XA GA SA VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ small input load on the divider, gain near 8 at the trip point
xanb SA EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ enable in series, sized with the input device
xbpa XB GB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load on the divider, gain near 8 at the trip point
xbpe XB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls XB high when disabled, minimum size
xbna XB GB SB VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ small input load on the divider, gain near 8 at the trip point
xbnb SB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ enable in series, sized with the input device

* Enable complement
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one small gate
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one small gate

* Restoring stage with a weak cross-couple
xyap YA XA VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the edge, 2:3 for equal edges
xyan YA XA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge, 2:3 for equal edges
xybp YB XB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores the edge, 2:3 for equal edges
xybn YB XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the edge, 2:3 for equal edges

xkap YA YB KP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half a restoring inverter, averages the edges of the two sides
xkan YA YB KN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half a restoring inverter, averages the edges of the two sides
xkbp YB YA KP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half a restoring inverter, averages the edges of the two sides
xkbn YB YA KN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half a restoring inverter, averages the edges of the two sides

* Open the cross-couple when disabled, because both sides then sit low and would fight it
xkhp KP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice a keeper, so it adds little resistance
xkfn KN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice a keeper, so it adds little resistance

* Output driver
xzp ZA YA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fans out to the driver, 2:3 for equal edges
xzn ZA YA VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fans out to the driver, 2:3 for equal edges
xzbp ZB YB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the load on the other side
xzbn ZB YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matches the load on the other side
xop OUT ZA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the divide-by-8 clock input and wire, about 15 fF
xon OUT ZA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divide-by-8 clock input and wire, about 15 fF
.ends cml2cmos
