* Oscillator current source

.subckt vco_source CT IBP EN VDD VSS

* enable
xenp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xenn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

* mirror
xdiode IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror unit, 20 uA
xpassn IBP EN gate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no DC current
xpassp IBP enb gate VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no DC current
xoff gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only pulls the idle gate to VDD
xsource CT gate VDD VDD sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=148 pd=29 ps=49  $ 250 units, 11% above 225 to make up for its lower drain voltage, 4.5 mA

* centre-tap capacitor
xc3_0 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ inverted, about 0.85 pF each
xc3_1 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_2 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_3 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_4 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_5 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_6 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_7 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_8 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_9 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_10 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_11 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_12 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_13 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_14 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_15 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_16 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_17 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_18 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_19 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_20 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_21 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_22 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_23 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_24 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_25 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_26 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_27 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_28 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_29 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_30 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_31 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_32 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_33 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_34 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_35 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_36 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all
xc3_37 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.9 pd=5.8 ps=15.8  $ repeated, C3 about 32 pF in all

.ends vco_source
