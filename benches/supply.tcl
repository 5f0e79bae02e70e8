#!/usr/bin/env tclsh
# post script of the supply bench: frequency change from 3.0 to 3.6 V at codes 0 and 63
source [file join [file dirname [info script]] clocklib.tcl]

set changes {}
foreach code {0 63} {
    set frequencies {}
    foreach level {3.0 3.3 3.6} {
        set table [clock::read_table [file join $env(SIGNOFF_DIR) supply_${code}_$level.txt]]
        set times [dict get $table time]
        set release [lindex [clock::crossings $times [dict get $table v_xdut.por] 1.2 fall] 0]
        if {$release eq ""} {
            error "code $code at $level V: the ring was never released"
        }
        set ring [clock::difference [dict get $table v_xdut.outp] [dict get $table v_xdut.outn]]
        set rises [clock::crossings $times $ring 0.0 rise]
        set falls [clock::crossings $times $ring 0.0 fall]
        set frequency [lindex [clock::frequency_duty $rises $falls $release 5 7] 0]
        dict set frequencies $level $frequency
        puts [format "freq_code%d_%sv_mhz = %.5f" $code [string map {. p} $level] $frequency]
    }
    set change [clock::change_pct [dict values $frequencies] [dict get $frequencies 3.3]]
    lappend changes $change
    puts [format "change_code%d_pct = %.4f" $code $change]
}
puts [format "change_pct = %.4f" [tcl::mathfunc::max {*}$changes]]
