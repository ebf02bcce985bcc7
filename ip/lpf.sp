* Loop filter
.subckt lpf VCP VCZ VCTRL VSS

* zero resistor
xrz VCP VCZ VSS sky130_fd_pr__res_high_po w=1.41 l=39.17 $ 9.3 kohm, 1.41 um wide for matching to the pump's reference resistor

* integrating capacitor, 28 plates of 1.787 pF
xcz1 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ 28 plates make Cz = 50 pF
xcz2 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz3 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz4 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz5 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz6 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz7 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz8 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz9 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz10 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz11 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz12 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz13 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz14 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz15 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz16 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz17 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz18 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz19 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz20 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz21 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz22 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz23 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz24 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz25 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz26 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz27 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1
xcz28 VCZ VSS sky130_fd_pr__cap_mim_m3_1 w=29.73 l=29.73 $ as xcz1

* ripple capacitor
xcp VCP VSS sky130_fd_pr__cap_mim_m3_1 w=26.27 l=26.27 $ Cp = 1.4 pF

* third pole
xr3 VCP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=33.53 $ R3 = 8 kohm, same width as Rz
xc3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95 $ C3 = 0.4 pF drawn, about 0.1 pF more comes from the loads on VCTRL

.ends lpf
