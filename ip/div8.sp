* Static divide-by-8
.subckt div8 CLK RSTN OUT VDD VSS

* Local clock and reset phases
xck1p CB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives eight transmission gates
xck1n CB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight transmission gates
xck2p C CB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives eight transmission gates
xck2n C CB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight transmission gates

* Reset release retimed on the rising CLK edge. Without a retime, a release close to a rising edge
* reached some next-state gates a cycle before others and div8 slipped four counts. Sampling on the
* rising edge rather than the falling one puts the first DIV edge half a CLK period later, nearer REF.
xrt1n RSTN CB rma VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as the counter's input gates
xrt1p RSTN C rma VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as the counter's input gates
xri1p rmb rma VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, 2:3 for equal edges
xri1n rmb rma VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter, 2:3 for equal edges
xri2p rmf rmb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xri2n rmf rmb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xrt2n rmf C rma VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xrt2p rmf CB rma VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xrt3n rmb C rsa VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as the counter's input gates
xrt3p rmb CB rsa VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as the counter's input gates
xri3p RQ rsa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, 2:3 for equal edges
xri3n RQ rsa VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter, 2:3 for equal edges
xri4p rsf RQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xri4n rsf RQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xrt4n rsf CB rsa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xrt4p rsf C rsa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size

* Reset asserted at once by RSTN, released by the retimed copy
xrnp1 RSB RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit NAND, series nfets doubled
xrnp2 RSB RQ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit NAND, series nfets doubled
xrnn1 RSB RSTN rn_s VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit NAND, series nfets doubled
xrnn2 rn_s RQ VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit NAND, series nfets doubled
xrs1p RS RSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, 2:3 for equal edges
xrs1n RS RSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter, 2:3 for equal edges

* Next state, reset to 101
* OUT is high in reset and first rises seven counts after the release, within 0.75 ns of the REF
* edge after the one that released it.
xg0pa d0 RS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series nfets doubled to match the unit inverter
xg0pb d0 q0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series nfets doubled to match the unit inverter
xg0na d0 RS g0_s VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series nfets doubled to match the unit inverter
xg0nb g0_s q0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series nfets doubled to match the unit inverter
xg1xpa1 g1x_p q1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series each way, doubled to match the unit inverter
xg1xpa2 g1x_p q0b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series each way, doubled to match the unit inverter
xg1xpb1 x1 q1b g1x_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series each way, doubled to match the unit inverter
xg1xpb2 x1 q0 g1x_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series each way, doubled to match the unit inverter
xg1xna1 x1 q1 g1x_a VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series each way, doubled to match the unit inverter
xg1xna2 g1x_a q0b VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series each way, doubled to match the unit inverter
xg1xnb1 x1 q1b g1x_b VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series each way, doubled to match the unit inverter
xg1xnb2 g1x_b q0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series each way, doubled to match the unit inverter
xg1pa g1_s RSB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled to match the unit inverter
xg1pb d1 x1 g1_s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets doubled to match the unit inverter
xg1na d1 RSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pfets doubled to match the unit inverter
xg1nb d1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pfets doubled to match the unit inverter
xg2apa c1b q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series nfets doubled to match the unit inverter
xg2apb c1b q0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series nfets doubled to match the unit inverter
xg2ana c1b q1 g2a_s VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series nfets doubled to match the unit inverter
xg2anb g2a_s q0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series nfets doubled to match the unit inverter
xg2bp c1 c1b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, 2:3 for equal edges
xg2bn c1 c1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter, 2:3 for equal edges
xg2xpa1 g2x_p q2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series each way, doubled to match the unit inverter
xg2xpa2 g2x_p c1b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series each way, doubled to match the unit inverter
xg2xpb1 x2 q2b g2x_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series each way, doubled to match the unit inverter
xg2xpb2 x2 c1 g2x_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series each way, doubled to match the unit inverter
xg2xna1 x2 q2 g2x_a VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series each way, doubled to match the unit inverter
xg2xna2 g2x_a c1b VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series each way, doubled to match the unit inverter
xg2xnb1 x2 q2b g2x_b VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series each way, doubled to match the unit inverter
xg2xnb2 g2x_b c1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series each way, doubled to match the unit inverter
xg2pa d2 RS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series nfets doubled to match the unit inverter
xg2pb d2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series nfets doubled to match the unit inverter
xg2na d2 RS g2_s VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series nfets doubled to match the unit inverter
xg2nb g2_s x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ series nfets doubled to match the unit inverter

* Flip-flop 0, master open while CLK is low
xf0t1n d0 CB m0a VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf0t1p d0 C m0a VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf0i1p m0b m0a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, 2:3 for equal edges
xf0i1n m0b m0a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter, 2:3 for equal edges
xf0i2p m0f m0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf0i2n m0f m0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf0t2n m0f C m0a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf0t2p m0f CB m0a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf0t3n m0b C s0a VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf0t3p m0b CB s0a VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf0i3p q0 s0a VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next-state logic and its own keeper
xf0i3n q0 s0a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next-state logic and its own keeper
xf0i4p q0b q0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the XNOR gates and the keeper
xf0i4n q0b q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ complement for the XNOR gates and the keeper
xf0t4n q0b CB s0a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf0t4p q0b C s0a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size

* Flip-flop 1, master open while CLK is low
xf1t1n d1 CB m1a VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf1t1p d1 C m1a VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf1i1p m1b m1a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, 2:3 for equal edges
xf1i1n m1b m1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter, 2:3 for equal edges
xf1i2p m1f m1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf1i2n m1f m1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf1t2n m1f C m1a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf1t2p m1f CB m1a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf1t3n m1b C s1a VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf1t3p m1b CB s1a VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf1i3p q1 s1a VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next-state logic and its own keeper
xf1i3n q1 s1a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next-state logic and its own keeper
xf1i4p q1b q1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the XNOR gates and the keeper
xf1i4n q1b q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ complement for the XNOR gates and the keeper
xf1t4n q1b CB s1a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf1t4p q1b C s1a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size

* Flip-flop 2, master open while CLK is low
xf2t1n d2 CB m2a VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf2t1p d2 C m2a VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf2i1p m2b m2a VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, 2:3 for equal edges
xf2i1n m2b m2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit inverter, 2:3 for equal edges
xf2i2p m2f m2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf2i2n m2f m2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf2t2n m2f C m2a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf2t2p m2f CB m2a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf2t3n m2b C s2a VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf2t3p m2b CB s2a VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ passes a full level within a tenth of a cycle
xf2i3p q2 s2a VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next-state logic and its own keeper
xf2i3n q2 s2a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next-state logic and its own keeper
xf2i4p q2b q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the XNOR gates and the keeper
xf2i4n q2b q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ complement for the XNOR gates and the keeper
xf2t4n q2b CB s2a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size
xf2t4p q2b C s2a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper only, minimum size

* Output buffer
xo1p OUT q2b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the PFD input and its wire, about 20 fF
xo1n OUT q2b VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the PFD input and its wire, about 20 fF
.ends div8
