Divider chain and output buffer with EN low
.option method=trap

* Supplies, bias legs off as in standby
vdd vdd 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd2 vdd2 0 {vdd}
vddc vddc 0 {vdd}
vdd8 vdd8 0 {vdd}
vddo vddo 0 {vdd}
ven en 0 0
vrs rstn 0 0

* Tank still swinging at 0.4 V peak behind 100 ohm
vsp sp 0 sin(0.6 0.4 4e9)
vsn sn 0 sin(0.6 -0.4 4e9)
rsp sp inp 100
rsn sn inn 100

xd4 inp inn q4p q4n ibn4 en vdd4 0 cml_div2_4g
xd2 q4p q4n q2p q2n ibn2 en vdd2 0 cml_div2_2g
xc q2p q2n ck ibnc en vddc 0 cml2cmos
xd8 ck rstn div vdd8 0 div8
xo inp inn outp outn ibno en vddo 0 outbuf
xs outp outn 0 spine_load
cload div 0 15f

.control
set num_threads=1
tran 1p 10n 0 5p
meas tran s4 avg i(vdd4) from=5n to=10n
meas tran s2 avg i(vdd2) from=5n to=10n
meas tran sc avg i(vddc) from=5n to=10n
meas tran s8 avg i(vdd8) from=5n to=10n
meas tran so avg i(vddo) from=5n to=10n
let standby_div4g_ua = -1e6*s4
let standby_div2g_ua = -1e6*s2
let standby_c2c_ua = -1e6*sc
let standby_div8_ua = -1e6*s8
let standby_outbuf_ua = -1e6*so
print standby_div4g_ua standby_div2g_ua standby_c2c_ua standby_div8_ua standby_outbuf_ua
.endc
.end
