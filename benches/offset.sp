Static phase offset in lock

* The lock point and DAC tap follow the corner's supply, as the loop bench found them:
* 0.99 V and tap 10 at 1.8 V, 0.72 V and tap 6 at 1.71 V, 0.81 V and tap 6 at 1.89 V.
.param vlock = {vdd < 1.75 ? 0.72 : (vdd > 1.85 ? 0.81 : 0.99)}
.param tap = {vdd < 1.75 ? 6 : (vdd > 1.85 ? 6 : 10)}
.param d0 = {tap - 2*floor(tap/2)}
.param d1 = {floor(tap/2) - 2*floor(tap/4)}
.param d2 = {floor(tap/4) - 2*floor(tap/8)}
.param d3 = {floor(tap/8)}
.param period = 8n
.param first = 4n
.param skew = 0
.param edge = 0
.param rcopy = {edge < 0.5 ? 100 : 1e12}
.param rstandin = {abs(edge - 1) < 0.5 ? 200 : 1e12}
.param rdivider = {edge > 1.5 ? 50 : 1e12}
.param rtie = 1e15

vsup vdd 0 {vdd}

* drive REF as the loop bench does
vref refs 0 pulse(0 {vdd} {first-50p} 100p 100p {period/2-100p} {period})
rref refs ref 100

* drive DIV with a copy of REF (edge 0)
vdivc divc 0 pulse(0 {vdd} {first-50p+skew} 100p 100p {period/2-100p} {period})
rdivc divc div {rcopy}

* drive DIV with the edge of oscdiv_behav (edge 1)
bdivs divs 0 v=time < {first+skew-period/4} ? 0 : 0.5*{vdd}*(1+tanh(8*sin(6.283185307*(time-{first}-{skew})/{period})))
rdivs divs div {rstandin}

* drive DIV from div8 on an ideal 1 GHz clock (edge 2)
* The 50 ohm stands for the wire. A smaller value leaves a sub-picosecond time constant that makes trapezoidal integration ring.
* div8 holds DIV high in reset and first raises it about a period after the release, so it is
* released just after the first REF edge and its first DIV edge meets the second.
vclk clk 0 pulse(0 {vdd} {first-1.33n+skew} 50p 50p 450p 1n)
vdrst drst 0 pulse(0 {vdd} {first+200p+skew} 50p 50p 1 2)
xdiv8 clk drst divd vdd 0 div8
rdivd divd div {rdivider}

* hold the lock-state controls behind 1 kohm
vdac0 dac0_s 0 {d0*vdd}
vdac1 dac1_s 0 {d1*vdd}
vdac2 dac2_s 0 {d2*vdd}
vdac3 dac3_s 0 {d3*vdd}
rdac0 dac0_s dac0 1k
rdac1 dac1_s dac1 1k
rdac2 dac2_s dac2 1k
rdac3 dac3_s dac3 1k
vdac_en dac_en_s 0 {vdd}
vdac_drive dac_drive_s 0 0
vicp0 icp0_s 0 0
vicp1 icp1_s 0 0
vicp2 icp2_s 0 {vdd}
vcp_en cp_en_s 0 {vdd}
vcp_hiz cp_hiz_s 0 0
vbias_en bias_en_s 0 {vdd}
rdac_en dac_en_s dac_en 1k
rdac_drive dac_drive_s dac_drive 1k
ricp0 icp0_s icp0 1k
ricp1 icp1_s icp1 1k
ricp2 icp2_s icp2 1k
rcp_en cp_en_s cp_en 1k
rcp_hiz cp_hiz_s cp_hiz 1k
rpfd_rstn pfd_rstn_s pfd_rstn 1k
rbias_en bias_en_s bias_en 1k

* release the detector before the first REF edge that has a DIV edge to meet
vpfd_rstn pfd_rstn_s 0 pulse(0 {vdd} {edge > 1.5 ? first+period/2-500p : first-500p} 40p 40p 1 2)

* detector, pump, filter and bias
xpfd ref div pfd_rstn up upb dn dnb vdd 0 pfd
xcp up upb dn dnb out icp0 icp1 icp2 cp_en cp_hiz ibn_cp vdd 0 cp
vam out vcp 0
xlpf vcp vcz vctrl 0 lpf
xbias bias_en ibp_vco ibn_div4 ibn_div2 ibn_c2c ibn_out ibn_cp ibn_dac vdd 0 bias
rt_ibp ibp_vco vdd 30k
rt_ib4 ibn_div4 0 30k
rt_ib2 ibn_div2 0 30k
rt_ibc ibn_c2c 0 30k
rt_ibo ibn_out 0 30k

* hang the DAC and the varactor network on the filter, each through its own ammeter
* The tank nodes are held at a fixed level, so the varactor network loads VCTRL as it does in the oscillator.
vam_dac vctrl vctrl_dac 0
vam_dacz vcz vcz_dac 0
vam_vco vctrl vctrl_vco 0
xdac dac0 dac1 dac2 dac3 dac_en dac_drive vcz_dac vctrl_dac cmp ibn_dac vdd 0 dac
xcore tp tn vctrl_vco vtrk vdd 0 0 vdd vdd 0 vdd 0 vco_core

* tracking input at mid-code, behind the tracking DAC's filter
vtrk vtrkset 0 {vdd*64.5/128}
rtrk vtrkset vtrk 20meg
ctrk vtrk 0 2p
vtp tp 0 0.6
vtn tn 0 0.6

* add the wires of pll_top
cw_div div 0 15f
cw_vctrl vctrl 0 10f
cw_vcp vcp 0 5f
cw_vcz vcz 0 10f
cw_ibcp ibn_cp 0 20f
cw_ibd ibn_dac 0 20f
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
ccmp cmp 0 5f

* tie the filter to the lock point for the DC run only
vtie tie 0 {vlock}
rtie_vcp vcp tie {rtie}
rtie_vcz vcz tie {rtie}
rtie_vctrl vctrl tie {rtie}

.ic v(vcp)={vlock} v(vcz)={vlock} v(vctrl)={vlock}
.options method=trap

.control
set num_threads=1
let offsets = vector(3)
let gains = vector(3)
let drawn = vector(5)

* measure what each block draws from the filter at the lock point
alterparam rtie = 1
reset
op
let drawn[0] = -i(vam)
let drawn[1] = i(vam_dac)
let drawn[2] = i(vam_dacz)
let drawn[3] = i(vam_vco)
let drawn[4] = v(vctrl)
setplot const
alterparam rtie = 1e15

* search each DIV edge for zero net charge into the filter in the fourth cycle
* The loads' own charge is taken off the pump's, so a DC draw on VCTRL or VCZ moves the result.
let j = 0
while j < 3
  alterparam edge = $&j
  let s = vector(6)
  let q = vector(6)
  let p = vector(6)
  let s[1] = -10e-12
  let k = 0
  let done = 0
  while k < 6
    if done = 0
      let now = s[k]
      alterparam skew = $&now
      reset
      tran 1p 32n 0 2p
      let half = v(vdd)[0] / 2
      meas tran qpump integ i(vam) from=24n to=32n
      meas tran qdac integ i(vam_dac) from=24n to=32n
      meas tran qdacz integ i(vam_dacz) from=24n to=32n
      meas tran qvco integ i(vam_vco) from=24n to=32n
      meas tran tref when v(ref)=$&half rise=1 td=27n
      meas tran tdiv when v(div)=$&half rise=1 td=27n
      let q[k] = qpump - qdac - qdacz - qvco
      let p[k] = tdiv - tref
      let charge_fc = 1e15 * q[k]
      let pins_ps = 1e12 * p[k]
      echo "edge $&j, run $&k: DIV minus REF $&pins_ps ps, net charge $&charge_fc fC"
      if k > 0
        let slope = (q[k] - q[k-1]) / (p[k] - p[k-1])
        let zero = p[k] - q[k] / slope
        if abs(q[k]) < 0.03e-15
          let done = 1
        end
        if k < 5
          let s[k+1] = s[k] + zero - p[k]
        end
      end
    end
    let k = k + 1
  end
  let offsets[j] = 1e12 * zero
  let gains[j] = 1e3 * slope
  let j = j + 1
end

* report the offsets and what the loads draw at the lock point
let offset_copy_ps = offsets[0]
let offset_standin_ps = offsets[1]
let offset_div8_ps = offsets[2]
let gain_fc_per_ps = gains[0]
let pump_draw_na = 1e9 * drawn[0]
let dac_vctrl_draw_na = 1e9 * drawn[1]
let dac_vcz_draw_na = 1e9 * drawn[2]
let vco_draw_na = 1e9 * drawn[3]
let draw_offset_ps = 1e12 * (drawn[0] + drawn[1] + drawn[2] + drawn[3]) * 8e-9 / (1e-3 * gains[0])
let vlock_v = drawn[4]
print vlock_v
print offset_copy_ps
print offset_standin_ps
print offset_div8_ps
print gain_fc_per_ps
print pump_draw_na
print dac_vctrl_draw_na
print dac_vcz_draw_na
print vco_draw_na
print draw_offset_ps
.endc
.end
