#!/usr/bin/env tclsh
# analysis time of every bench and corner in a signoff run folder, summed over its runs and samples
source [file join [file dirname [info script]] clocklib.tcl]

if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: runtime.tcl RUN_FOLDER"
    exit 2
}
set root [file normalize [lindex $argv 0]]

proc logs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[logs $path]
        } elseif {[file extension $path] eq ".log" && [file tail $path] ni {post.log command.log}} {
            lappend found $path
        }
    }
    return $found
}

# every bench run lies under spec/; the cells' folders hold extraction and lvs logs
set table [dict create]
foreach path [lsort [logs [file join $root spec]]] {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![string match "*ngspice*" $text] && ![string match "*Circuit:*" $text]} {
        continue
    }
    set parts [file split [string range [file dirname $path] [string length $root]+1 end]]
    set spec [lsearch $parts spec]
    if {$spec < 0 || [llength $parts] < $spec + 3} {
        error "no bench and corner in $path"
    }
    set key [list [lindex $parts $spec+1] [lindex $parts $spec+2]]
    if {[catch {clock::analysis_seconds $text} seconds]} {
        error "$path: $seconds"
    }
    dict incr count $key
    dict set table $key [expr {[dict exists $table $key] ? [dict get $table $key] + $seconds : $seconds}]
}
if {![dict size $table]} {
    error "no ngspice logs under $root"
}

puts "| bench | corner | runs | analysis time (s) |"
puts "|---|---|---|---|"
set total 0.0
foreach key [lsort [dict keys $table]] {
    lassign $key bench corner
    puts [format "| %s | %s | %d | %.0f |" $bench $corner [dict get $count $key] [dict get $table $key]]
    set total [expr {$total + [dict get $table $key]}]
}
puts [format "| all | | | %.0f |" $total]
