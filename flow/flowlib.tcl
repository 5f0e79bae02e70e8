namespace eval flow {}

# children's user and system time, the second line of bash's times
proc flow::cpu_seconds {times} {
    set lines [split [string trim $times] "\n"]
    if {[llength $lines] != 2} {
        error "unreadable times output: $times"
    }
    set fields [regexp -all -inline {(\d+)m([\d.]+)s} [lindex $lines 1]]
    if {[llength $fields] != 6} {
        error "unreadable times line: [lindex $lines 1]"
    }
    set cpu 0.0
    foreach {whole minutes seconds} $fields {
        set cpu [expr {$cpu + 60 * $minutes + $seconds}]
    }
    return $cpu
}

# the router's own count, which its report must list one by one
proc flow::route_violations {metrics report} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> violations]} {
        error "no count of routing violations in the router's metrics"
    }
    set listed [regexp -all {violation type:} $report]
    if {$listed != $violations} {
        error "the router counts $violations violations and its report lists $listed"
    }
    return $violations
}

# "slack CORNER CHECK NS" lines to the worst of each check, with each corner's figure
proc flow::slack {output} {
    set slack [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^slack (\S+) (\S+) (.*)$} $line -> corner check value]} {
            if {$corner ni {slow fast} || $check ni {setup hold}} {
                error "unexpected slack line: $line"
            }
            if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e6} {
                error "no timed path at $corner for $check: $value"
            }
            dict set slack $check $corner $value
        }
    }
    set figures [dict create]
    foreach check {setup hold} {
        foreach corner {slow fast} {
            if {![dict exists $slack $check $corner]} {
                error "no $check slack at the $corner corner"
            }
            dict set figures ${check}_slack_${corner}_ns [dict get $slack $check $corner]
        }
        dict set figures ${check}_slack_ns [tcl::mathfunc::min {*}[dict values [dict get $slack $check]]]
    }
    return $figures
}
