#!/usr/bin/env tclsh
source [file join [file dirname [info script]] flowlib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    error "FLOW_HOME does not name the OpenROAD flow"
}
set work [file join $folder orfs]
file delete -force $work
file mkdir $work

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# tracks on the cells' own grid and a lighter layer adjustment, which cut routing time by about a third
set tracks [file join $folder tracks.tcl]
write_file $tracks [join [lmap layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    string cat "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
}] "\n"]
set routing [file join $folder routing.tcl]
write_file $routing [join {
    {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
    {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
} "\n"]

# stock flow
set log [file join $folder flow.log]
set started [clock milliseconds]
set status [catch {exec bash -c {make -C "$FLOW_HOME" "$@" > "$0" 2>&1; status=$?; times; exit $status} \
    $log DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
    MAKE_TRACKS=$tracks FASTROUTE_TCL=$routing} times]
set wall [expr {([clock milliseconds] - $started) / 1000.0}]
if {$status} {
    error "the flow stopped, see $log"
}
puts [format "flow_wall_s = %.1f" $wall]
puts [format "flow_cpu_s = %.1f" [flow::cpu_seconds $times]]

set results [file join $work results ihp-sg13g2 trim_search base]
set logs [file join $work logs ihp-sg13g2 trim_search base]
set reports [file join $work reports ihp-sg13g2 trim_search base]
set violations [flow::route_violations [read_file [file join $logs 5_2_route.json]] \
    [read_file [file join $reports 5_route_drc.rpt]]]

# slack at both corners with the derate
cd $results
set status [catch {exec openroad -exit -no_init [file join $root flow timing.tcl] 2>@1} output]
write_file [file join $folder timing.log] $output
if {$status} {
    error "openroad timing stopped, see [file join $folder timing.log]"
}
dict for {name value} [flow::slack $output] {
    puts "$name = $value"
}
puts "route_violations = $violations"
