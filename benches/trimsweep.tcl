#!/usr/bin/env tclsh
# trim sweep of all 64 codes in four runs of 16, each from its own power-up, two at a time
source [file join [file dirname [info script]] clocklib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)

set timing [clock::sweep_timing]
dict with timing {}
set edge 20e-9
# two runs at once, because signoff runs the three corners beside the other benches and a
# machine with more runs than cores spends about a fifth more cpu on each
set jobs [expr {[info exists env(SWEEP_JOBS)] ? $env(SWEEP_JOBS) : 2}]

# bit held at the first code through power-up, then one code a slot
proc bit_wave {bit first count level} {
    global start slot edge
    set value [expr {(($first >> $bit) & 1) * $level}]
    set points [list 0 $value]
    for {set index 1} {$index < $count} {incr index} {
        set next [expr {((($first + $index) >> $bit) & 1) * $level}]
        if {$next != $value} {
            set time [expr {$start + $index * $slot}]
            lappend points [format %.6g $time] $value [format %.6g [expr {$time + $edge}]] $next
            set value $next
        }
    }
    return "pwl([join $points { }])"
}

proc write_deck {part first count} {
    global env root folder start slot
    set level $env(SIGNOFF_VDD_CORE)
    set lines [clock::deck_head $root "trim sweep part $part"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vbit$bit bit$bit 0 [bit_wave $bit $first $count $level]" "rtrim$bit bit$bit trim$bit 1k"
    }
    set end [expr {$start + $count * $slot}]
    lappend lines "xdut vdd 0 vdd_core trim5 trim4 trim3 trim2 trim1 trim0 clk bunsen_clock" \
        "xload clk 0 cap_cmim w=11.5u l=11.5u" \
        ".control" "save xdut.por xdut.outp xdut.outn" "tran 2n $end" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata part$part.txt v(xdut.por) v(xdut.outp) v(xdut.outn)" "rusage time" ".endc" ".end"
    set channel [open [file join $folder part$part.sp] w]
    puts $channel [join $lines "\n"]
    close $channel
    return $end
}

# at most jobs at once
proc run_parts {names jobs} {
    global folder running failures
    set running 0
    set failures {}
    set waiting $names
    while {[llength $waiting] || $running} {
        while {$running < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting name]
            set log [open [file join $folder $name.log] w]
            set pipe [open "|ngspice -b $name.sp 2>@1" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list part_output $pipe $log $name]
            incr running
        }
        vwait running
    }
    if {[llength $failures]} {
        error "ngspice failed in [join $failures {, }]"
    }
}

proc part_output {pipe log name} {
    global running failures
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message] && [lindex $::errorCode 0] ne "NONE"} {
            lappend failures "$name ($message)"
        }
        close $log
        incr running -1
    }
}

# the ring still drifts by about 0.02 % at fast a few periods after its release, so every
# run but the first starts one code early and drops that code's slot
cd $folder
set names {}
set ends {}
set skips {}
for {set part 0} {$part < $parts} {incr part} {
    set skip [expr {$part > 0}]
    lappend ends [write_deck $part [expr {$part * $codes_per_part - $skip}] [expr {$codes_per_part + $skip}]]
    lappend names part$part
    lappend skips $skip
}
run_parts $names $jobs

set frequencies {}
foreach name $names end $ends skip $skips {
    set channel [open $name.log]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal)|timestep too small} $line]} {
            error "ngspice in $name: [string trim $line]; see $name.log"
        }
    }
    set table [clock::read_table $name.txt]
    set times [dict get $table time]
    if {[lindex $times end] < $end * 0.9999} {
        error "$name: the run stopped at [lindex $times end] s; see $name.log"
    }
    if {[catch {clock::sweep_part $table $skip $codes_per_part} part_frequencies]} {
        error "$name: $part_frequencies"
    }
    lappend frequencies {*}$part_frequencies
}

dict for {name value} [clock::sweep_figures $frequencies] {
    puts [format "%s = %.4f" $name $value]
}
puts [format "freq_code0_mhz = %.5f" [lindex $frequencies 0]]
puts [format "freq_code32_mhz = %.5f" [lindex $frequencies 32]]
puts [format "freq_code63_mhz = %.5f" [lindex $frequencies 63]]
