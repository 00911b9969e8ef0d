read_db $::env(TRIM_RESULTS)/6_final.odb
read_liberty $::env(TRIM_LIBERTY)
read_sdc $::env(TRIM_SDC)
read_spef $::env(TRIM_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -fields {fanout cap slew}
report_checks -path_delay min -fields {fanout cap slew}

# A design with no timed path reports an infinite slack, which must never read as a pass.
foreach {name min_max} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack -$min_max]
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    error "no $min_max path is timed (worst slack $slack)"
  }
  puts [format "%s = %.4f" $name $slack]
}
