# Clocks of midrune_ctrl
# REF is the 125 MHz reference.
create_clock -name REF -period 8.0 [get_ports REF]
# DIV is the oscillator divided by 32. The bank search tries every band, and the top band reaches
# about 4.4 GHz, so DIV is timed at 7.0 ns. Its counters use both edges.
create_clock -name DIV -period 7.0 [get_ports DIV]
# DIV reaches REF only as Gray counts through a two-flop synchroniser
set_clock_groups -asynchronous -group {REF} -group {DIV}
set_clock_uncertainty 0.10 [all_clocks]

# The register port comes from logic on REF; STANDBY, CMP and RST_N are synchronised on REF
set inputs [list REG_ADDR* REG_WDATA* REG_WE REG_RE STANDBY CMP RST_N]
set_input_delay 2.0 -clock REF [get_ports $inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports $inputs]

# Every output goes to a register on REF or to an analog control
set_output_delay 2.0 -clock REF [all_outputs]
# PFD_RSTN, CP_HIZ and DAC_DRIVE are released on the falling REF edge, half a cycle before the detector
# can act on the next rising one; they need to arrive 1 ns before it
set_output_delay 1.0 -clock REF [get_ports {PFD_RSTN CP_HIZ DAC_DRIVE}]
set_load 0.02 [all_outputs]

# The Liberty gives no fanout limit, so the design sets one
set_max_fanout 16 [current_design]
