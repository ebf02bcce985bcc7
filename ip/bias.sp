* Beta-multiplier bias and oscillator reference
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

* Balance the pnp emitter currents
xmt1 vbe ptat VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ 10 uA, wide for its current to keep ptat above 0.39 V at 1.71 V and -40 C
xmt2 sum ptat VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ equal to xmt1
xq1 VSS VSS vbe sky130_fd_pr__pnp_05v5_W0p68L0p68 $ one unit, centre of a 3x3 array
xq2 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 $ eight units put Vt ln 8 across xr2
xq3 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 $ unit
xq4 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 $ unit
xq5 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 $ unit
xq6 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 $ unit
xq7 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 $ unit
xq8 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 $ unit
xq9 VSS VSS emitter sky130_fd_pr__pnp_05v5_W0p68L0p68 $ unit
xr2 sum emitter VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ one string unit, about 14 kohm for 4 uA through each pnp
xra1 vbe string_a1 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ nine units set the vbe share of each branch against xr2
xra2 string_a1 string_a2 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xra3 string_a2 string_a3 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xra4 string_a3 string_a4 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xra5 string_a4 string_a5 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xra6 string_a5 string_a6 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xra7 string_a6 string_a7 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xra8 string_a7 string_a8 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xra9 string_a8 VSS VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xrb1 sum string_b1 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ equal to the xra string
xrb2 string_b1 string_b2 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xrb3 string_b2 string_b3 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xrb4 string_b3 string_b4 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xrb5 string_b4 string_b5 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xrb6 string_b5 string_b6 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xrb7 string_b6 string_b7 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xrb8 string_b7 string_b8 VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit
xrb9 string_b8 VSS VSS sky130_fd_pr__res_high_po w=1 l=42.7 $ unit

* Hold vbe and sum equal
* The load balances at twice the branch current, which drives the branches out of the state with both pnps off.
xma1 ptat vbe tail_ptat VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low threshold keeps the tail in saturation with vbe at 0.63 V
xma2 mirror_ptat sum tail_ptat VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ equal to xma1
xma3 mirror_ptat mirror_ptat VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ a quarter of xmt1 at half its current, so the amplifier balances at twice the branch current
xma4 ptat mirror_ptat VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ equal to xma3
xma5 tail_ptat vn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xmn1, about 10 uA from the beta multiplier

* Copy both branches into the reference diode
xmt3 reference ptat VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ copy of xmt1
xmt4 reference ptat VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48 $ copy of xmt1
xmn3 reference reference VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ equal to xmo7 for a 1:1 copy

* Kick the reference out of zero
xmk1 restart enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xmk2 restart vbe VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers xmk1 once the pnp conducts, even at ss and -40 C
xmk3 ptat restart VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the reference's pfet gates down
xmk4 restart enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off in standby

* Hold the reference off in standby
xmd1 ptat EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the reference's pfet gates up in standby
xmd2 reference enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the output gate line down in standby

* Sink from the oscillator source
xmo7 IBP_VCO reference VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of xmn3 for 20 uA
.ends bias
