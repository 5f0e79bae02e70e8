#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. benches modellib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/commit_model.tcl RUN corner..., RUN being the out folder of a model or model_fit run"
    exit 2
}
set run [lindex $argv 0]
foreach corner [lrange $argv 1 end] {
    # a whole model run, or the blocks alone
    set source [file join $run spec model $corner model_parameters.txt]
    if {![file exists $source]} {
        set source [file join $run spec model_fit $corner model_parameters.txt]
    }
    set target [file join $root tests cases model_$corner.txt]
    model::commit_parameters $source $target $corner tools/commit_model.tcl
    puts "$target from $source"
}
