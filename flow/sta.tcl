# Routed balun_cal timed at one corner, its Liberty alone; prints setup and hold slack in ns.

# INPUTS
# STA_CORNER name, STA_LIB Liberty, STA_ODB 6_final.odb, STA_SDC flow/constraint.sdc (5 % derate),
# STA_SPEF 6_final.spef (OpenRCX with the platform's one rule set, used at both corners)

proc fail { msg } {
  puts stderr "sta: $msg"
  exit 1
}

foreach v {STA_CORNER STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if { ![info exists ::env($v)] } { fail "$v is not set" }
}
foreach v {STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if { ![file readable $::env($v)] } { fail "missing $::env($v)" }
}

# LOAD
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# PARASITICS
# every driver with a load must be annotated (CTS dummy loads and unused outputs drive none)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } { continue }
  set pin [get_pins -quiet $name]
  if { [llength $pin] != 1 } { fail "unannotated driver $name not found" }
  set net [get_nets -quiet -of_objects $pin]
  if { $net eq "" || $net eq "NULL" } { continue }
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction==input"]]
  incr loads [llength [get_ports -quiet -of_objects $net -filter "direction==output"]]
  if { $loads > 0 } { fail "driver $name has $loads loads and no parasitics" }
}
if { ![regexp {Found 0 partially unannotated} $annotation] } {
  fail "partially annotated nets:\n$annotation"
}

# CONSTRAINTS
sta::redirect_string_begin
check_setup -verbose
set unchecked [string trim [sta::redirect_string_end]]
if { $unchecked ne "" } { fail "check_setup:\n$unchecked" }

# SLACK
# recovery and removal of the synchronised reset count with setup and hold
set corner $::env(STA_CORNER)
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach s [list $setup $hold] {
  if { ![string is double -strict $s] || abs($s) > 1e6 } { fail "no timed path (slack $s)" }
}
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
