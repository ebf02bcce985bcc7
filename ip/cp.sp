* Current-steering charge pump
.subckt cp UP UPB DN DNB OUT ICP0 ICP1 ICP2 EN HIZ IBN VDD VSS

* invert the controls
xmnen enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xmpen enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
xmnhz hizb HIZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ unit, drives the two NANDs
xmphz hizb HIZ VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit, twice the nfet
xmnc0 icp0b ICP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xmpc0 icp0b ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
xmnc1 icp1b ICP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xmpc1 icp1b ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control
xmnc2 icp2b ICP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xmpc2 icp2b ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static control

* hold HIZ still against the steering gates
* The HIZ gates of the two NORs kick HIZ by about 0.2 V through a 1 kohm logic driver, which
* added 2 fC of up charge a cycle at tt. The capacitor keeps the kick near 20 mV.
xchiz HIZ VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ about 0.5 pF, settles in 0.5 ns behind 1 kohm

* bias lines from IBN
xmnib IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ 20 uA at a moderate overdrive, long for mirror accuracy
xmnsw nbias EN IBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a gate line only
xmpsw nbias enb IBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a gate line only
xmnboff nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the line low when off
xmnpb pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ 1:1 copy of the IBN diode, 20 uA
xmppb pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58 $ 20 uA diode for the pfet tails
xmppoff pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the line high when off

* divide the supply by four
* The four equal segments make Vref a fixed fraction of VDD, so Icp x Rz follows the supply only.
xrd1 VDD div1 VSS sky130_fd_pr__res_high_po w=0.69 l=97.0 $ 45 kohm segment, 10 uA through the string
xrd2 div1 div2 VSS sky130_fd_pr__res_high_po w=0.69 l=97.0 $ 45 kohm segment, 10 uA through the string
xrd3 div2 div3 VSS sky130_fd_pr__res_high_po w=0.69 l=97.0 $ 45 kohm segment, 10 uA through the string
xrd4 div3 divsw VSS sky130_fd_pr__res_high_po w=0.69 l=97.0 $ 45 kohm segment, 10 uA through the string
xmndiv divsw EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so its resistance is about 0.3% of a segment

* force Vref across Rref
* Rref is the same res_high_po, 1.41 um wide, as Rz in the loop filter, so its corner tracks Rz.
xmpt tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58 $ 20 uA copy of the pbias diode
xmpa oa div3 tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ input pair, low offset against 0.45 V
xmpb ob vfb tail VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ matched to xmpa
xmna oa oa VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long for low offset
xmnb ob oa VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmna
xmncomp VSS ob VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.3 pF gate cap, dominant pole of the reference loop
xmnobo ob enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the reference off
xmnref vbp ob vfb VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58 $ 40 uA source follower into Rref
xrref vfb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.83 $ 11.25 kohm, 40 uA from 0.45 V

* mirror the reference to both rails
xmpdio vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=80.58 ps=100.6 $ 8 unit fingers carry the 40 uA reference
xmpoff vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the up sources off
xmpn vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=80.58 ps=100.6 $ 8 fingers, 40 uA into the nfet diode
xmndio vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=64.58 ps=80.58 $ 8 unit fingers carry 40 uA
xmnnoff vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the down sinks off

* select the current
* Each unit finger carries 5 uA, so the base of 31 fingers gives 155 uA and each code step 8 fingers (40 uA).
xmpu0 nu vbp VDD VDD sky130_fd_pr__pfet_01v8 w=310 l=2 nf=31 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ 31 fingers, 155 uA base
xmnd0 nd vbn VSS VSS sky130_fd_pr__nfet_01v8 w=248 l=2 nf=31 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ 31 fingers, 155 uA base
xmpu1 nu gp0 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=80.58 ps=100.6 $ 8 fingers, 40 uA for ICP0
xmnd1 nd gn0 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=64.58 ps=80.58 $ 8 fingers, 40 uA for ICP0
xmtpn0 gp0 ICP0 vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmtpp0 gp0 icp0b vbp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmpo0 gp0 ICP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the leg off
xmtnn0 gn0 ICP0 vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmtnp0 gn0 icp0b vbn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmno0 gn0 icp0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the leg off
xmpu2 nu gp1 VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=160.6 ps=180.6 $ 16 fingers, 80 uA for ICP1
xmnd2 nd gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=128.6 ps=144.6 $ 16 fingers, 80 uA for ICP1
xmtpn1 gp1 ICP1 vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmtpp1 gp1 icp1b vbp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmpo1 gp1 ICP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the leg off
xmtnn1 gn1 ICP1 vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmtnp1 gn1 icp1b vbn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmno1 gn1 icp1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the leg off
xmpu3 nu gp2 VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=2 nf=32 ad=46.4 as=49.3 pd=320.6 ps=340.6 $ 32 fingers, 160 uA for ICP2
xmnd3 nd gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=256.6 ps=272.6 $ 32 fingers, 160 uA for ICP2
xmtpn2 gp2 ICP2 vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmtpp2 gp2 icp2b vbp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmpo2 gp2 ICP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the leg off
xmtnn2 gn2 ICP2 vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmtnp2 gn2 icp2b vbn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static gate switch, minimum
xmno2 gn2 icp2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the leg off

* gate the steering with HIZ
xmnguoa guo UP sguo VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair sized to the NOR pull-up
xmnguob sguo hizb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the other series nfet
xmpguoa guo UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel pfet for the slow edge
xmpguob guo hizb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the other pfet
xmpguda sgud UPB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, wide for a rise as fast as the NAND fall
xmpgudb gud HIZ sgud VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the other series pfet
xmnguda gud UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ parallel nfet
xmngudb gud HIZ VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as the other nfet
xmpgdoa sgdo DNB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair, wide for a rise as fast as the NAND fall
xmpgdob gdo HIZ sgdo VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the other series pfet
xmngdoa gdo DNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ parallel nfet
xmngdob gdo HIZ VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as the other nfet
xmngdda gdd DN sgdd VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair sized to the NOR pull-up
xmngddb sgdd hizb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the other series nfet
xmpgdda gdd DN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ parallel pfet for the slow edge
xmpgddb gdd hizb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the other pfet

* steer into OUT or the dump node
xmuo nu guo OUT VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=12.58 ps=18.58 $ sized with its driver, drops 0.3 to 0.4 V at 315 uA
xmud nu gud dump VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=12.58 ps=18.58 $ matched to xmuo
xmdo nd gdo OUT VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=10.58 $ sized with its driver, drops about 0.2 V at 315 uA
xmdd nd gdd dump VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=10.58 $ matched to xmdo

* hold the dump node at OUT
* Two follower stages share the dump node so that one of them works anywhere in 0.4 to 1.3 V.
xmnt tn nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ 20 uA copy of the IBN diode
xmn1 m1 OUT tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ low-threshold pair, covers the upper part of the range
xmn2 dump dump tn VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ matched to xmn1
xmp1 m1 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ mirror load, long for low offset
xmp2 dump m1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ matched to xmp1
xmpt2 tp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58 $ 20 uA copy of the pbias diode
xmp3 m3 OUT tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58 $ low-threshold pair, covers the lower part of the range
xmp4 dump dump tp VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58 $ matched to xmp3
xmn3 m3 m3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long for low offset
xmn4 dump m3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmn3
xcdump dump VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF takes the charge of a switching mismatch

.ends cp
