namespace eval logic {}

proc logic::compile {binary top sources parameters} {
    foreach source $sources {
        if {![file readable $source]} {
            error "no source file $source"
        }
    }
    set options {}
    dict for {name value} $parameters {
        lappend options -P $top.$name=$value
    }
    exec iverilog -g2012 -o $binary -s $top {*}$options {*}$sources 2>@1
}

proc logic::simulate {binary plusargs} {
    if {[catch {exec vvp -n $binary {*}$plusargs 2>@1} output]} {
        error "vvp $binary [join $plusargs] stopped:\n$output"
    }
    return $output
}

# the one result line of a testbench run
proc logic::parse_result {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[string match "result *" $line]} {
            if {![regexp {^result best=(\d+) code=(-?\d+) window=(\d+) failures=(\d+)$} [string trim $line] -> best code window failures]} {
                error "unreadable result line: $line"
            }
            lappend found [dict create best $best code $code window $window failures $failures]
        }
        if {[regexp -nocase {fatal|error} $line]} {
            error "run reported: $line"
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] result lines in the run, not 1"
    }
    return [lindex $found 0]
}

proc logic::error_steps {result} {
    set code [dict get $result code]
    set best [dict get $result best]
    if {$code < 0} {
        return 64
    }
    expr {abs($code - $best)}
}

proc logic::worst_error {results} {
    if {[llength $results] == 0} {
        error "no results to judge"
    }
    set worst 0
    foreach result $results {
        set steps [error_steps $result]
        if {$steps > $worst} {
            set worst $steps
        }
    }
    return $worst
}

proc logic::failures {results} {
    if {[llength $results] == 0} {
        error "no results to judge"
    }
    set total 0
    foreach result $results {
        incr total [dict get $result failures]
    }
    return $total
}
