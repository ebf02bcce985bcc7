DAC precharge of the loop filter from far starting voltages

.option method=trap

vdd VDD 0 {vdd}
vss VSS 0 0

* Controls behind 200 ohm, DRIVE high from 20 ns to 420 ns
vhi hi_src 0 {vdd}
rhi hi_src HI 200
rlo LO 0 200
vdrv drv_src 0 pulse(0 {vdd} 20n 40p 40p 400n 2u)
rdrv drv_src DRIVE 200

* Case 0: code 15 from 0 V
xb0 HI nv0 n10 n20 n30 n40 n50 IB0 VDD VSS bias
xd0 HI HI HI HI HI DRIVE VCZ0 VCTRL0 CMP0 IB0 VDD VSS dac
xf0 VCP0 VCZ0 VCTRL0 VSS lpf
cl0 VCTRL0 0 50f
ccmp0 CMP0 0 20f

* Case 1: code 0 from VDD
xb1 HI nv1 n11 n21 n31 n41 n51 IB1 VDD VSS bias
xd1 LO LO LO LO HI DRIVE VCZ1 VCTRL1 CMP1 IB1 VDD VSS dac
xf1 VCP1 VCZ1 VCTRL1 VSS lpf
cl1 VCTRL1 0 50f
ccmp1 CMP1 0 20f

* Case 2: code 8 from 0 V
xb2 HI nv2 n12 n22 n32 n42 n52 IB2 VDD VSS bias
xd2 LO LO LO HI HI DRIVE VCZ2 VCTRL2 CMP2 IB2 VDD VSS dac
xf2 VCP2 VCZ2 VCTRL2 VSS lpf
cl2 VCTRL2 0 50f
ccmp2 CMP2 0 20f

* Case 3: code 7 from VDD
xb3 HI nv3 n13 n23 n33 n43 n53 IB3 VDD VSS bias
xd3 HI HI HI LO HI DRIVE VCZ3 VCTRL3 CMP3 IB3 VDD VSS dac
xf3 VCP3 VCZ3 VCTRL3 VSS lpf
cl3 VCTRL3 0 50f
ccmp3 CMP3 0 20f

* Case 4: code 10 from 0 V
xb4 HI nv4 n14 n24 n34 n44 n54 IB4 VDD VSS bias
xd4 LO HI LO HI HI DRIVE VCZ4 VCTRL4 CMP4 IB4 VDD VSS dac
xf4 VCP4 VCZ4 VCTRL4 VSS lpf
cl4 VCTRL4 0 50f
ccmp4 CMP4 0 20f

* Case 5: code 11 from VDD
xb5 HI nv5 n15 n25 n35 n45 n55 IB5 VDD VSS bias
xd5 HI HI LO HI HI DRIVE VCZ5 VCTRL5 CMP5 IB5 VDD VSS dac
xf5 VCP5 VCZ5 VCTRL5 VSS lpf
cl5 VCTRL5 0 50f
ccmp5 CMP5 0 20f

* Start each filter at a rail
.ic v(VCZ0)=0 v(VCP0)=0 v(VCTRL0)=0 v(VCZ1)={vdd} v(VCP1)={vdd} v(VCTRL1)={vdd} v(VCZ2)=0 v(VCP2)=0 v(VCTRL2)=0 v(VCZ3)={vdd} v(VCP3)={vdd} v(VCTRL3)={vdd} v(VCZ4)=0 v(VCP4)=0 v(VCTRL4)=0 v(VCZ5)={vdd} v(VCP5)={vdd} v(VCTRL5)={vdd}

.control
set num_threads=1
tran 0.2n 600n 0 0.2n uic

* Read each filter against its own tracking tap
meas tran tap0 find v(xd0.ref) at=410n
meas tran z0 find v(VCZ0) at=320n
meas tran c0 find v(VCTRL0) at=320n
meas tran s0 find v(VCTRL0) at=418n
meas tran h0 find v(VCTRL0) at=600n
meas tran tap1 find v(xd1.ref) at=410n
meas tran z1 find v(VCZ1) at=320n
meas tran c1 find v(VCTRL1) at=320n
meas tran s1 find v(VCTRL1) at=418n
meas tran h1 find v(VCTRL1) at=600n
meas tran tap2 find v(xd2.ref) at=410n
meas tran z2 find v(VCZ2) at=320n
meas tran c2 find v(VCTRL2) at=320n
meas tran s2 find v(VCTRL2) at=418n
meas tran h2 find v(VCTRL2) at=600n
meas tran tap3 find v(xd3.ref) at=410n
meas tran z3 find v(VCZ3) at=320n
meas tran c3 find v(VCTRL3) at=320n
meas tran s3 find v(VCTRL3) at=418n
meas tran h3 find v(VCTRL3) at=600n
meas tran tap4 find v(xd4.ref) at=410n
meas tran z4 find v(VCZ4) at=320n
meas tran c4 find v(VCTRL4) at=320n
meas tran s4 find v(VCTRL4) at=418n
meas tran h4 find v(VCTRL4) at=600n
meas tran tap5 find v(xd5.ref) at=410n
meas tran z5 find v(VCZ5) at=320n
meas tran c5 find v(VCTRL5) at=320n
meas tran s5 find v(VCTRL5) at=418n
meas tran h5 find v(VCTRL5) at=600n

* Time to within one LSB on both filter nodes
let lim0 = tap0 - 0.06
meas tran tz0 when v(VCZ0)=$&lim0 rise=1
meas tran tc0 when v(VCTRL0)=$&lim0 rise=1
let lim1 = tap1 + 0.06
meas tran tz1 when v(VCZ1)=$&lim1 fall=1
meas tran tc1 when v(VCTRL1)=$&lim1 fall=1
let lim2 = tap2 - 0.06
meas tran tz2 when v(VCZ2)=$&lim2 rise=1
meas tran tc2 when v(VCTRL2)=$&lim2 rise=1
let lim3 = tap3 + 0.06
meas tran tz3 when v(VCZ3)=$&lim3 fall=1
meas tran tc3 when v(VCTRL3)=$&lim3 fall=1
let lim4 = tap4 - 0.06
meas tran tz4 when v(VCZ4)=$&lim4 rise=1
meas tran tc4 when v(VCTRL4)=$&lim4 rise=1
let lim5 = tap5 + 0.06
meas tran tz5 when v(VCZ5)=$&lim5 fall=1
meas tran tc5 when v(VCTRL5)=$&lim5 fall=1
let times = vector(12)
let times[0] = tz0
let times[1] = tc0
let times[2] = tz1
let times[3] = tc1
let times[4] = tz2
let times[5] = tc2
let times[6] = tz3
let times[7] = tc3
let times[8] = tz4
let times[9] = tc4
let times[10] = tz5
let times[11] = tc5
let precharge_time_ns = (vecmax(times) - 20e-9)*1e9

* Leakage into Cz from its drift after release
let drift = vector(6)
meas tran za0 find v(VCZ0) at=500n
meas tran zb0 find v(VCZ0) at=600n
let drift[0] = abs(zb0 - za0)
meas tran za1 find v(VCZ1) at=500n
meas tran zb1 find v(VCZ1) at=600n
let drift[1] = abs(zb1 - za1)
meas tran za2 find v(VCZ2) at=500n
meas tran zb2 find v(VCZ2) at=600n
let drift[2] = abs(zb2 - za2)
meas tran za3 find v(VCZ3) at=500n
meas tran zb3 find v(VCZ3) at=600n
let drift[3] = abs(zb3 - za3)
meas tran za4 find v(VCZ4) at=500n
meas tran zb4 find v(VCZ4) at=600n
let drift[4] = abs(zb4 - za4)
meas tran za5 find v(VCZ5) at=500n
meas tran zb5 find v(VCZ5) at=600n
let drift[5] = abs(zb5 - za5)
let cz_leak_na = vecmax(drift)*50e-12/100e-9*1e9

* Error 300 ns after DRIVE and step at release
let err = vector(6)
let hold = vector(6)
let err[0] = max(abs(z0 - tap0), abs(c0 - tap0))*1000
let hold[0] = abs(h0 - s0)*1000
let err[1] = max(abs(z1 - tap1), abs(c1 - tap1))*1000
let hold[1] = abs(h1 - s1)*1000
let err[2] = max(abs(z2 - tap2), abs(c2 - tap2))*1000
let hold[2] = abs(h2 - s2)*1000
let err[3] = max(abs(z3 - tap3), abs(c3 - tap3))*1000
let hold[3] = abs(h3 - s3)*1000
let err[4] = max(abs(z4 - tap4), abs(c4 - tap4))*1000
let hold[4] = abs(h4 - s4)*1000
let err[5] = max(abs(z5 - tap5), abs(c5 - tap5))*1000
let hold[5] = abs(h5 - s5)*1000
let precharge_error_mv = vecmax(err)
let release_step_mv = vecmax(hold)
echo "precharge_error_mv = $&precharge_error_mv"
echo "precharge_time_ns = $&precharge_time_ns"
echo "cz_leak_na = $&cz_leak_na"
echo "release_step_mv = $&release_step_mv"
.endc
.end
