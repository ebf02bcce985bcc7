Pump currents against the output level

* Hold every OUT from one swept source, with a 0 V source in each branch as an ammeter.
* One pump has UP on and one DN on, on a 1.71 V supply for the mismatch row, and one pair runs on the corner supply.
.param vlow = 1.71

vdd VDD 0 {vdd}
vlo VLO 0 {vlow}
vout OUTC 0 0.85
ib1 VLO IBN1 20u
ib2 VLO IBN2 20u
ib3 VDD IBN3 20u
ib4 VDD IBN4 20u

* up and down on the low supply
xup VLO 0 0 VLO OUT1 0 0 VLO VLO 0 IBN1 VLO 0 cp
xdn 0 VLO VLO 0 OUT2 0 0 VLO VLO 0 IBN2 VLO 0 cp
vm1 OUTC OUT1 0
vm2 OUTC OUT2 0

* up and down on the corner supply
xupn VDD 0 0 VDD OUT3 0 0 VDD VDD 0 IBN3 VDD 0 cp
xdnn 0 VDD VDD 0 OUT4 0 0 VDD VDD 0 IBN4 VDD 0 cp
vm3 OUTC OUT3 0
vm4 OUTC OUT4 0

.control
set num_threads=1
dc vout 0.4 1.3 0.01
let iup = -i(vm1)
let idn = i(vm2)
let mis = 2 * (iup - idn) / (iup + idn)
let iupn = -i(vm3)
let idnn = i(vm4)
let misn = 2 * (iupn - idnn) / (iupn + idnn)
let mismatch_max_pct = 100 * vecmax(abs(mis))
let mismatch_vdd_max_pct = 100 * vecmax(abs(misn))
let mid = 45
let iup_ua = 1e6 * iupn[mid]
let idn_ua = 1e6 * idnn[mid]
let iup_min_ua = 1e6 * vecmin(iup)
let iup_max_ua = 1e6 * vecmax(iup)
let idn_min_ua = 1e6 * vecmin(idn)
let idn_max_ua = 1e6 * vecmax(idn)
print iup_ua
print idn_ua
print iup_min_ua
print iup_max_ua
print idn_min_ua
print idn_max_ua
print mismatch_max_pct
print mismatch_vdd_max_pct
wrdata cp_current.txt iup idn mis
.endc
.end
