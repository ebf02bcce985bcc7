PFD held clear by RSTN

* REF and DIV toggle throughout, with DIV 1 ns late, and RSTN is released at 20 ns.
* While RSTN is low the detector must hold UP and DN low and keep REF out of its edge stage.
.param period = 8n
.param edge = 40p

vddp VDDP 0 {vdd}
vddc VDDC 0 {vdd}
vddb VDDB 0 {vdd}

* clocks and clear
vref REFS 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
vdiv DIVS 0 pulse(0 {vdd} 3n {edge} {edge} {period/2-edge} {period})
rref REFS REF 200
rdiv DIVS DIV 200
vrstn RSTNS 0 pulse(0 {vdd} 20n {edge} {edge} 1 2)
rrstn RSTNS RSTN 200
ibias VDDB IBN 20u

* detector and pump
xpfd REF DIV RSTN UP UPB DN DNB VDDP 0 pfd
xcp UP UPB DN DNB OUT 0 0 VDDC VDDC 0 IBN VDDC 0 cp
vout OUT 0 0.85
cup UP 0 5f
cupb UPB 0 5f
cdn DN 0 5f
cdnb DNB 0 5f

.options method=trap
.tran 2p 40n 0 4p

* check the cleared window, then the first cycles after release
.meas tran cleared_up_max_v max v(UP) from=2n to=20n
.meas tran cleared_dn_max_v max v(DN) from=2n to=20n
.meas tran cleared_refclk_max_v max v(xpfd.refclk) from=2n to=20n
.meas tran cleared_charge integ i(vout) from=2n to=20n
.meas tran cleared_charge_fc param='cleared_charge*1e15'
.meas tran released_up_max_v max v(UP) from=20n to=40n
.meas tran released_width trig v(UP) val={vdd/2} rise=1 targ v(UP) val={vdd/2} fall=1
.meas tran released_width_ns param='released_width*1e9'
.end
