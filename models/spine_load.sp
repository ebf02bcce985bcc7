* Clock spine load
.subckt spine_load INP INN VSS

* 1 mm of met4 per side, 24 ohm and 150 fF in five sections
r1p INP p1 4.8 $ a fifth of the 24 ohm line
c1p p1 VSS 30f $ a fifth of the 150 fF line
r2p p1 p2 4.8 $ a fifth of the 24 ohm line
c2p p2 VSS 30f $ a fifth of the 150 fF line
r3p p2 p3 4.8 $ a fifth of the 24 ohm line
c3p p3 VSS 30f $ a fifth of the 150 fF line
r4p p3 p4 4.8 $ a fifth of the 24 ohm line
c4p p4 VSS 30f $ a fifth of the 150 fF line
r5p p4 FARP 4.8 $ a fifth of the 24 ohm line
c5p FARP VSS 30f $ a fifth of the 150 fF line

r1n INN n1 4.8 $ a fifth of the 24 ohm line
c1n n1 VSS 30f $ a fifth of the 150 fF line
r2n n1 n2 4.8 $ a fifth of the 24 ohm line
c2n n2 VSS 30f $ a fifth of the 150 fF line
r3n n2 n3 4.8 $ a fifth of the 24 ohm line
c3n n3 VSS 30f $ a fifth of the 150 fF line
r4n n3 n4 4.8 $ a fifth of the 24 ohm line
c4n n4 VSS 30f $ a fifth of the 150 fF line
r5n n4 FARN 4.8 $ a fifth of the 24 ohm line
c5n FARN VSS 30f $ a fifth of the 150 fF line

* Receiver pair, 100 fF of gate a side
xrp VSS FARP VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 100 fF of gate, half of the 200 fF pair
xrn VSS FARN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 100 fF of gate, half of the 200 fF pair
.ends spine_load
