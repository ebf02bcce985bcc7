Output buffer into the spine load
.option method=trap
.param fin=4e9 amp=0.5
.csparam fin={fin}

* Supplies and bias
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
ibo vdd ibno 20u
ven en 0 {vdd}

* Tank-level drive behind 100 ohm
vsp sp 0 sin(0.6 {amp} {fin}) ac 1
vsn sn 0 sin(0.6 {-amp} {fin}) ac -1
rsp sp ap 100
rsn sn an 100
vap ap inp 0
van an inn 0

xdut inp inn outp outn ibno en vddo 0 outbuf
xspine outp outn 0 spine_load

.control
set num_threads=1
ac lin 1 4e9 4e9
let out_cin_ff = 1e15*imag(i(vap)/v(inp))/(2*pi*4e9)
print out_cin_ff
tran 1p 12n 0 5p
let far = v(xspine.farp)-v(xspine.farn)
meas tran supply avg i(vddo) from=4n to=12n
meas tran vmax max far from=6n to=12n
meas tran vmin min far from=6n to=12n
meas tran r1 when far=0 rise=20
meas tran r2 when far=0 rise=21
meas tran fa when far=0 fall=20
meas tran fb when far=0 fall=21

* Take the falling crossing inside the period
let f1 = fa
if fa < r1
  let f1 = fb
end
let out_swing = vmax-vmin
let out_duty = (f1-r1)/(r2-r1)
let out_freq = 1/(r2-r1)
let out_current = -supply
print out_swing out_duty out_freq out_current
.endc
.end
