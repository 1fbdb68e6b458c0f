# Runs ORFS on lna_wake into build/flow, then times the routed block at each corner.

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]
set log [file join $work flow.log]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
  fail "FLOW_HOME does not name the OpenROAD-flow-scripts folder"
}

# flow
# Every run starts from an empty folder, because make would not see a change of config.mk.
file delete -force $work
file mkdir $work
set start [clock seconds]
if {[catch {
  exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
      WORK_HOME=$work NUM_CORES=2 finish >& $log
}]} {
  catch {puts stderr [exec tail -n 30 $log]}
  fail "the flow stopped, see $log"
}
set channel [open $log a]
puts $channel "flow: finished in [expr {[clock seconds] - $start}] s"
close $channel

set results [file join $work results ihp-sg13g2 lna_wake base]
set reports [file join $work reports ihp-sg13g2 lna_wake base]
set logs [file join $work logs ihp-sg13g2 lna_wake base]
foreach name {6_final.odb 6_final.spef 6_final.gds} {
  if {![file exists [file join $results $name]]} { fail "$name is missing" }
}

# slack at one corner
# Each corner gets a session of its own with only its Liberty loaded, and the committed
# constraints are read again so that the derate is certainly the one in force.
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set session_template {
  if {[catch {
    read_liberty @LIBERTY@
    read_db @DATABASE@
    set ::clock_tree_built 1
    read_sdc @SDC@
    read_spef @SPEF@
    puts "slack setup [worst_slack -max]"
    puts "slack hold [worst_slack -min]"
  } message]} {
    puts "error: $message"
    exit 1
  }
  exit
}
set figures {}
foreach {corner library} $libraries {
  # openroad reading its commands from stdin carries on after an error, hence the catch
  set script [string map [list \
      @LIBERTY@ [list [file join $platform $library]] \
      @DATABASE@ [list [file join $results 6_final.odb]] \
      @SDC@ [list [file join $root flow constraint.sdc]] \
      @SPEF@ [list [file join $results 6_final.spef]]] $session_template]
  set session [file join $work timing_$corner.log]
  if {[catch {exec openroad -no_init -no_splash -threads 1 << $script > $session 2>@1}]} {
    fail "the $corner timing session failed, see $session"
  }
  set text [read [set channel [open $session]]][close $channel]
  foreach check {setup hold} {
    if {![regexp -line "^slack $check (\\S+)\$" $text -> slack] || ![string is double -strict $slack]
        || abs($slack) > 1e3} {
      fail "no $check slack read at the $corner corner, see $session"
    }
    dict set figures ${check}_slack_${corner}_ns [format %.4f $slack]
  }
}

# routing violations
# The router writes its report at the end of every run, empty when it leaves nothing behind.
# The count must agree with the last one in its log.
set drc [file join $reports 5_route_drc.rpt]
if {![file exists $drc]} { fail "5_route_drc.rpt is missing" }
set text [read [set channel [open $drc]]][close $channel]
set violations [regexp -all -line {^\s*violation type:} $text]
set text [read [set channel [open [file join $logs 5_2_route.log]]]][close $channel]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $text]
if {[llength $counts] == 0} { fail "no violation count in 5_2_route.log" }
if {[lindex $counts end] != $violations} {
  fail "5_route_drc.rpt lists $violations violations, the router's log [lindex $counts end]"
}

foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
  puts "$name = [dict get $figures $name]"
}
puts "route_violations = $violations"
