#!/usr/bin/env tclsh
# each block's shortest bench once at every crossing corner, outside sign-off

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config crossings/crossings.toml
set benches {reg_start reg_loop tpc_loop replica_loop clock}
set cores [expr {[llength $argv] ? [lindex $argv 0] : 3}]

set channel [open $config]
set text [read $channel]
close $channel
set corners [regexp -all -inline {\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"} $text]
set names [lmap {match name} $corners {set name}]
if {![llength $names]} {
    error "$config lists no corners"
}

file mkdir build/crossings
set log [file join build crossings summary.txt]
puts "crossings: [join $names {, }]"
set status [catch {
    exec signoff sim $config {*}$benches --corner [join $names ,] --samples 0 -j $cores \
        --out build/crossings/runs 2>@ stderr | tee $log >@ stdout
} message]
if {$status} {
    puts stderr $message
    exit 1
}
