First divider stage into the second
.option method=trap
.param fin=4e9 amp=0.5
.csparam fin={fin}

* Supplies and bias
vdd vdd 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd2 vdd2 0 {vdd}
ib4 vdd ibn4 20u
ib2 vdd ibn2 20u
ven en 0 {vdd}

* Tank-level drive behind 100 ohm
vsp sp 0 sin(0.6 {amp} {fin}) ac 1
vsn sn 0 sin(0.6 {-amp} {fin}) ac -1
rsp sp ap 100
rsn sn an 100
vap ap inp 0
van an inn 0

xd4 inp inn q4p q4n ibn4 en vdd4 0 cml_div2_4g
xd2 q4p q4n q2p q2n ibn2 en vdd2 0 cml_div2_2g

.control
set num_threads=1

* Input capacitance at the bias point
ac lin 1 4e9 4e9
let div4g_cin_ff = 1e15*imag(i(vap)/v(inp))/(2*pi*4e9)
print div4g_cin_ff

* Division, current and swing
tran 1p 20n 0 5p
let d4 = v(q4p)-v(q4n)
let d2 = v(q2p)-v(q2n)
meas tran first4 when d4=0 rise=24
meas tran last4 when d4=0 rise=32
meas tran first2 when d2=0 rise=12
meas tran last2 when d2=0 rise=16
meas tran supply4 avg i(vdd4) from=12n to=20n
meas tran supply2 avg i(vdd2) from=12n to=20n
meas tran swing4 pp v(q4p) from=12n to=20n
meas tran swing2 pp v(q2p) from=12n to=20n
let div4g_ratio = (last4-first4)/8*fin
let div2g_ratio = (last2-first2)/4*fin
let div4g_current_ma = -1e3*supply4
let div2g_current_ma = -1e3*supply2
print div4g_ratio div2g_ratio div4g_current_ma div2g_current_ma
.endc
.end
