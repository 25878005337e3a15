# Routed timing at one corner

set corner $::env(OVECAL_CORNER)
set rules [dict get {slow max fast min} $corner]
set stem $::env(REPORTS_DIR)/7_timing_$corner

# Load the corner's Liberty and the final layout
foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(RESULTS_DIR)/6_final.odb

# Extract with the kit's RC rules for this extreme
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rules.calibre
set spef $::env(RESULTS_DIR)/6_final_$corner.spef
write_spef $spef
read_spef $spef

# Apply the constraints as they stand after the clock tree
set ::clock_tree_built 1
read_sdc $::env(OVECAL_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics again, because the timer keeps each net's reduced model from before the SDC's loads.
read_spef $spef

# Report the worst paths
set analog [get_ports {b[*] dd[*] dd_en seq sample clk_cmp}]
set modem [get_ports {raw[*] code[*] done cal_busy cal_fault cal_nominal[*]}]
report_worst_slack -max -digits 3 > $stem.rpt
report_worst_slack -min -digits 3 >> $stem.rpt
report_tns -digits 3 >> $stem.rpt
report_checks -path_delay max -format full_clock_expanded -fields {fanout cap slew} -digits 3 >> $stem.rpt
report_checks -path_delay max -to $analog -format full_clock_expanded -fields {fanout cap slew} -digits 3 >> $stem.rpt
report_checks -path_delay min -format full_clock_expanded -fields {fanout cap slew} -digits 3 >> $stem.rpt
report_checks -path_delay max -group_path_count 100 -endpoint_path_count 1 -format end -digits 3 >> $stem.rpt
report_checks -path_delay max -to [concat $analog $modem] -group_path_count 100 -endpoint_path_count 1 -format end -digits 3 >> $stem.rpt
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 -format end -digits 3 >> $stem.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $stem.rpt
check_setup -verbose >> $stem.rpt

# Write the figures, and refuse a slack that no path gave
proc worst {path_delay args} {
  set paths [find_timing_paths -path_delay $path_delay -sort_by_slack {*}$args]
  if {![llength $paths]} { return {} }
  set path [lindex $paths 0]
  set slack [sta::time_sta_ui [$path slack]]
  if {abs($slack) > 1e6} { error "$::corner: no constrained $path_delay path" }
  return [list [format %.3f $slack] [get_full_name [[[$path path] start_path] pin]] [get_full_name [$path pin]]]
}
set figures [open $stem.txt w]
foreach {name path_delay filter} [list \
    setup max {} hold min {} \
    setup_from_cmp max [list -from [get_ports cmp]] \
    setup_to_analog max [list -to $analog] \
    setup_to_modem max [list -to $modem] \
    setup_internal max [list -from [all_registers] -to [all_registers]]] {
  set found [worst $path_delay {*}$filter]
  if {$found eq {}} { error "$corner: no $name path" }
  puts $figures "$name [join $found { }]"
}
close $figures

# Clock port to each analog control pin, earliest and latest, for the whole-circuit benches
proc clock_to_pin {ports path_delay} {
  set found {}
  foreach end [find_timing_paths -to $ports -path_delay $path_delay -group_path_count 1000 -endpoint_path_count 4] {
    if {![regexp {^\S+ \S+ \S+ clk ([v^])} [[$end path] tag] -> mark]} { error "no launching edge of clk at [get_full_name [$end pin]]" }
    set edge [expr {$mark eq "^" ? "rise" : "fall"}]
    lappend found [expr {[sta::time_sta_ui [$end data_arrival_time]] - [sta::time_sta_ui [[sta::find_clock clk] time $edge]]}]
  }
  if {![llength $found]} { error "$::corner: no $path_delay path to [get_full_name [lindex $ports 0]]" }
  return [format %.3f [tcl::mathfunc::[dict get {max max min min} $path_delay] {*}$found]]
}
set delays [open $::env(REPORTS_DIR)/7_clock_to_pins_$corner.txt w]
set mean [format %.3f [mean_clock_arrival clk]]
puts $delays "registers $mean $mean"
foreach {name pattern} {b {b[*]} dd {dd[*]} dd_en dd_en sample sample seq seq clk_cmp clk_cmp} {
  set ports [get_ports $pattern]
  puts $delays "$name [clock_to_pin $ports min] [clock_to_pin $ports max]"
}
close $delays

# Report the power with the timer's default switching activity
report_power > $stem.power.rpt
set total {}
foreach line [split [read [set stream [open $stem.power.rpt]]] \n] {
  if {[regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> total]} break
}
close $stream
if {$total eq {}} { error "$corner: no total in the power report" }
set power [open $::env(REPORTS_DIR)/7_power_$corner.txt w]
puts $power [format %.2f [expr {$total * 1e6}]]
close $power
