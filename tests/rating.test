package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. tools rating.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc cell_devices {name} {
    global cases
    lassign [rating::parse [rating::netlist_lines [file join $cases $name]]] subcircuits top
    rating::flatten $subcircuits $top "" [dict create]
}

proc figure {results device pair key} {
    foreach result $results {
        if {[dict get $result device] eq $device && [dict get $result pair] eq $pair} {
            return [dict get $result $key]
        }
    }
    error "no $device $pair"
}

test flatten-cell {four rated devices with hierarchical nodes, the wire load left out} -body {
    set devices [cell_devices rating_cell.sp]
    list [llength $devices] [lindex $devices 0]
} -result {4 {xdut.xmn mos {d out g in s 0 b 0}}}

test known-over {the nmos drain at 3.4 V is over, its gate and the pmos are not} -body {
    set results [rating::check [cell_devices rating_cell.sp] [rating::read_table [file join $cases rating_known.txt]] 0.5e-6 2e-6]
    list [near [figure $results xdut.xmn ds steady] 3.4 1e-9] [near [figure $results xdut.xmn gs steady] 1.0 1e-9] \
        [near [figure $results xdut.xmp gs steady] 2.4 1e-9] [near [figure $results xdut.xmp ds steady] 0.0 1e-9] \
        [near [figure $results xdut.xr ab steady] 0.4 1e-9] [near [figure $results xdut.xc ab steady] 3.0 1e-9]
} -result {1 1 1 1 1 1}

test known-transient {the 3.6 V sample before the window is a peak, not a steady value} -body {
    set results [rating::check [cell_devices rating_cell.sp] [rating::read_table [file join $cases rating_known.txt]] 0.5e-6 2e-6]
    set worst [rating::worst $results peak]
    list [dict get $worst device] [dict get $worst pair] [near [dict get $worst peak] 3.6 1e-9] \
        [near [dict get [rating::worst $results steady] steady] 3.4 1e-9]
} -result {xdut.xmp gs 1 1}

test report-counts {two nmos pairs over the limit, and none in a run under it} -body {
    set devices [cell_devices rating_cell.sp]
    set over [rating::check $devices [rating::read_table [file join $cases rating_known.txt]] 0.5e-6 2e-6]
    set under [rating::check $devices [rating::read_table [file join $cases rating_under.txt]] 0.5e-6 2e-6]
    set first [rating::report [rating::merge [list $under $over]]]
    set second [rating::report [rating::merge [list $over $under]]]
    list $first $second [rating::report $under]
} -output {*} -match glob -result {2 2 0}

test steady-window {from 1 us after the release to the first supply step} -body {
    lassign [rating::steady_window [rating::read_table [file join $cases rating_release.txt]]] from to
    list [near $from 3e-6 1e-12] [near $to 7e-6 1e-12]
} -result {1 1}

test missing-node {a device node that the run did not save must fail} -body {
    rating::check [cell_devices rating_cell.sp] [rating::read_table [file join $cases rating_missing.txt]] 0 1
} -returnCodes error -match glob -result {*node xdut.mid of terminal b is not in the table}

test garbled-table {a garbled table must fail} -body {
    rating::read_table [file join $cases rating_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test missing-table {a missing table must fail} -body {
    rating::read_table [file join $cases no_such_rating.txt]
} -returnCodes error -match glob -result {no waveform file*}

test unknown-device {a device of no known kind must fail} -body {
    cell_devices rating_unknown.sp
} -returnCodes error -match glob -result {*no subcircuit or rated device named sg13_lv_nmos}

test no-release {a run whose por never fell must fail} -body {
    rating::steady_window [rating::read_table [file join $cases rating_under.txt]]
} -returnCodes error -match glob -result {*has no xdut.por}

cleanupTests
