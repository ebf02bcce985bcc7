* CML output buffer
.subckt outbuf INP INN OUTP OUTN IBN EN VDD VSS

* Bias mirror and enable
xbias IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one 3 um finger, the unit of both tails
xpass IBN EN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, minimum size
xclamp NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the tail gates on disable
xenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable inverter, drives two small gates
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ enable inverter, drives two small gates

* Replica of the first stage for its gate bias
xrr VDD RR VSS sky130_fd_pr__res_high_po w=0.69 l=14 $ 7 kohm, about 60 uA through the replica
xrp RR RR RT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one input finger at a quarter of its current density
xrt RT RT RE VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ tail density, so its drop equals the tail gate voltage
xre RE EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, wide so that it drops under 20 mV
xcinp INP GP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes 0.8 of the tank swing
xcinn INN GN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, passes 0.8 of the tank swing
xrbp RR GP VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, corner near 80 MHz with the coupling cap
xrbn RR GN VSS sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, corner near 80 MHz with the coupling cap

* First stage, 1.5 mA
xt1 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=225 l=0.15 nf=75 ad=33.06 as=33.06 pd=250 ps=250 $ 75 units for 1.5 mA
xa1 AN GP T1 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ switches fully on 0.3 V with a small tank load
xa2 AP GN T1 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ switches fully on 0.3 V with a small tank load
xra1 VDD AN VSS sky130_fd_pr__res_high_po w=5.73 l=3.56 $ 270 ohm, 0.4 V swing with its pole near 4.5 GHz
xra2 VDD AP VSS sky130_fd_pr__res_high_po w=5.73 l=3.56 $ 270 ohm, 0.4 V swing with its pole near 4.5 GHz

* Output stage, 4.5 mA
xt2 T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=675 l=0.15 nf=225 ad=98.31 as=98.31 pd=743.5 ps=743.5 $ 225 units for 4.5 mA
xb1 OUTN AP T2 VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=15 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ full switching on the 0.4 V first-stage swing
xb2 OUTP AN T2 VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=15 ad=6.96 as=6.96 pd=52.64 ps=52.64 $ full switching on the 0.4 V first-stage swing
xron1 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.74 $ one of three for 150 ohm, 0.65 V swing into the spine
xron2 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.74 $ one of three for 150 ohm, 0.65 V swing into the spine
xron3 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.74 $ one of three for 150 ohm, 0.65 V swing into the spine
xrop1 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=6.74 $ one of three for 150 ohm, 0.65 V swing into the spine
xrop2 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=6.74 $ one of three for 150 ohm, 0.65 V swing into the spine
xrop3 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=6.74 $ one of three for 150 ohm, 0.65 V swing into the spine
.ends outbuf
