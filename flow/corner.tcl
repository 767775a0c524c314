set reports $::env(CORNER_REPORTS)

read_db $::env(CORNER_ODB)
read_liberty $::env(CORNER_LIBERTY)
read_sdc $::env(CORNER_SDC)

# PARASITICS
# extract_parasitics leaves the timer unannotated until its SPEF is read back
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $reports/final.spef
read_spef $reports/final.spef
set_propagated_clock [all_clocks]

# TIMING
check_setup -verbose > $reports/check_setup.rpt
report_worst_slack -max -digits 4 > $reports/slack.rpt
report_worst_slack -min -digits 4 >> $reports/slack.rpt
report_checks -path_delay min_max -fields {slew cap} -digits 4 > $reports/paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt

# POWER AND CELLS
# vectorless, 0.1 transitions a clock cycle on every data input
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 4 > $reports/power.rpt

# the routed netlist's own activity, where the corner is given one
if {[info exists ::env(CORNER_VCD)]} {
    read_vcd -scope $::env(CORNER_VCD_SCOPE) $::env(CORNER_VCD)
    sta::redirect_file_begin $reports/activity.rpt
    report_activity_annotation
    sta::redirect_file_end
    report_power -digits 4 > $reports/power_vcd.rpt
}
sta::redirect_file_begin $reports/cells.rpt
report_cell_usage
sta::redirect_file_end

# ANTENNAS
sta::redirect_file_begin $reports/antennas.rpt
check_antennas
sta::redirect_file_end
