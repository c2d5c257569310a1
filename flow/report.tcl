set results $::env(SKITRA_RESULTS)

read_liberty $::env(SKITRA_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SKITRA_SDC)
read_spef $results/6_final.spef

# the specification's 5 % derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {$::env(SKITRA_ANTENNAS)} {
    check_antennas -verbose
}
