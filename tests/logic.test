package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file join $here ..]
set cases [file join $here cases]
source [file join $root benches logiclib.tcl]

set folder [file join $root build tests logic]
file mkdir $folder

proc result {best code {failures 0}} {
    dict create best $best code $code window 4096 failures $failures
}

test parse-result {the one result line of a run} -body {
    set result [logic::parse_result "search 0: code 13\nresult best=13 code=12 window=4096 failures=2\n"]
    list [dict get $result best] [dict get $result code] [dict get $result failures]
} -result {13 12 2}

test parse-garbled {a result line with a field that is no number must fail} -body {
    logic::parse_result "result best=13 code=x window=4096 failures=0"
} -returnCodes error -match glob -result {unreadable result line*}

test parse-missing {a run without its result line must fail} -body {
    logic::parse_result "search 0: code 13 at 1.9963 MHz"
} -returnCodes error -result {0 result lines in the run, not 1}

test parse-fatal {a fatal line fails even beside a result} -body {
    logic::parse_result "FATAL: no parameter file\nresult best=13 code=13 window=4096 failures=0"
} -returnCodes error -match glob -result {run reported*}

test worst-error-orders {largest distance from the best code, below or above, in both orders} -body {
    list [logic::worst_error [list [result 10 6] [result 10 12]]] \
        [logic::worst_error [list [result 10 12] [result 10 6]]] \
        [logic::worst_error [list [result 10 11] [result 30 27]]] \
        [logic::worst_error [list [result 30 27] [result 10 11]]]
} -result {4 4 3 3}

test worst-error-hung {a run that found no code counts as far off} -body {
    logic::worst_error [list [result 10 10] [result 10 -1]]
} -result 64

test failures-sum {failures add up over the runs} -body {
    logic::failures [list [result 1 1 2] [result 1 1 0] [result 1 1 3]]
} -result 5

test failures-empty {no runs must fail} -body {
    logic::failures {}
} -returnCodes error -result {no results to judge}

# 1.8 MHz rising by 0.8 % a code: code 13 is 1.9963 MHz and code 14 is 2.0122 MHz
set binary [file join $folder tb_geometric]
logic::compile $binary trim_search_tb [list [file join $root benches logic_tb.sv] \
    [file join $root rtl trim_search.sv] [file join $cases geometric_clock.sv]] {WINDOW_LOG2 12}

test search-known {the search lands on code 13, the highest code at or below 2.008 MHz} -body {
    set result [logic::parse_result [logic::simulate $binary [list +parameters=[file join $cases geometric_clock.txt]]]]
    list [dict get $result best] [dict get $result code] [dict get $result failures]
} -result {13 13 0}

test search-missing-parameters {a run without its parameter file must fail} -body {
    logic::simulate $binary [list +parameters=[file join $cases no_such_file.txt]]
} -returnCodes error -match glob -result {*no parameter file*}

test search-garbled-parameters {a parameter file with an unknown name must fail} -body {
    logic::simulate $binary [list +parameters=[file join $cases geometric_garbled.txt]]
} -returnCodes error -match glob -result {*unknown parameter slope*}

test compile-missing {a missing source must fail} -body {
    logic::compile [file join $folder tb_none] trim_search_tb [list [file join $cases no_such_file.sv]] {}
} -returnCodes error -match glob -result {no source file*}

proc reset_count {args} {
    global root folder
    set ::env(SIGNOFF_DIR) [file join $folder reset]
    set output [exec tclsh [file join $root benches reset.tcl] {*}$args]
    regexp -line {^unknown_outputs = (\d+)$} $output -> count
    return $count
}

test reset-clean {trim_search leaves no output unknown} -body {
    reset_count
} -result 0

test reset-unknown {registers without a reset are counted} -body {
    expr {[reset_count [file join $cases trim_search_no_reset.sv]] > 100}
} -result 1

file delete -force $folder
cleanupTests
