# One Liberty corner a session, so that no clock latency mixes two corners.
read_db $::env(LOGIC_ODB)
read_liberty $::env(LOGIC_LIBERTY)
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LOGIC_SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
check_antennas
