Pump codes, standby and high impedance

* Every copy runs at its DC operating point with OUT held at 0.85 V through a 0 V ammeter.
* The eight code copies have UP on and report the current they source.

vout OUTC 0 0.85

* one pump a code
vdd0 VDD0 0 {vdd}
ib0 VDD0 IBN0 20u
xc0 VDD0 0 0 VDD0 OUT0 0 0 0 VDD0 0 IBN0 VDD0 0 cp
vm0 OUTC OUT0 0
vdd1 VDD1 0 {vdd}
ib1 VDD1 IBN1 20u
xc1 VDD1 0 0 VDD1 OUT1 VDD1 0 0 VDD1 0 IBN1 VDD1 0 cp
vm1 OUTC OUT1 0
vdd2 VDD2 0 {vdd}
ib2 VDD2 IBN2 20u
xc2 VDD2 0 0 VDD2 OUT2 0 VDD2 0 VDD2 0 IBN2 VDD2 0 cp
vm2 OUTC OUT2 0
vdd3 VDD3 0 {vdd}
ib3 VDD3 IBN3 20u
xc3 VDD3 0 0 VDD3 OUT3 VDD3 VDD3 0 VDD3 0 IBN3 VDD3 0 cp
vm3 OUTC OUT3 0
vdd4 VDD4 0 {vdd}
ib4 VDD4 IBN4 20u
xc4 VDD4 0 0 VDD4 OUT4 0 0 VDD4 VDD4 0 IBN4 VDD4 0 cp
vm4 OUTC OUT4 0
vdd5 VDD5 0 {vdd}
ib5 VDD5 IBN5 20u
xc5 VDD5 0 0 VDD5 OUT5 VDD5 0 VDD5 VDD5 0 IBN5 VDD5 0 cp
vm5 OUTC OUT5 0
vdd6 VDD6 0 {vdd}
ib6 VDD6 IBN6 20u
xc6 VDD6 0 0 VDD6 OUT6 0 VDD6 VDD6 VDD6 0 IBN6 VDD6 0 cp
vm6 OUTC OUT6 0
vdd7 VDD7 0 {vdd}
ib7 VDD7 IBN7 20u
xc7 VDD7 0 0 VDD7 OUT7 VDD7 VDD7 VDD7 VDD7 0 IBN7 VDD7 0 cp
vm7 OUTC OUT7 0

* EN low with UP on
vddoff VDDOFF 0 {vdd}
vddoffb VDDOFFB 0 {vdd}
iboff VDDOFFB IBNOFF 20u
xoff VDDOFF 0 0 VDDOFF OUTOFF 0 0 VDDOFF 0 0 IBNOFF VDDOFF 0 cp
vmoff OUTC OUTOFF 0

* HIZ high with UP on, then with DN on
vddhu VDDHU 0 {vdd}
ibhu VDDHU IBNHU 20u
xhu VDDHU 0 0 VDDHU OUTHU 0 0 VDDHU VDDHU VDDHU IBNHU VDDHU 0 cp
vmhu OUTC OUTHU 0
vddhd VDDHD 0 {vdd}
ibhd VDDHD IBNHD 20u
xhd 0 VDDHD VDDHD 0 OUTHD 0 0 VDDHD VDDHD VDDHD IBNHD VDDHD 0 cp
vmhd OUTC OUTHD 0

.control
set num_threads=1
op
let codes = vector(8)
let codes[0] = -1e6 * i(vm0)
let codes[1] = -1e6 * i(vm1)
let codes[2] = -1e6 * i(vm2)
let codes[3] = -1e6 * i(vm3)
let codes[4] = -1e6 * i(vm4)
let codes[5] = -1e6 * i(vm5)
let codes[6] = -1e6 * i(vm6)
let codes[7] = -1e6 * i(vm7)
let steps = codes[1,7] - codes[0,6]
let icp_code0_ua = codes[0]
let icp_code4_ua = codes[4]
let icp_code7_ua = codes[7]
let icp_step_min_ua = vecmin(steps)
let icp_step_max_ua = vecmax(steps)
let off_supply_ua = -1e6 * i(vddoff)
let off_out_ua = 1e6 * abs(i(vmoff))
let hiz_out_ua = 1e6 * max(abs(i(vmhu)), abs(i(vmhd)))
let on_supply_ua = -1e6 * i(vdd4)
print icp_code0_ua
print icp_code4_ua
print icp_code7_ua
print icp_step_min_ua
print icp_step_max_ua
print on_supply_ua
print off_supply_ua
print off_out_ua
print hiz_out_ua
.endc
.end
