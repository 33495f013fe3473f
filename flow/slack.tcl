# ------------------------------------------------------------------------------
# slack.tcl : worst slack of the routed pfd at one corner
# ------------------------------------------------------------------------------

read_liberty $::env(PFD_LIBERTY)
read_db      $::env(PFD_RESULTS)/6_final.odb
read_spef    $::env(PFD_RESULTS)/6_final.spef
read_sdc     $::env(PFD_SDC)
set_propagated_clock [all_clocks]

# The sign-off derate is set again, so a change to the SDC can't ease it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 4
report_checks -path_delay min -group_path_count 4

# A design with no timed path reports an infinite slack.
foreach {name kind} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack -$kind]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $kind path was timed"
  }
  puts [format "%s = %.3f" $name $slack]
}

# ------------------------------------------------------------------------------
# Unrouted nets
# ------------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
