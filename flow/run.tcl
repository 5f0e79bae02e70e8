#!/usr/bin/env tclsh
# trim_search through the stock OpenROAD flow for ihp-sg13g2, then its slack and routing figures
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    error "FLOW_HOME does not name the OpenROAD flow"
}
set work [file join $folder orfs]
file delete -force $work
file mkdir $work

# tracks on the cells' own grid and a lighter layer adjustment, which cut routing time by about a third
set tracks [file join $folder tracks.tcl]
set channel [open $tracks w]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    puts $channel "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
}
close $channel
set routing [file join $folder routing.tcl]
set channel [open $routing w]
puts $channel {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
puts $channel {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
close $channel

set log [file join $folder flow.log]
set started [clock milliseconds]
set status [catch {exec bash -c {make -C "$FLOW_HOME" "$@" > "$0" 2>&1; status=$?; times; exit $status} \
    $log DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    MAKE_TRACKS=$tracks FASTROUTE_TCL=$routing} times]
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
if {$status} {
    error "the flow stopped, see $log"
}

# children's user and system time, the second line of bash's times
set fields [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split [string trim $times] "\n"] end]]
if {[llength $fields] != 6} {
    error "unreadable times line: $times"
}
set cpu 0.0
foreach {whole minutes seconds} $fields {
    set cpu [expr {$cpu + 60 * $minutes + $seconds}]
}
puts [format "flow_wall_s = %.1f" $wall]
puts [format "flow_cpu_s = %.1f" $cpu]

set results [file join $work results ihp-sg13g2 trim_search base]
set logs [file join $work logs ihp-sg13g2 trim_search base]
set reports [file join $work reports ihp-sg13g2 trim_search base]

# violations after detailed routing, from the router's metrics and its report, which must agree
set channel [open [file join $logs 5_2_route.json]]
set metrics [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> violations]} {
    error "no count of routing violations in 5_2_route.json"
}
set channel [open [file join $reports 5_route_drc.rpt]]
set listed [regexp -all {violation type} [read $channel]]
close $channel
if {$listed != $violations} {
    error "the router counts $violations violations and its report lists $listed"
}

# slack at both corners with the derate
cd $results
set status [catch {exec openroad -exit -no_init [file join $root flow timing.tcl] 2>@1} output]
set channel [open [file join $folder timing.log] w]
puts $channel $output
close $channel
if {$status} {
    error "openroad timing stopped, see [file join $folder timing.log]"
}
set slack [dict create]
foreach line [split $output "\n"] {
    if {[regexp {^slack (slow|fast) (setup|hold) (\S+)$} $line -> corner check value]} {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "no timed path at $corner for $check: $value"
        }
        dict set slack $check $corner $value
    }
}
foreach check {setup hold} {
    if {![dict exists $slack $check slow] || ![dict exists $slack $check fast]} {
        error "openroad gave no $check slack at both corners"
    }
    dict for {corner value} [dict get $slack $check] {
        puts "${check}_slack_${corner}_ns = $value"
    }
    puts "${check}_slack_ns = [tcl::mathfunc::min {*}[dict values [dict get $slack $check]]]"
}
puts "route_violations = $violations"
