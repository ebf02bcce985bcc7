* Oscillator current source

.subckt vco_source CT IBP EN BYPASS VDD VSS

* mirror
xdiode IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror unit, 20 uA
xsource CT gate VDD VDD sky130_fd_pr__pfet_01v8 w=1060 l=0.5 nf=106 ad=153.7 as=156.6 pd=30.7 ps=51.3  $ 265 units, for a start-up gain of 2.6 at ss_hot on the 17.6 uA reference there, 4.9 mA at tt
xoff gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, leaks 9 fA into the filtered gate at ss_hot against 2.8 nA at w=1 l=0.15

* gate filter
* The line's own capacitance (35 fF per Mohm) sets a floor near 1 MHz, so a longer line gains
* under 0.5 dB. The gate capacitance of xsource (2.9 pF) is the filter capacitor.
xfilter0 IBP line1 VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ 0.5 Mohm a piece, 4 Mohm in all
xfilter1 line1 line2 VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ repeated
xfilter2 line2 line3 VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ repeated
xfilter3 line3 middle VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ repeated
xfilter4 middle line5 VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ repeated
xfilter5 line5 line6 VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ repeated
xfilter6 line6 line7 VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ repeated
xfilter7 line7 gate VSS sky130_fd_pr__res_high_po w=0.35 l=500  $ repeated

* bypass drive
xbypassp bypassb BYPASS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xbypassn bypassb BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter

* bypass switches
* Closing the midpoint too lets the line's capacitance settle with the gate. Left open, it would
* drain into the mirror for about a microsecond and hold the tail a few percent off.
xfastn IBP BYPASS gate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um settles a wake 34 ns sooner than 1 um at ss_hot
xfastp IBP bypassb gate VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xfastn, so their overlap charges cancel
xdummy gate bypassb gate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xfastn, takes back the channel charge xfastn leaves on the gate (release step 0.4% to 0.04% at ff_cold)
xmiddlen IBP BYPASS middle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, carries only the line's charge
xmiddlep IBP bypassb middle VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches xmiddlen

* centre-tap capacitor
* One instance of 760 fingers: 38 instances of 20 gave the same waveform to 1 ppm at 1.5 times the CPU time.
xc3 VDD CT VDD VDD sky130_fd_pr__pfet_01v8 w=3800 l=1 nf=760 ad=551 as=604.2 pd=220.4 ps=600.4  $ inverted, 5 um fingers, C3 about 32 pF

.ends vco_source
