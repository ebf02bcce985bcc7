Divide-by-8 from a pulse clock
.option method=trap
.param fclk=1.15e9 tclk={1/fclk} vhalf={vdd/2}
.csparam tclk={tclk}
.csparam vhalf={vhalf}

* Supplies
vdd vdd 0 {vdd}
vdd8 vdd8 0 {vdd}

* Clock and reset with real edges behind 200 ohm
vck ck 0 pulse(0 {vdd} {0.5*tclk} 40p 40p {0.5*tclk-40p} {tclk})
rck ck clk 200
vrs rs 0 pulse(0 {vdd} {6.3*tclk} 40p 40p 1 2)
rrs rs rstn 200

xdut clk rstn out vdd8 0 div8

* PFD input and wire
cload out 0 15f

.control
set num_threads=1
let tstop = 40*tclk
tran 1p $&tstop 0 5p
meas tran trst when v(rstn)=$&vhalf rise=1
meas tran tedge when v(clk)=$&vhalf rise=1 from=trst
meas tran tup1 when v(out)=$&vhalf rise=1 from=trst
meas tran tup2 when v(out)=$&vhalf rise=2 from=trst
meas tran tup3 when v(out)=$&vhalf rise=3 from=trst
meas tran tdn when v(out)=$&vhalf fall=1 from=tup2
meas tran i8 avg i(vdd8) from=tup2 to=tup3
let div8_ratio = (tup3-tup2)/tclk
let div8_duty = (tdn-tup2)/(tup3-tup2)
let div8_first_edge = 1 + floor((tup1-tedge)/tclk)
let div8_delay = tup1-tedge
let div8_current = -i8
print div8_ratio div8_duty div8_first_edge div8_delay div8_current
.endc
.end
