#!/usr/bin/env tclsh
# device voltages of a whole-circuit run against the sg13_hv rating
source [file join [file dirname [file normalize [info script]]] .. benches line.tcl]

namespace eval rating {
    variable limit 3.3
    variable pairs {
        mos {{g s} {g d} {d s} {g b} {d b} {s b}}
        two {{a b}}
    }
    # terminal names in port order
    variable kinds {
        sg13_hv_nmos {mos {d g s b}}
        sg13_hv_pmos {mos {d g s b}}
        rhigh {two {a b}}
        rsil {two {a b}}
        rppd {two {a b}}
        cap_cmim {two {a b}}
    }
    # wire-load estimates, not devices
    variable ignored {cparasitic}
}

# netlist lines with continuations joined, comments dropped, lower case; relative includes are read in place
proc rating::netlist_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [string tolower [read $channel]]
    close $channel
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set expanded {}
    foreach line $lines {
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> name] && [file pathtype $name] eq "relative"} {
            lappend expanded {*}[rating::netlist_lines [file join [file dirname $path] $name]]
        } else {
            lappend expanded $line
        }
    }
    return $expanded
}

# subcircuits by name and the top-level instance lines
proc rating::parse {lines} {
    set subcircuits [dict create]
    set top {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            set body {}
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                error ".ends without a subcircuit"
            }
            if {![dict exists $subcircuits $current]} {
                dict set subcircuits $current [dict create ports $ports body $body]
            }
            set current ""
            continue
        }
        if {[string index $first 0] ne "x"} {
            continue
        }
        if {$current eq ""} {
            lappend top $words
        } else {
            lappend body $words
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return [list $subcircuits $top]
}

# every rated device as {name kind {terminal node ...}}, with hierarchical node names as ngspice saves them
proc rating::flatten {subcircuits instances prefix map} {
    variable kinds
    variable ignored
    set devices {}
    foreach words $instances {
        set name [lindex $words 0]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set global {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend global [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend global 0
            } else {
                lappend global $prefix$node
            }
        }
        if {$model in $ignored} {
            continue
        }
        if {[dict exists $kinds $model]} {
            lassign [dict get $kinds $model] kind terminals
            if {[llength $global] < [llength $terminals]} {
                error "$prefix$name has [llength $global] nodes, fewer than its [llength $terminals] terminals"
            }
            set connection {}
            foreach terminal $terminals node $global {
                if {$terminal ne ""} {
                    lappend connection $terminal $node
                }
            }
            lappend devices [list $prefix$name $kind $connection]
            continue
        }
        if {![dict exists $subcircuits $model]} {
            error "$prefix$name: no subcircuit or rated device named $model"
        }
        set ports [dict get $subcircuits $model ports]
        if {[llength $ports] != [llength $global]} {
            error "$prefix$name: $model has [llength $ports] ports, the instance [llength $global] nodes"
        }
        set inner [dict create]
        foreach port $ports node $global {
            dict set inner $port $node
        }
        lappend devices {*}[rating::flatten $subcircuits [dict get $subcircuits $model body] $prefix$name. $inner]
    }
    return $devices
}

# wrdata table of every vector; 'all' writes the scale twice, so the second copy is dropped
proc rating::read_table {path} {
    set table [clock::read_table $path]
    set times [dict get $table time]
    set rows [llength [dict get $table [lindex [dict keys $table] end]]]
    if {[llength $times] == 2 * $rows} {
        dict set table time [lmap {first second} $times {set first}]
    }
    return $table
}

# node voltages by node name; ground reads zero
proc rating::node_voltages {table} {
    set voltages [dict create]
    dict for {name values} $table {
        if {[regexp {^v_(.+)$} $name -> node]} {
            dict set voltages $node $values
        } elseif {$name ne "time" && ![string match i_* $name] && [string first # $name] < 0} {
            dict set voltages $name $values
        }
    }
    return $voltages
}

# largest magnitude across every pair of every device, inside and outside the steady window
proc rating::check {devices table from to} {
    variable pairs
    set times [dict get $table time]
    set voltages [rating::node_voltages $table]
    set zero [lrepeat [llength $times] 0.0]
    set results {}
    foreach device $devices {
        lassign $device name kind connection
        foreach pair [dict get $pairs $kind] {
            set waves {}
            foreach terminal $pair {
                set node [dict get $connection $terminal]
                if {$node eq "0"} {
                    lappend waves $zero
                } elseif {[dict exists $voltages $node]} {
                    lappend waves [dict get $voltages $node]
                } else {
                    error "$name: node $node of terminal $terminal is not in the table"
                }
            }
            set steady 0.0
            set peak 0.0
            set peak_time 0.0
            foreach time $times first [lindex $waves 0] second [lindex $waves 1] {
                set value [expr {abs($first - $second)}]
                if {$time >= $from && $time <= $to} {
                    set steady [expr {max($steady, $value)}]
                } elseif {$value > $peak} {
                    set peak $value
                    set peak_time $time
                }
            }
            lappend results [dict create device $name pair [join $pair ""] steady $steady peak $peak peak_time $peak_time]
        }
    }
    return $results
}

# the larger of each device pair's figures over several runs
proc rating::merge {runs} {
    set merged [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        if {[llength $run] != [llength $merged]} {
            error "runs of different netlists cannot be merged"
        }
        set index 0
        foreach result $run {
            set kept [lindex $merged $index]
            if {[dict get $result steady] > [dict get $kept steady]} {
                dict set kept steady [dict get $result steady]
            }
            if {[dict get $result peak] > [dict get $kept peak]} {
                dict set kept peak [dict get $result peak]
                dict set kept peak_time [dict get $result peak_time]
            }
            lset merged $index $kept
            incr index
        }
    }
    return $merged
}

proc rating::worst {results key} {
    set worst [lindex $results 0]
    foreach result $results {
        if {[dict get $result $key] > [dict get $worst $key]} {
            set worst $result
        }
    }
    return $worst
}

# steady window from one microsecond after por's last fall to the first supply step
proc rating::steady_window {table} {
    set times [dict get $table time]
    foreach column {xdut.por vdd} {
        if {![dict exists [rating::node_voltages $table] $column]} {
            error "the table has no $column"
        }
    }
    set voltages [rating::node_voltages $table]
    set por [dict get $voltages xdut.por]
    set release [clock::last_fall $times $por 1.0]
    if {$release eq "" || $release >= [lindex $times end]} {
        error "por was never released"
    }
    set from [expr {$release + 1e-6}]
    set to [line::departure $times [dict get $voltages vdd] $from 0.05]
    if {$to eq ""} {
        set to [lindex $times end]
    }
    if {$to <= $from} {
        error "no steady window after the release"
    }
    return [list $from $to]
}

proc rating::report {results} {
    variable limit
    set steady [rating::worst $results steady]
    set peak [rating::worst $results peak]
    set over 0
    foreach result $results {
        if {[dict get $result steady] > $limit} {
            incr over
            puts [format "steady over %.1f V: %s %s %.3f V" $limit [dict get $result device] [dict get $result pair] [dict get $result steady]]
        }
    }
    foreach result $results {
        if {[dict get $result peak] > $limit} {
            puts [format "transient over %.1f V: %s %s %.3f V at %.3f us" $limit [dict get $result device] \
                [dict get $result pair] [dict get $result peak] [expr {1e6 * [dict get $result peak_time]}]]
        }
    }
    puts [format "worst steady: %s %s" [dict get $steady device] [dict get $steady pair]]
    puts [format "worst transient: %s %s" [dict get $peak device] [dict get $peak pair]]
    puts [format "steady_max_v = %.4f" [dict get $steady steady]]
    puts [format "transient_max_v = %.4f" [dict get $peak peak]]
    puts "steady_over = $over"
    puts "devices = [llength [lsort -unique [lmap result $results {dict get $result device}]]]"
    return $over
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder $env(SIGNOFF_DIR)
    lassign [rating::parse [rating::netlist_lines [file join $folder run.sp]]] subcircuits top
    set devices [rating::flatten $subcircuits $top "" [dict create]]
    set tables [lsort [glob -nocomplain -directory $folder rating_*.txt]]
    if {![llength $tables]} {
        error "no rating tables in $folder"
    }
    set runs {}
    foreach path $tables {
        set table [rating::read_table $path]
        lappend runs [rating::check $devices $table {*}[rating::steady_window $table]]
    }
    rating::report [rating::merge $runs]
}
