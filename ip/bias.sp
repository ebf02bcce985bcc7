* Beta-multiplier bias
.subckt bias EN IBP_VCO IBN_DIV4 IBN_DIV2 IBN_C2C IBN_OUT IBN_CP IBN_DAC VDD VSS

* Set the current
xmp1 vn vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ wide for headroom at ss and -40 C, long for mirror accuracy
xmp2 vp vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ equal to xmp1 for a 1:1 loop
xmn1 vn vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ overdrive about 0.25 V at 20 uA
xmn2 vp vn src VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 4x xmn1 sets the multiplier ratio
xr1 src VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24.8 $ about 6 kohm sets 20 uA with the 4:1 pair, wide for matching

* Kick the loop out of zero
xms1 kick enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xms2 kick vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers xms1 once vn is up, even at ss and -40 C
xms3 vp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pfet gates down to kick the loop
xms4 kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off in standby

* Decode the enable
xmi1 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xmi2 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xme1 vp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pfet gates up in standby
xme2 vn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the nfet gates down in standby

* Source into nfet diodes
xmo1 IBN_DIV4 vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of xmp1 for 20 uA
xmo2 IBN_DIV2 vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of xmp1 for 20 uA
xmo3 IBN_C2C vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of xmp1 for 20 uA
xmo4 IBN_OUT vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of xmp1 for 20 uA
xmo5 IBN_CP vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of xmp1 for 20 uA
xmo6 IBN_DAC vp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ copy of xmp1 for 20 uA

* Sink from the oscillator source
xmo7 IBP_VCO vn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of xmn1 for 20 uA
.ends bias
