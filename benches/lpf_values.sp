Loop filter element values

* Measure each element from its port currents at half the supply, near the middle of the lock range.
* Each copy drives one port with AC and holds the other two, so every figure comes from one branch.

* Rz: current out of VCZ with 0.1 V across Rz
xr VCP1 VCZ1 VCTRL1 0 lpf
vp1 VCP1 0 {vdd/2}
vz1 VCZ1 0 {vdd/2-0.1}
vt1 VCTRL1 0 {vdd/2}

* R3: current out of VCTRL with 0.1 V across R3
xt VCP2 VCZ2 VCTRL2 0 lpf
vp2 VCP2 0 {vdd/2}
vz2 VCZ2 0 {vdd/2}
vt2 VCTRL2 0 {vdd/2-0.1}

* Cz, Cp and C3: AC current of the driven port, the other two at AC ground
xz VCP3 VCZ3 VCTRL3 0 lpf
vp3 VCP3 0 {vdd/2}
vz3 VCZ3 0 dc {vdd/2} ac 1
vt3 VCTRL3 0 {vdd/2}

xp VCP4 VCZ4 VCTRL4 0 lpf
vp4 VCP4 0 dc {vdd/2} ac 1
vz4 VCZ4 0 {vdd/2}
vt4 VCTRL4 0 {vdd/2}

xc VCP5 VCZ5 VCTRL5 0 lpf
vp5 VCP5 0 {vdd/2}
vz5 VCZ5 0 {vdd/2}
vt5 VCTRL5 0 dc {vdd/2} ac 1

.control
set num_threads=1
op
let rz_kohm = 0.1 / i(vz1) / 1000
let r3_kohm = 0.1 / i(vt2) / 1000
print rz_kohm
print r3_kohm

* Take each capacitance from the imaginary part, since the resistors end at AC ground.
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let yz = -i(vz3)
let yp = -i(vp4)
let yc = -i(vt5)
let cz_pf = imag(yz) / w * 1e12
let cp_pf = imag(yp) / w * 1e12
let c3_pf = imag(yc) / w * 1e12
let rz_cz_ns = op1.rz_kohm * cz_pf
print cz_pf
print cp_pf
print c3_pf
print rz_cz_ns
.endc
.end
