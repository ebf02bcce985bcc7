* Phase-frequency detector
.subckt pfd REF DIV RSTN UP UPB DN DNB VDD VSS

* gate REF and buffer both inputs
* The DIV gate has its second input tied high so that both inputs see the same delay and load.
* The gates are strong against their load and switch below half supply, so a slow input edge
* is seen almost as early as a fast one. The oscillator stand-in's DIV edge is about 350 ps,
* and with unit gates it was seen 24 ps later than a 100 ps REF edge at tt (34 ps at ss_hot).
xmnrga refn REF srg VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, wide so the gate follows a slow edge closely
xmnrgb srg RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ other half of the series pair
xmprga refn REF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow against the pair, sets the threshold near 0.4 of VDD
xmprgb refn RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the other pfet
xmnrb refclk refn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two TSPC clock gates
xmprb refclk refn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xmndga divn DIV sdg VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the REF gate
xmndgb sdg VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ other half of the series pair
xmpdga divn DIV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the REF gate
xmpdgb divn VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the other pfet
xmndb divclk divn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the REF buffer
xmpdb divclk divn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

* UP edge-triggered stage
xmpu1 preu refclk VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ precharge stack of two, doubled
xmpu2 au rst preu VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as above
xmnu1 au rst VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges a quickly, it starts the reset
xmpu3 qbu au VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets qb early in the reset pulse
xmnu2 qbu refclk stu VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled for a fast set
xmnu3 stu au VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above

* hold qbu between edges
* A weak keeper holds qb, because during acquisition UP or DN can stay high for most of a REF cycle.
xmnui upi qbu VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the reset gate, keeper and both output paths
xmpui upi qbu VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xmnuk qbu upi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, loses to the reset pfet
xmpuk qbu upi VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, loses to the set stack

* DN edge-triggered stage
xmpd1 pred divclk VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ precharge stack of two, doubled
xmpd2 ad rst pred VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as above
xmnd1 ad rst VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges a quickly, it starts the reset
xmpd3 qbd ad VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets qb early in the reset pulse
xmnd2 qbd divclk std VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, doubled for a fast set
xmnd3 std ad VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above

* hold qbd between edges
* A weak keeper holds qb, because during acquisition UP or DN can stay high for most of a REF cycle.
xmndi dni qbd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the reset gate, keeper and both output paths
xmpdi dni qbd VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xmndk qbd dni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, loses to the reset pfet
xmpdk qbd dni VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, loses to the set stack

* reset after both qb nodes fall, or while RSTN is low
xmnrs1 rsp qbu srn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down, either qb high ends the reset
xmnrs2 rsp qbd srn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmnrs1
xmnrs3 srn RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared series device, twice the others
xmprs1 srp qbu VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up pair, wide for a fast reset
xmprs2 rsp qbd srp VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xmprs1
xmprs3 rsp RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static clear, speed does not matter

* delay the reset to keep both pump switches on for 150 to 200 ps
* The chain length and widths set the reset pulse width, which is the dead-zone margin.
xmnc1 dly1 rsp VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the chain delay
xmpc1 dly1 rsp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the nfet for equal edges
xmnc2 rst dly1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four gates on both stages
xmpc2 rst dly1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges

* drive UP and UPB with aligned edges
* UPB passes a transmission gate in place of the first inverter, so both paths have two stages.
xmnuo1 ux upi VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ first stage, sized against the transmission gate
xmpuo1 ux upi VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice the nfet for equal edges
xmnuo2 UP ux VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the pump gates and wire
xmpuo2 UP ux VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ twice the nfet for equal edges
xmnut uy VDD upi VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matched to the first inverter of the true path
xmput uy VSS upi VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matched to the first inverter of the true path
xmnuo3 UPB uy VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the true output
xmpuo3 UPB uy VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ twice the nfet for equal edges

* drive DN and DNB with aligned edges
* DNB passes a transmission gate in place of the first inverter, so both paths have two stages.
xmndo1 dx dni VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ first stage, sized against the transmission gate
xmpdo1 dx dni VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice the nfet for equal edges
xmndo2 DN dx VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives the pump gates and wire
xmpdo2 DN dx VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ twice the nfet for equal edges
xmndt dy VDD dni VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matched to the first inverter of the true path
xmpdt dy VSS dni VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ matched to the first inverter of the true path
xmndo3 DNB dy VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the true output
xmpdo3 DNB dy VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ twice the nfet for equal edges

.ends pfd
