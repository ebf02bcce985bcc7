Tracking DAC codes, filter and bypass

.param edge = 100p
.param late = 20u

* Supplies, one per copy
vss VSS 0 0
vdda VDDA 0 {vdd}
vddb VDDB 0 {vdd}

* Code 63 to 64 for the filter, bypass open
va0 a0s 0 dc 0 pwl(0 {vdd} {late} {vdd} {late+edge} 0)
va1 a1s 0 dc 0 pwl(0 {vdd} {late} {vdd} {late+edge} 0)
va2 a2s 0 dc 0 pwl(0 {vdd} {late} {vdd} {late+edge} 0)
va3 a3s 0 dc 0 pwl(0 {vdd} {late} {vdd} {late+edge} 0)
va4 a4s 0 dc 0 pwl(0 {vdd} {late} {vdd} {late+edge} 0)
va5 a5s 0 dc 0 pwl(0 {vdd} {late} {vdd} {late+edge} 0)
va6 a6s 0 dc 0 pwl(0 0 {late} 0 {late+edge} {vdd})
vabyp abyps 0 0
ra0 a0s a0 1k
ra1 a1s a1 1k
ra2 a2s a2 1k
ra3 a3s a3 1k
ra4 a4s a4 1k
ra5 a5s a5 1k
ra6 a6s a6 1k
rabyp abyps abyp 1k
xa a0 a1 a2 a3 a4 a5 a6 abyp VTRKA VDDA VSS trk_dac
ca VTRKA 0 0.7p

* Codes 0, 64, 127 and 63 with the bypass closed
vb0 b0s 0 pwl(0 0 15u 0 {15u+edge} {vdd})
vb1 b1s 0 pwl(0 0 15u 0 {15u+edge} {vdd})
vb2 b2s 0 pwl(0 0 15u 0 {15u+edge} {vdd})
vb3 b3s 0 pwl(0 0 15u 0 {15u+edge} {vdd})
vb4 b4s 0 pwl(0 0 15u 0 {15u+edge} {vdd})
vb5 b5s 0 pwl(0 0 15u 0 {15u+edge} {vdd})
vb6 b6s 0 pwl(0 0 5u 0 {5u+edge} {vdd} 25u {vdd} {25u+edge} 0)
vbbyp bbyps 0 pwl(0 0 1u 0 {1u+edge} {vdd})
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
rb4 b4s b4 1k
rb5 b5s b5 1k
rb6 b6s b6 1k
rbbyp bbyps bbyp 1k
xb b0 b1 b2 b3 b4 b5 b6 bbyp VTRKB VDDB VSS trk_dac
cb VTRKB 0 0.7p

.options method=trap

.control
set num_threads=1

* Sweep every code with the bypass open
op
let supply = v(VDDA)
set supply = "$&supply"
setplot const
let lsb = $supply/128
let vtrk = vector(128)
let offset = vector(128)
let istring_ua = 0
let k = 0
while k lt 128
  let rest = k
  let i = 0
  while i lt 7
    let level = (rest - 2*floor(rest/2))*$supply
    alter va$&i dc = $&level
    let rest = floor(rest/2)
    let i = i + 1
  end
  op
  let const.vtrk[k] = v(VTRKA)
  let const.offset[k] = v(VTRKA) - v(xa.tap)
  if k eq 64
    let const.istring_ua = -i(vdda)*1e6
  end
  let const.k = k + 1
end
setplot const
echo "sweep done"

* Read the codes and their steps
let steps = vtrk[1,127] - vtrk[0,126]
let ideal = lsb*vector(128)
let vtrk_low_v = vtrk[0]
let vtrk_mid_v = vtrk[64]
let vtrk_high_v = vtrk[127]
let step_min_lsb = vecmin(steps)/lsb
let step_max_lsb = vecmax(steps)/lsb
let step_0_lsb = steps[0]/lsb
let step_31_lsb = steps[31]/lsb
let step_63_lsb = steps[63]/lsb
let step_95_lsb = steps[95]/lsb
let step_126_lsb = steps[126]/lsb
let inl_lsb = vecmax(abs(vtrk - ideal))/lsb
let leak_offset_mv = vecmax(abs(offset))*1000
echo "vtrk_low_v = $&vtrk_low_v"
echo "vtrk_mid_v = $&vtrk_mid_v"
echo "vtrk_high_v = $&vtrk_high_v"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "step_0_lsb = $&step_0_lsb"
echo "step_31_lsb = $&step_31_lsb"
echo "step_63_lsb = $&step_63_lsb"
echo "step_95_lsb = $&step_95_lsb"
echo "step_126_lsb = $&step_126_lsb"
echo "inl_lsb = $&inl_lsb"
echo "leak_offset_mv = $&leak_offset_mv"
echo "istring_ua = $&istring_ua"

* Compare every fourth code with the bypass closed
let bypassed = vector(32)
alter vabyp dc = $supply
let k = 0
while k lt 128
  let rest = k
  let i = 0
  while i lt 7
    let level = (rest - 2*floor(rest/2))*$supply
    alter va$&i dc = $&level
    let rest = floor(rest/2)
    let i = i + 1
  end
  op
  let const.bypassed[k/4] = v(VTRKA) - vtrk[k]
  let const.k = k + 4
end
setplot const
let bypass_offset_mv = vecmax(abs(bypassed))*1000
echo "bypass_offset_mv = $&bypass_offset_mv"
alter vabyp dc = 0

* Restore the transient's DC values
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter va3 dc = 0
alter va4 dc = 0
alter va5 dc = 0
alter va6 dc = 0

* Jump with the bypass closed
set lsb = "$&lsb"
let code64 = vtrk[64]
let code63 = vtrk[63]
set code64 = "$&code64"
set code63 = "$&code63"
tran 2n 35u 0 5n
let err_up = abs(v(VTRKB) - $code64)
let err_down = abs(v(VTRKB) - $code63)
let window_up = (time gt 5u)*(time lt 15u)
let window_down = (time gt 25u)*(time lt 35u)
let settle_up_ns = (vecmax(time*window_up*(err_up gt $lsb)) - 5u)*1e9
let settle_down_ns = (vecmax(time*window_down*(err_down gt $lsb)) - 25u)*1e9
let bypass_settle_ns = max(settle_up_ns, settle_down_ns)
let bypass_error_mv = err_down[length(err_down)-1]*1000
echo "bypass_settle_up_ns = $&settle_up_ns"
echo "bypass_settle_down_ns = $&settle_down_ns"
echo "bypass_settle_ns = $&bypass_settle_ns"
echo "bypass_error_mv = $&bypass_error_mv"
echo "bypass run done"

* Step one code with the bypass open
let target = vtrk[63] + 0.632*(vtrk[64] - vtrk[63])
set target = "$&target"
tran 50n 220u 0 200n
meas tran t63 when v(VTRKA)=$target cross=1 from=20u
let tau_us = (t63 - 20u)*1e6
echo "tau_us = $&tau_us"
.endc
.end
