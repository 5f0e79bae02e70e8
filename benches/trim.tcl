#!/usr/bin/env tclsh
# trim at 3.3 V and 27 C, then the trimmed and untrimmed frequency over temperature at the corner's supply
source [file join [file dirname [info script]] clocklib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set target 2.0
# half of a 0.8 % step above the target, as the trim logic compares its count
set threshold [expr {$target * 1.004}]
set temperatures {-40 -7 27 60 93 125}
# code 32 drifts almost linearly, so its error before trim is read at the ends and at 27 C
# (the six temperatures gave the same worst, at -40 C, at tt, slow and fast)
set untrimmed_temperatures {-40 27 125}

cd $folder

# trim at 3.3 V, 27 C
set curve [dict create]
# code 32 and the string's proxy steps give the first code
set result [clock::full_session $root $folder trim_centre {{code32 3.3 27 32}}]
dict set curve 32 [dict get $result code32]
set code [clock::estimate_code [dict get $curve 32] $threshold 0.844 0.736]

# neighbours until the code is the last one at or below the threshold
set session 0
while 1 {
    set wanted {}
    foreach candidate [list $code [expr {$code + 1}]] {
        if {$candidate <= 63 && ![dict exists $curve $candidate]} {
            lappend wanted [list code$candidate 3.3 27 $candidate]
        }
    }
    if {[llength $wanted]} {
        set result [clock::full_session $root $folder trim_near[incr session] $wanted]
        foreach run $wanted {
            dict set curve [lindex $run 3] [dict get $result [lindex $run 0]]
        }
    }
    if {$code > 0 && [dict get $curve $code] > $threshold} {
        incr code -1
    } elseif {$code < 63 && [dict get $curve [expr {$code + 1}]] <= $threshold} {
        incr code
    } else {
        break
    }
    if {$session > 8} {
        error "the trim found no code after $session sessions: [dict get $curve]"
    }
}
set trimmed [dict get $curve $code]

# over temperature at the corner's supply; where that is 3.3 V, the search's own runs at
# 27 C stand for the trimmed and untrimmed runs at 27 C, which would repeat them exactly
set same_supply [expr {abs($env(SIGNOFF_VDD) - 3.3) < 1e-6}]
# a mismatch sample judges the trimmed error alone, so code 32 is not run over temperature there
set sampled [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
set runs {}
foreach temperature $temperatures {
    if {$same_supply && $temperature == 27} {
        continue
    }
    set label [string map {- m} $temperature]
    lappend runs [list trimmed_$label $env(SIGNOFF_VDD) $temperature $code]
    if {!$sampled && $temperature in $untrimmed_temperatures} {
        lappend runs [list untrimmed_$label $env(SIGNOFF_VDD) $temperature 32]
    }
}
set result [clock::full_session $root $folder temperature $runs]
if {$same_supply} {
    dict set result trimmed_27 $trimmed
    dict set result untrimmed_27 [dict get $curve 32]
}

set trimmed_over_temperature {}
set untrimmed_over_temperature {}
foreach temperature $temperatures {
    set label [string map {- m} $temperature]
    lappend trimmed_over_temperature [dict get $result trimmed_$label]
    if {!$sampled && $temperature in $untrimmed_temperatures} {
        lappend untrimmed_over_temperature [dict get $result untrimmed_$label]
    }
    puts [format "freq_%sc_mhz = %.5f" $label [dict get $result trimmed_$label]]
}

puts [format "freq_mhz = %.5f" $trimmed]
puts "code = $code"
puts [format "temp_error_pct = %.4f" [clock::worst_error_pct $trimmed_over_temperature $target]]
if {!$sampled} {
    puts [format "untrimmed_error_pct = %.4f" [clock::worst_error_pct $untrimmed_over_temperature [dict get $result untrimmed_27]]]
}
