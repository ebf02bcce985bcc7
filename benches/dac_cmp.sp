DAC comparator decisions over slow VCTRL ramps

.option method=trap

vdd VDD 0 {vdd}
vss VSS 0 0

* Controls behind 200 ohm, tracking state
vhi hi_src 0 {vdd}
rhi hi_src HI 200
rlo LO 0 200

* Code 0: 240 mV ramp up over 1.2 us, then down
.param low0={(0.4+0.06*0)*vdd/1.8-0.12} high0={(0.4+0.06*0)*vdd/1.8+0.12}
vr0 ramp0 0 pwl(0 {low0} 100n {low0} 1.3u {high0} 1.4u {high0} 2.6u {low0})
rr0 ramp0 VCTRL0 8k
cv0 VCTRL0 0 0.5p
xb0 HI nv0 n10 n20 n30 n40 n50 IB0 VDD VSS bias
xd0 LO LO LO LO HI LO VCZ0 VCTRL0 CMP0 IB0 VDD VSS dac
cz0 VCZ0 0 50p
ccmp0 CMP0 0 20f

* Code 5: 240 mV ramp up over 1.2 us, then down
.param low1={(0.4+0.06*5)*vdd/1.8-0.12} high1={(0.4+0.06*5)*vdd/1.8+0.12}
vr1 ramp1 0 pwl(0 {low1} 100n {low1} 1.3u {high1} 1.4u {high1} 2.6u {low1})
rr1 ramp1 VCTRL1 8k
cv1 VCTRL1 0 0.5p
xb1 HI nv1 n11 n21 n31 n41 n51 IB1 VDD VSS bias
xd1 HI LO HI LO HI LO VCZ1 VCTRL1 CMP1 IB1 VDD VSS dac
cz1 VCZ1 0 50p
ccmp1 CMP1 0 20f

* Code 10: 240 mV ramp up over 1.2 us, then down
.param low2={(0.4+0.06*10)*vdd/1.8-0.12} high2={(0.4+0.06*10)*vdd/1.8+0.12}
vr2 ramp2 0 pwl(0 {low2} 100n {low2} 1.3u {high2} 1.4u {high2} 2.6u {low2})
rr2 ramp2 VCTRL2 8k
cv2 VCTRL2 0 0.5p
xb2 HI nv2 n12 n22 n32 n42 n52 IB2 VDD VSS bias
xd2 LO HI LO HI HI LO VCZ2 VCTRL2 CMP2 IB2 VDD VSS dac
cz2 VCZ2 0 50p
ccmp2 CMP2 0 20f

* Code 15: 240 mV ramp up over 1.2 us, then down
.param low3={(0.4+0.06*15)*vdd/1.8-0.12} high3={(0.4+0.06*15)*vdd/1.8+0.12}
vr3 ramp3 0 pwl(0 {low3} 100n {low3} 1.3u {high3} 1.4u {high3} 2.6u {low3})
rr3 ramp3 VCTRL3 8k
cv3 VCTRL3 0 0.5p
xb3 HI nv3 n13 n23 n33 n43 n53 IB3 VDD VSS bias
xd3 HI HI HI HI HI LO VCZ3 VCTRL3 CMP3 IB3 VDD VSS dac
cz3 VCZ3 0 50p
ccmp3 CMP3 0 20f

.control
set num_threads=1
tran 0.5n 2.6u 0 0.5n

* Read the trip points against each tracking tap
let half = v(VDD)[0]/2
let trip = vector(8)
meas tran tap0 find v(xd0.ref) at=1.35u
meas tran tup0 when v(CMP0)=$&half rise=1
meas tran tdn0 when v(CMP0)=$&half fall=1
meas tran vup0 find v(VCTRL0) at=$&tup0
meas tran vdn0 find v(VCTRL0) at=$&tdn0
let trip[0] = (vup0 - tap0)*1000
let trip[1] = (vdn0 - tap0)*1000
meas tran tap1 find v(xd1.ref) at=1.35u
meas tran tup1 when v(CMP1)=$&half rise=1
meas tran tdn1 when v(CMP1)=$&half fall=1
meas tran vup1 find v(VCTRL1) at=$&tup1
meas tran vdn1 find v(VCTRL1) at=$&tdn1
let trip[2] = (vup1 - tap1)*1000
let trip[3] = (vdn1 - tap1)*1000
meas tran tap2 find v(xd2.ref) at=1.35u
meas tran tup2 when v(CMP2)=$&half rise=1
meas tran tdn2 when v(CMP2)=$&half fall=1
meas tran vup2 find v(VCTRL2) at=$&tup2
meas tran vdn2 find v(VCTRL2) at=$&tdn2
let trip[4] = (vup2 - tap2)*1000
let trip[5] = (vdn2 - tap2)*1000
meas tran tap3 find v(xd3.ref) at=1.35u
meas tran tup3 when v(CMP3)=$&half rise=1
meas tran tdn3 when v(CMP3)=$&half fall=1
meas tran vup3 find v(VCTRL3) at=$&tup3
meas tran vdn3 find v(VCTRL3) at=$&tdn3
let trip[6] = (vup3 - tap3)*1000
let trip[7] = (vdn3 - tap3)*1000

let cmp_error_max_mv = vecmax(abs(trip))
let cmp_trip_high_mv = vecmax(trip)
let cmp_trip_low_mv = vecmin(trip)
echo "cmp_error_max_mv = $&cmp_error_max_mv"
echo "cmp_trip_high_mv = $&cmp_trip_high_mv"
echo "cmp_trip_low_mv = $&cmp_trip_low_mv"
.endc
.end
