# Sign-off timing of the routed midrune_ctrl at one corner, with a 5% derate.
# Environment: ODB (final database), LIB (that corner's Liberty), SDC, RCX_RULES, SPEF (to write),
# CORNER (its name, for the printed lines).
read_db $::env(ODB)
read_liberty $::env(LIB)

# Extraction alone leaves nets unannotated, so write the parasitics and read them back
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set corner $::env(CORNER)
puts "sta $corner setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "sta $corner hold_slack_ns [format %.4f [sta::worst_slack -min]]"

# Design rule checks: slew and capacitance from this corner's Liberty, fanout from the SDC.
# Each violator's line ends in (VIOLATED); flow.py counts them between the markers.
foreach check {max_slew max_capacitance max_fanout} {
  puts "sta $corner begin $check"
  report_check_types -$check -violators
  puts "sta $corner end $check"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "sta $corner done"
exit
