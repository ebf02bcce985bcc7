* Behavioural stand-ins for the oscillator and the dividers

* Oscillator and full divider in one: DIV from the integrated excess phase.
* Only the excess phase over fnom/32 is integrated, so the node stays small and keeps its precision.
* Feed the integrator only after time zero, because at the operating point its current
* would set the phase to that current times the leak resistance.
* While RSTN is low DIV is held high and the excess phase is frozen, so DIV restarts on the
* fnom/32 grid at release whatever VCTRL did before, as div8 restarts from its reset state.
.subckt oscdiv_behav VCTRL RSTN DIV VDD VSS f0=4e9 kv=110e6 v0=0.85 kv2=0 fnom=4e9 ratio=32 phase0=0 rout=200
bfreq VSS phx i = time > 1e-15 ? (v(RSTN) > 0.5*v(VDD) ? 6.283185307*(({f0}+{kv}*(v(VCTRL)-{v0})+{kv2}*(v(VCTRL)-{v0})^2)-{fnom})/{ratio} : 0) : 0
cphx phx VSS 1
rleak phx VSS 1e12
* hold DIV high through the release
* The gate opens 1 to 2 ns after the release, so a release on a REF edge, where the grid is about
* to rise, leaves DIV high until the grid falls half a period later, as in div8.
bheld heldi VSS v = v(RSTN)
rheld heldi held 2k
cheld held VSS 1p
bgate gate VSS v = min(max(4*v(held)/v(VDD)-1.5, 0), 1)
bdiv divi VSS v = v(VDD)-0.5*v(VDD)*(1-tanh(8*sin(6.283185307*{fnom}/{ratio}*time+v(phx)+{phase0})))*v(gate)
rout divi DIV {rout}
.ends oscdiv_behav

* Oscillator alone: differential sine on the tank nodes from the same phase integrator
.subckt osc_behav TP TN VCTRL VDD VSS f0=4e9 kv=110e6 v0=0.85 kv2=0 fnom=4e9 amp=0.5 vcm=0.6 rout=100
bfreq VSS phx i = time > 1e-15 ? 6.283185307*(({f0}+{kv}*(v(VCTRL)-{v0})+{kv2}*(v(VCTRL)-{v0})^2)-{fnom}) : 0
cphx phx VSS 1
rleak phx VSS 1e12
bp tpi VSS v = {vcm}+{amp}*sin(6.283185307*{fnom}*time+v(phx))
bn tni VSS v = {vcm}-{amp}*sin(6.283185307*{fnom}*time+v(phx))
rp tpi TP {rout}
rn tni TN {rout}
.ends osc_behav

* Divider by RATIO from a differential input, with a rail-to-rail output behind ROUT
.subckt div_behav INP INN OUT VDD VSS ratio=32 rout=200
bdiff diff VSS v = v(INP)-v(INN)
aadc [diff] [clk] adc_div
adiv clk q fdiv
adac [q] [outi] dac_div
rout outi OUT {rout}
.model adc_div adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1e-12 fall_delay=1e-12)
.model fdiv d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac_div dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends div_behav

* Tracking DAC at a static code: the string's tap as a ratiometric source, VDD*code/128 as
* trk_dac's uniform 128-unit string gives it, behind the filter resistor (56 strips of 0.34 Mohm
* at the nominal corner, or about 2 kohm with BYPASS high) onto the filter's own MIM, drawn as in
* trk_dac. It leaves out the tree's switches and the booster, so it serves runs in which the
* code and BYPASS do not move, the loop bench's free runs; its check run and the standby bench keep trk_dac.
.subckt trk_behav T0 T1 T2 T3 T4 T5 T6 BYPASS VTRK VDD VSS rf=19.3meg rb=2k
btap tap VSS v = v(VDD,VSS)/128*((v(T0,VSS)>0.5*v(VDD,VSS)?1:0)+(v(T1,VSS)>0.5*v(VDD,VSS)?2:0)
+ +(v(T2,VSS)>0.5*v(VDD,VSS)?4:0)+(v(T3,VSS)>0.5*v(VDD,VSS)?8:0)+(v(T4,VSS)>0.5*v(VDD,VSS)?16:0)
+ +(v(T5,VSS)>0.5*v(VDD,VSS)?32:0)+(v(T6,VSS)>0.5*v(VDD,VSS)?64:0))
bf tap VTRK i = v(tap,VTRK)/(v(BYPASS,VSS)>0.5*v(VDD,VSS)?{rb}:{rf})
xcf VTRK VSS sky130_fd_pr__cap_mim_m3_1 w=28.9 l=28.9
.ends trk_behav
