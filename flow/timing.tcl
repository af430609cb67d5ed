# DESIGN
# One corner is loaded in each session, so that no clock latency mixes corners.
read_liberty $::env(CORNER_LIB)
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_PATH)
read_spef $::env(SPEF_FILE)
set_propagated_clock [all_clocks]

# CHECKS
puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
puts "antenna violations [ant::antenna_violation_count]"
