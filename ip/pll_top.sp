* Midrune PLL top level

.subckt pll_top REF OUTP OUTN BANK0 BANK1 BANK2 BANK3 DAC0 DAC1 DAC2 DAC3 DAC_EN DAC_DRIVE
+ ICP0 ICP1 ICP2 CP_EN CP_HIZ PFD_RSTN VCO_EN DIV_RSTN BIAS_EN TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK_BYPASS
+ CMP DIV VCTRL VDD VSS

* oscillator
xcoil tp tn ct coil
xcore tp tn VCTRL vtrk BANK0 BANK1 BANK2 BANK3 VCO_EN DAC_DRIVE VDD VSS vco_core
xsource ct ibp_vco VCO_EN DAC_DRIVE VDD VSS vco_source
xtrk TRK0 TRK1 TRK2 TRK3 TRK4 TRK5 TRK6 TRK_BYPASS vtrk VDD VSS trk_dac

* divider chain
xdiv4 tp tn d4p d4n ibn_div4 VCO_EN VDD VSS cml_div2_4g
xdiv2 d4p d4n d2p d2n ibn_div2 VCO_EN VDD VSS cml_div2_2g
xc2c d2p d2n clk1g ibn_c2c VCO_EN VDD VSS cml2cmos
xdiv8 clk1g DIV_RSTN div VDD VSS div8

* phase detector, pump, filter
xpfd REF div PFD_RSTN up upb dn dnb VDD VSS pfd
xcp up upb dn dnb vcp ICP0 ICP1 ICP2 CP_EN CP_HIZ ibn_cp VDD VSS cp
xlpf vcp vcz VCTRL VSS lpf
xdac DAC0 DAC1 DAC2 DAC3 DAC_EN DAC_DRIVE vcz VCTRL CMP ibn_dac VDD VSS dac

* bias and output
xbias BIAS_EN ibp_vco ibn_div4 ibn_div2 ibn_c2c ibn_out ibn_cp ibn_dac VDD VSS bias
xout tp tn OUTP OUTN ibn_out VCO_EN VDD VSS outbuf

* estimated wire loads
* Wires are lumped capacitance on the driven node. A few ohms in series would leave
* femtosecond time constants that make trapezoidal integration ring, so none is drawn.
* Each tank side runs 150 um of met4 to the divider and 150 um to the buffer.
cw_tp tp VSS 24f
cw_tn tn VSS 24f
cw_d4p d4p VSS 5f
cw_d4n d4n VSS 5f
cw_d2p d2p VSS 5f
cw_d2n d2n VSS 5f
cw_clk clk1g VSS 5f
cw_div div VSS 15f
cw_vctrl VCTRL VSS 10f
cw_vtrk vtrk VSS 10f
cw_vcp vcp VSS 5f
cw_vcz vcz VSS 10f
cw_ibp ibp_vco VSS 20f
cw_ib4 ibn_div4 VSS 20f
cw_ib2 ibn_div2 VSS 20f
cw_ibc ibn_c2c VSS 20f
cw_ibo ibn_out VSS 20f
cw_ibcp ibn_cp VSS 20f
cw_ibd ibn_dac VSS 20f
cw_up up VSS 3f
cw_upb upb VSS 3f
cw_dn dn VSS 3f
cw_dnb dnb VSS 3f
.ends pll_top
