read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar_cal
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# ANNOTATION
# Every driver of a net with a load must carry parasitics from the SPEF. The clock tree's dummy loads
# and the tie cell's unused output drive nothing, so they are the only drivers allowed to lack them.
file mkdir $::env(OUT)
report_parasitic_annotation -report_unannotated > $::env(OUT)/annotation.rpt
set stream [open $::env(OUT)/annotation.rpt]
set annotation [read $stream]
close $stream
if {![regexp {Found (\d+) unannotated drivers} $annotation -> count]} { error "no annotation report" }
set missing {}
foreach line [lrange [split $annotation "\n"] 1 $count] {
  set pin [get_pins -quiet [string trim $line]]
  if {$pin eq ""} { error "cannot find unannotated driver [string trim $line]" }
  set net [get_nets -quiet -of_objects $pin]
  if {$net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    lappend missing [get_full_name $pin]
  }
}
if {![regexp {Found 0 partially unannotated drivers} $annotation]} { lappend missing "partially annotated drivers" }
if {[llength $missing] > 0} { error "drivers without parasitics: $missing" }

# DERATE
# The derate is read back from the timer's own constraints, not from the SDC text.
write_sdc -no_timestamp $::env(OUT)/read_back.sdc
set margins {}
set stream [open $::env(OUT)/read_back.sdc]
foreach line [split [read $stream] "\n"] {
  if {![regexp {^set_timing_derate\s+(.*)$} $line -> options]} continue
  set factor [lindex $options end]
  if {"-early" in $options} { lappend margins [expr {1.0 - $factor}] }
  if {"-late" in $options} { lappend margins [expr {$factor - 1.0}] }
}
close $stream
if {[llength $margins] < 2} { error "no early and late derate in the constraints read back" }

# SLACKS
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} { error "no constrained path: slack $value" }
}
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(OUT)/setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(OUT)/hold.rpt

# CONSTRAINTS
# check_setup prints nothing when every endpoint is timed and no clock or loop is missing.
check_setup -verbose > $::env(OUT)/check_setup.rpt
if {[file size $::env(OUT)/check_setup.rpt] > 0} { error "check_setup is not clean, see $::env(OUT)/check_setup.rpt" }

puts [format "setup_slack_%s_ns = %.4f" $::env(CORNER) $setup]
puts [format "hold_slack_%s_ns = %.4f" $::env(CORNER) $hold]
puts [format "derate_pct = %.2f" [expr {100.0 * [tcl::mathfunc::min {*}$margins]}]]
