DAC tap voltages and supply currents

.option method=trap

* Supplies, one per state so each current is read alone
vss VSS 0 0
vddt VDDT 0 {vdd}
vddd VDDD 0 {vdd}
vddo VDDO 0 {vdd}
vddb VDDB 0 {vdd}

* Static controls behind 200 ohm
vhi hi_src 0 {vdd}
rhi hi_src HI 200
rlo LO 0 200

* Bias for the three comparators
xbt HI nc_vcot nc1t nc2t nc3t nc4t nc5t IBt VDDB VSS bias
xbd HI nc_vcod nc1d nc2d nc3d nc4d nc5d IBd VDDB VSS bias
xbo HI nc_vcoo nc1o nc2o nc3o nc4o nc5o IBo VDDB VSS bias

* Tracking, precharge and standby, code 0 for tracking and standby
xt LO LO LO LO HI LO VCZT VCTRLT CMPT IBt VDDT VSS dac
xd LO LO LO LO HI HI VCZD VCTRLD CMPD IBd VDDD VSS dac
xo LO LO LO LO LO LO VCZO VCTRLO CMPO IBo VDDO VSS dac

* Filter loads, held at mid-scale where the switch is open
rzT VCZT mid 9.3k
r3T VCTRLT mid 8k
rzO VCZO mid 9.3k
r3O VCTRLO mid 8k
czD VCZD 0 50p
c3D VCTRLD 0 0.5p
vmid mid 0 0.85

.control
set num_threads=1
op

* Read both strings
let vt = vector(16)
let vp = vector(16)
let vt[0] = v(xt.t0)
let vp[0] = v(xd.p0)
let vt[1] = v(xt.t1)
let vp[1] = v(xd.p1)
let vt[2] = v(xt.t2)
let vp[2] = v(xd.p2)
let vt[3] = v(xt.t3)
let vp[3] = v(xd.p3)
let vt[4] = v(xt.t4)
let vp[4] = v(xd.p4)
let vt[5] = v(xt.t5)
let vp[5] = v(xd.p5)
let vt[6] = v(xt.t6)
let vp[6] = v(xd.p6)
let vt[7] = v(xt.t7)
let vp[7] = v(xd.p7)
let vt[8] = v(xt.t8)
let vp[8] = v(xd.p8)
let vt[9] = v(xt.t9)
let vp[9] = v(xd.p9)
let vt[10] = v(xt.t10)
let vp[10] = v(xd.p10)
let vt[11] = v(xt.t11)
let vp[11] = v(xd.p11)
let vt[12] = v(xt.t12)
let vp[12] = v(xd.p12)
let vt[13] = v(xt.t13)
let vp[13] = v(xd.p13)
let vt[14] = v(xt.t14)
let vp[14] = v(xd.p14)
let vt[15] = v(xt.t15)
let vp[15] = v(xd.p15)

* Compare with the ratiometric ideal
let vsup = v(VDDT)
let ideal = (0.4 + 0.06*vector(16))*vsup/1.8
let terr = abs(vt - ideal)*1000
let perr = abs(vp - vt)*1000
let steps = (vt[1,15] - vt[0,14])*1000
let tap0_v = vt[0]
let tap15_v = vt[15]
let tap_error_mv = vecmax(terr)
let precharge_string_error_mv = vecmax(perr)
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let idd_track_ua = -i(vddt)*1e6
let idd_drive_ua = -i(vddd)*1e6
let idd_off_ua = abs(i(vddo))*1e6
echo "tap0_v = $&tap0_v"
echo "tap15_v = $&tap15_v"
echo "tap_error_mv = $&tap_error_mv"
echo "precharge_string_error_mv = $&precharge_string_error_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "idd_track_ua = $&idd_track_ua"
echo "idd_drive_ua = $&idd_drive_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
