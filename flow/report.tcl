# inval_bist: timing of the finished layout at one Liberty corner.
# openroad -exit -no_init flow/report.tcl, with
#   INVAL_CORNER  a name for the log (slow, fast)
#   INVAL_LIB     that corner's sg13g2_stdcell Liberty
#   INVAL_ODB     the flow's 6_final.odb
#   INVAL_SPEF    the flow's 6_final.spef (OpenRCX, the platform's rules)
#   INVAL_SDC     flow/constraint.sdc (clock, 5 % derate, the macro's pin budgets)
# Prints one line: "corner NAME setup_slack_ns X hold_slack_ns Y" and the paths behind them.
# Exits non-zero if a file is missing or no path is timed (an infinite worst slack).

foreach var {INVAL_CORNER INVAL_LIB INVAL_ODB INVAL_SPEF INVAL_SDC} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    puts "ERROR: $var is not set"
    exit 1
  }
}
foreach var {INVAL_LIB INVAL_ODB INVAL_SPEF INVAL_SDC} {
  if { ![file readable $::env($var)] } {
    puts "ERROR: $var: no file $::env($var)"
    exit 1
  }
}

read_liberty $::env(INVAL_LIB)
read_db $::env(INVAL_ODB)
read_sdc $::env(INVAL_SDC)
# the tree is built: clock arrival at every register is its own
set_propagated_clock [all_clocks]
read_spef $::env(INVAL_SPEF)

# a path with no constraint would leave the worst slack infinite
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {kind s} [list setup $setup hold $hold] {
  if { ![string is double -strict $s] || abs($s) > 1e-3 } {
    # OpenSTA's slack is in seconds; more than 1 ms means no path was timed
    puts "ERROR: no $kind path timed at $::env(INVAL_CORNER) (worst slack $s)"
    exit 1
  }
}

puts "---- $::env(INVAL_CORNER): constraints not met or missing"
check_setup -verbose
report_check_types -violators
puts "---- $::env(INVAL_CORNER): worst setup path of each group"
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout} -digits 3
puts "---- $::env(INVAL_CORNER): worst hold path of each group"
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout} -digits 3
puts "---- $::env(INVAL_CORNER): worst paths to the macro's pins"
report_checks -path_delay min_max -to [get_ports {en we a[*] din[*]}] -digits 3
puts "---- $::env(INVAL_CORNER): worst path from dout"
report_checks -path_delay max -from [get_ports {dout[*]}] -digits 3

puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" \
  $::env(INVAL_CORNER) [expr {$setup * 1e9}] [expr {$hold * 1e9}]]
