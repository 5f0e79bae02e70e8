#!/usr/bin/env tclsh
source [file join [file dirname [info script]] logiclib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder

set sources [list [file join $root benches logic_tb.sv] [file join $root rtl trim_search.sv] \
    [file join $root model bunsen_clock.sv]]
set supplies {tt 3.3 slow 3.0 fast 3.6}
set temperatures {-40 27 125}

# production window and the cosimulation window
set windows {long 12 short 6}
dict for {name log2} $windows {
    logic::compile [file join $folder tb_$name] trim_search_tb $sources [dict create WINDOW_LOG2 $log2]
}

proc run_case {window label plusargs} {
    global folder
    set output [logic::simulate [file join $folder tb_$window] $plusargs]
    set channel [open [file join $folder $window.log] a]
    puts $channel "== $label\n$output"
    close $channel
    set result [logic::parse_result $output]
    puts [format "%-6s %-28s code %2d, best %2d, %d failures" $window $label \
        [dict get $result code] [dict get $result best] [dict get $result failures]]
    return $result
}

file delete [file join $folder long.log] [file join $folder short.log]
set results {long {} short {}}
dict for {corner supply} $supplies {
    set parameters [file join $root tests cases model_$corner.txt]
    if {![file readable $parameters]} {
        error "no model parameters $parameters"
    }
    foreach temperature $temperatures {
        set plusargs [list +parameters=$parameters +temperature=$temperature +supply=$supply]
        set label "$corner $temperature C $supply V"
        dict lappend results long [run_case long $label $plusargs]
        dict lappend results short [run_case short $label [linsert $plusargs end +searches=2]]
    }
}

# offsets of the two amplifiers move the code by a few steps either way
foreach {tpc replica} {0.002 0 -0.002 0 0 0.002 0 -0.002} {
    set plusargs [list +parameters=[file join $root tests cases model_tt.txt] +temperature=27 +supply=3.3 \
        +offset_tpc=$tpc +offset_replica=$replica]
    dict lappend results long [run_case long "tt offsets $tpc $replica V" $plusargs]
}

puts "failures = [logic::failures [concat [dict get $results long] [dict get $results short]]]"
puts "code_error_steps = [logic::worst_error [dict get $results long]]"
puts "code_error_steps_short = [logic::worst_error [dict get $results short]]"
