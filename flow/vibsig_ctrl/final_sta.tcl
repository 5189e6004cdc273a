read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)
set_propagated_clock [all_clocks]

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 4
