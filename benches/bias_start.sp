Bias start-up and output currents into diode loads

.option method=trap

* Supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* Enable with a real edge, high from 50 ns to 1.05 us
ven en_src 0 pulse(0 {vdd} 50n 40p 40p 1u 4u)
ren en_src EN 200

* Bias under test
xdut EN IBP_VCO IBN_DIV4 IBN_DIV2 IBN_C2C IBN_OUT IBN_CP IBN_DAC VDD VSS bias

* Receiving nfet diodes through ammeters, with wire estimates
vdiv4 IBN_DIV4 ld1 0
vdiv2 IBN_DIV2 ld2 0
vc2c IBN_C2C ld3 0
vout IBN_OUT ld4 0
vcp IBN_CP ld5 0
vdac IBN_DAC ld6 0
xl1 ld1 ld1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl2 ld2 ld2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl3 ld3 ld3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl4 ld4 ld4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl5 ld5 ld5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl6 ld6 ld6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw1 IBN_DIV4 0 100f
cw2 IBN_DIV2 0 100f
cw3 IBN_C2C 0 100f
cw4 IBN_OUT 0 100f
cw5 IBN_CP 0 100f
cw6 IBN_DAC 0 100f

* Oscillator source pfet diode on its own supply
vdds VDDS 0 {vdd}
vvco ldv IBP_VCO 0
xlv ldv ldv VDDS VDDS sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwv IBP_VCO 0 100f

* Copies with pins held at the ends of their ranges
vddc VDDC 0 {vdd}
xdc1 EN pvl pnl pnh pmid1 pmid2 pmid3 pmid4 VDDC VSS bias
xdc2 EN pvh pmid5 pmid6 pmid7 pmid8 pmid9 pmid10 VDDC VSS bias
vpnl pnl 0 0.4
vpnh pnh 0 1.0
vpvl pvl 0 0.4
vpvh pvh 0 1.4
vpmid pmid 0 0.7
rm1 pmid1 pmid 1
rm2 pmid2 pmid 1
rm3 pmid3 pmid 1
rm4 pmid4 pmid 1
rm5 pmid5 pmid 1
rm6 pmid6 pmid 1
rm7 pmid7 pmid 1
rm8 pmid8 pmid 1
rm9 pmid9 pmid 1
rm10 pmid10 pmid 1

.control
set num_threads=1
tran 0.1n 2u 0 0.1n

* Measure standby before and after
meas tran idd_pre avg i(vdd) from=10n to=45n
meas tran idd_post avg i(vdd) from=1.8u to=1.95u
meas tran idd_on avg i(vdd) from=0.9u to=1u

* Measure final currents at 1 us
meas tran f1 find i(vdiv4) at=1u
meas tran f2 find i(vdiv2) at=1u
meas tran f3 find i(vc2c) at=1u
meas tran f4 find i(vout) at=1u
meas tran f5 find i(vcp) at=1u
meas tran f6 find i(vdac) at=1u
meas tran f7 find i(vvco) at=1u

* Measure the same 150 ns after enable
meas tran e1 find i(vdiv4) at=200n
meas tran e2 find i(vdiv2) at=200n
meas tran e3 find i(vc2c) at=200n
meas tran e4 find i(vout) at=200n
meas tran e5 find i(vcp) at=200n
meas tran e6 find i(vdac) at=200n
meas tran e7 find i(vvco) at=200n

* Measure the held copies
meas tran inl find i(vpnl) at=1u
meas tran inh find i(vpnh) at=1u
meas tran ivl find i(vpvl) at=1u
meas tran ivh find i(vpvh) at=1u

* Measure time to 98% of the slowest output
let thr1 = 0.98*f1
let thr7 = 0.98*f7
meas tran t1 when i(vdiv4)=$&thr1 rise=1
meas tran t7 when i(vvco)=$&thr7 rise=1

* Measure the oscillator reference's last exit from a 2% band
let band_vco = abs(i(vvco)/f7 - 1)
meas tran t7_band when band_vco=0.02 cross=last from=50n to=1u

* Measure pin voltages
meas tran v_div4 find v(IBN_DIV4) at=1u
meas tran v_vco find v(IBP_VCO) at=1u

* Report in uA, ns and percent
let fin = vector(7)
let early = vector(7)
let fin[0] = f1
let fin[1] = f2
let fin[2] = f3
let fin[3] = f4
let fin[4] = f5
let fin[5] = f6
let fin[6] = f7
let early[0] = e1
let early[1] = e2
let early[2] = e3
let early[3] = e4
let early[4] = e5
let early[5] = e6
let early[6] = e7
let err = abs(early/fin - 1)*100
let settle_error_pct = vecmax(err)
let iout_max_ua = vecmax(fin)*1e6
let iout_min_ua = vecmin(fin)*1e6
let iout_spread_pct = (vecmax(fin) - vecmin(fin))/mean(fin)*100
let i_div4_ua = f1*1e6
let i_vco_ua = f7*1e6
let idd_on_ua = -idd_on*1e6
let idd_off_ua = max(abs(idd_pre), abs(idd_post))*1e6
let ibn_compliance_pct = max(abs(inl/f1 - 1), abs(inh/f1 - 1))*100
let ibp_compliance_pct = max(abs(-ivl/f7 - 1), abs(-ivh/f7 - 1))*100
let v_ibn_pin = v_div4
let settle_ns = (max(t1, t7) - 50.02e-9)*1e9
let v_ibp_pin = v_vco
let settle_vco_ns = (t7_band - 50.02e-9)*1e9
echo "i_div4_ua = $&i_div4_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "iout_max_ua = $&iout_max_ua"
echo "iout_min_ua = $&iout_min_ua"
echo "iout_spread_pct = $&iout_spread_pct"
echo "settle_error_pct = $&settle_error_pct"
echo "settle_ns = $&settle_ns"
echo "settle_vco_ns = $&settle_vco_ns"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "ibn_compliance_pct = $&ibn_compliance_pct"
echo "ibp_compliance_pct = $&ibp_compliance_pct"
echo "v_ibn_pin = $&v_ibn_pin"
echo "v_ibp_pin = $&v_ibp_pin"
.endc
.end
