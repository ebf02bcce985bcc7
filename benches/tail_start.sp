Oscillator tail start-up and bypass release

.param quiet=0
.param link={quiet > 0.5 ? 1e9 : 1e-3}
.param dummy={quiet > 0.5 ? 160 : 1e9}
.param parked={quiet > 0.5 ? 1e-3 : 1e9}

* supplies, wake and release
vdd vdd 0 {vdd}
ven en 0 dc {vdd} pulse(0 {vdd} 20n 100p 100p 100u 200u)
vbyp byp 0 dc 0 pulse(0 {vdd} 24n 100p 100p 676n 200u)

* oscillator at code 9 near 4 GHz
xcoil tp tn ct coil
xcore tp tn vcore vtrk b0 b1 b2 b3 en byp vdd 0 vco_core

* tracking input at mid-code, behind the tracking DAC's filter
vtrk vtrkset 0 {vdd*64.5/128}
rtrk vtrkset vtrk 20meg
ctrk vtrk 0 2p
vctlprobe vctrl vcore 0
xsource ctsource ibp en byp vdd 0 vco_source
vprobe ctsource ctlink 0
vctl vset 0 0.93
rctl vset vctrl 8k
cctl vctrl 0 0.4p
vb0 b0 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

* The quiet run parks the source on a resistor near the centre-tap voltage and turns the
* dividers and buffer off, so the release can be followed for microseconds in long steps.
rlink ctlink ct {link}
rdummy ctlink 0 {dummy}
rloaden en enload {link}
rloadoff enload 0 {parked}

* divider and buffer inputs with 150 um of met4 a side
rwdp tp wdp 1.5
rwdn tn wdn 1.5
cwdp wdp 0 12f
cwdn wdn 0 12f
rwbp tp wbp 1.5
rwbn tn wbn 1.5
cwbp wbp 0 12f
cwbn wbn 0 12f
xdiv4 wdp wdn d4p d4n ibdiv4 enload vdd 0 cml_div2_4g
xdiv2 d4p d4n d2p d2n ibdiv2 enload vdd 0 cml_div2_2g
cd2p d2p 0 10f
cd2n d2n 0 10f
xbuf wbp wbn outp outn ibout enload vdd 0 outbuf
xspine outp outn 0 spine_load

* bias, enabled with the oscillator as on a wake
xbias en ibp ibdiv4 ibdiv2 ibc2c ibout ibcp ibdac vdd 0 bias
rc2c ibc2c 0 20k
rcp ibcp 0 20k
rdac ibdac 0 20k

* Kick the tank once, since the simulator has no noise to start it from.
ikick 0 tp pulse(0 1m 40n 20p 20p 60p 1)

* tail current and envelope through two 1 ns poles, to take out the 8 GHz ripple
htail itail 0 vprobe 1
rt1 itail t1 1k
ct1 t1 0 0.5p
rt2 t1 t2 1k
ct2 t2 0 0.5p
benv rect 0 v=abs(v(tp)-v(tn))
re1 rect e1 1k
ce1 e1 0 1p
re2 e1 e2 1k
ce2 e2 0 1p

.options method=trap
.control
set num_threads=1

* wake with the bypass closed, released at 700 ns
echo "tail_start: wake and release with the oscillator running"
tran 2p 900n 0 5p
meas tran i_final avg v(t2) from=650n to=700n
meas tran e_final avg v(e2) from=650n to=700n
let i_low = 0.99*i_final
let e_low = 0.99*e_final
meas tran i_cross when v(t2)=$&i_low cross=last
meas tran e_cross when v(e2)=$&e_low cross=last
meas tran i_max max v(t2) from=320n to=700n
meas tran i_min min v(t2) from=320n to=700n
meas tran e_max max v(e2) from=320n to=700n
meas tran e_min min v(e2) from=320n to=700n
meas tran i_open avg v(t2) from=850n to=900n
let tail_ma = i_final*1e3
let amplitude_v = e_final*pi/2
let tail_settle_ns = (i_cross - 20n)*1e9
let amplitude_settle_ns = (e_cross - 20n)*1e9
let tail_deviation_pct = 100*max(i_max/i_final - 1, 1 - i_min/i_final)
let amplitude_deviation_pct = 100*max(e_max/e_final - 1, 1 - e_min/e_final)
let release_step_pct = 100*(i_open/i_final - 1)
echo "tail_ma = $&tail_ma"
echo "amplitude_v = $&amplitude_v"
echo "tail_settle_ns = $&tail_settle_ns"
echo "amplitude_settle_ns = $&amplitude_settle_ns"
echo "tail_deviation_pct = $&tail_deviation_pct"
echo "amplitude_deviation_pct = $&amplitude_deviation_pct"
echo "release_step_pct = $&release_step_pct"

* same release with the source parked, followed for 10 us
echo "tail_start: release with the source parked, 10 us"
alterparam quiet=1
reset
tran 1n 10.7u 0 1n
meas tran q_closed avg i(vprobe) from=600n to=700n
meas tran q_max max i(vprobe) from=700n to=10.7u
meas tran q_min min i(vprobe) from=700n to=10.7u
let release_peak_pct = 100*max(q_max/q_closed - 1, 1 - q_min/q_closed)
echo "release_peak_pct = $&release_peak_pct"

* settled shift from leakage through the filter, bypass open against closed
echo "tail_start: operating points with the bypass open and closed"
op
let q_open = i(vprobe)
set open_value = "$&q_open"
let vdd_now = v(vdd)
alter @vbyp[dc] = $&vdd_now
op
let q_bypass = i(vprobe)
let release_leak_pct = 100*($open_value/q_bypass - 1)
echo "release_leak_pct = $&release_leak_pct"

.endc
.end
