#!/usr/bin/env tclsh
# post script of the trim sweep: the settled frequency in each code's slot
source [file join [file dirname [info script]] clocklib.tcl]

proc deck_parameter {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param .*\\m$name=(\\S+)" $text -> value]} {
        error "$path sets no $name"
    }
    return [expr {[string map {u e-6 n e-9} $value]}]
}

set deck [file join [file dirname [info script]] trimsweep.sp]
set start [deck_parameter $deck sweep_start]
set slot [deck_parameter $deck sweep_slot]
set settle [deck_parameter $deck sweep_settle]

set table [clock::read_table [file join $env(SIGNOFF_DIR) trimsweep.txt]]
set times [dict get $table time]
set release [lindex [clock::crossings $times [dict get $table v_xdut.por] 1.2 fall] 0]
if {$release eq "" || $release > $start + $settle} {
    error "the ring was not released before the first code's window"
}
set level [expr {$env(SIGNOFF_VDD_CORE) / 2.0}]
set rises [clock::crossings $times [dict get $table v_clk] $level rise]
set falls [clock::crossings $times [dict get $table v_clk] $level fall]

set frequencies {}
for {set code 0} {$code < 64} {incr code} {
    set from [expr {$start + $code * $slot + $settle}]
    set to [expr {$start + ($code + 1) * $slot}]
    if {[catch {clock::window_frequency $rises $falls $from $to} frequency]} {
        error "code $code: $frequency"
    }
    lappend frequencies $frequency
}

dict for {name value} [clock::sweep_figures $frequencies] {
    puts [format "%s = %.4f" $name $value]
}
puts [format "freq_code0_mhz = %.5f" [lindex $frequencies 0]]
puts [format "freq_code32_mhz = %.5f" [lindex $frequencies 32]]
puts [format "freq_code63_mhz = %.5f" [lindex $frequencies 63]]
