# Wake sequencer STA at one corner

# Parasitics are extracted afresh with the platform's OpenRCX rules and scaled by 1.11 at the
# slow corner and 0.89 at the fast one, for max and min RC.
foreach var {STA_CORNER STA_LIB STA_ODB STA_SDC STA_RCX_RULES STA_OUT} {
  if { ![info exists ::env($var)] } { error "sta.tcl: $var is not set" }
}
set corner $::env(STA_CORNER)
set rc_factor [dict get {slow 1.11 fast 0.89} $corner]
set out $::env(STA_OUT)
file mkdir $out

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX_RULES)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $out/$corner.spef
read_spef $out/$corner.spef

read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

set report $out/$corner.rpt
set fh [open $report w]
puts $fh "corner $corner\nliberty $::env(STA_LIB)\nrc_factor $rc_factor"
close $fh
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins fanout} -digits 3 >> $report
report_checks -unconstrained -path_delay max -digits 3 >> $report
# The figures that benches/flow.py reads
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
puts "sta.tcl: $corner corner written to $report"
