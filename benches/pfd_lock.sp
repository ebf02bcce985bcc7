PFD, pump and filter near lock

* REF and DIV come from identical pulse sources behind 200 ohm, with DIV delayed by skew.
* A 0 V source between the pump and the filter measures the pump charge per cycle.
* The filter starts at each of three control levels, and the skew steps around zero at each.
.param skew = 0
.param vinit = 0.85
.param period = 8n
.param edge = 40p

vddp VDDP 0 {vdd}
vddc VDDC 0 {vdd}
vddb VDDB 0 {vdd}
vhalf VH 0 {vdd/2}

* clocks and controls
vref REFS 0 pulse(0 {vdd} 4n {edge} {edge} {period/2-edge} {period})
vdiv DIVS 0 pulse(0 {vdd} {4n+skew} {edge} {edge} {period/2-edge} {period})
rref REFS REF 200
rdiv DIVS DIV 200
vrstn RSTNS 0 pulse(0 {vdd} 1n {edge} {edge} 1 2)
rrstn RSTNS RSTN 200
ibias VDDB IBN 20u

* detector, pump and filter
xpfd REF DIV RSTN UP UPB DN DNB VDDP 0 pfd
xcp UP UPB DN DNB OUT 0 0 VDDC VDDC 0 IBN VDDC 0 cp
vam OUT VCP 0
xlpf VCP VCZ VCTRL 0 lpf

* wire and next-stage loads
cup UP 0 5f
cupb UPB 0 5f
cdn DN 0 5f
cdnb DNB 0 5f
cout OUT 0 20f
cvctrl VCTRL 0 100f

.ic v(VCP)={vinit} v(VCZ)={vinit} v(VCTRL)={vinit}
.options method=trap

.control
set num_threads=1
let levels = vector(3)
let levels[0] = 0.55
let levels[1] = 1.15
let levels[2] = 0.85
let skews = vector(3)
let skews[0] = -10e-12
let skews[1] = 10e-12
let skews[2] = 0
let charge = vector(9)
let offsets = vector(3)
let gains = vector(3)

* step the level, then the skew
let j = 0
while j < 3
  let level = levels[j]
  alterparam vinit = $&level
  let k = 0
  while k < 3
    let now = skews[k]
    alterparam skew = $&now
    reset
    tran 1p 34n 0 2p
    meas tran q integ i(vam) from=22n to=30n
    let charge[3 * j + k] = q
    let k = k + 1
  end
  let slope = (charge[3 * j + 1] - charge[3 * j]) / (skews[1] - skews[0])
  let offsets[j] = -1e12 * charge[3 * j + 2] / slope
  let gains[j] = 1e3 * slope
  let j = j + 1
end

* measure timing and supply on the last run, at 0.85 V and zero skew
let half = v(vh)[0]
meas tran up_width trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
meas tran dn_width trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
meas tran ref_delay trig v(ref) val=$&half rise=3 targ v(xpfd.refclk) val=$&half rise=3
meas tran div_delay trig v(div) val=$&half rise=3 targ v(xpfd.divclk) val=$&half rise=3
meas tran up_cross trig v(up) val=$&half rise=3 targ v(upb) val=$&half fall=3
meas tran dn_cross trig v(dn) val=$&half rise=3 targ v(dnb) val=$&half fall=3
meas tran icp_avg avg i(vddc) from=22n to=30n
meas tran ipfd_avg avg i(vddp) from=22n to=30n

let reset_pulse_ps = 1e12 * max(up_width, dn_width)
let reset_pulse_min_ps = 1e12 * min(up_width, dn_width)
let buffer_skew_ps = 1e12 * (div_delay - ref_delay)
let up_align_ps = 1e12 * up_cross
let dn_align_ps = 1e12 * dn_cross
let cp_supply_ua = -1e6 * icp_avg
let pfd_supply_ua = -1e6 * ipfd_avg
let static_offset_low_ps = offsets[0]
let static_offset_mid_ps = offsets[2]
let static_offset_high_ps = offsets[1]
let static_offset_max_ps = vecmax(abs(offsets))
let charge_gain_fc_per_ps = gains[2]
let charge_gain_min_fc_per_ps = vecmin(gains)
print reset_pulse_ps
print reset_pulse_min_ps
print buffer_skew_ps
print up_align_ps
print dn_align_ps
print static_offset_low_ps
print static_offset_mid_ps
print static_offset_high_ps
print static_offset_max_ps
print charge_gain_fc_per_ps
print charge_gain_min_fc_per_ps
print cp_supply_ua
print pfd_supply_ua
.endc
.end
