package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow flowlib.tcl]

test cpu-known {2 min 3.5 s and 10.25 s of the children, not the shell's own} -body {
    flow::cpu_seconds "0m0.010s 0m0.002s\n2m3.500s 0m10.250s"
} -result 133.75

test cpu-garbled {a times line without two figures must fail} -body {
    flow::cpu_seconds "0m0.010s 0m0.002s\n2m3.500s"
} -returnCodes error -match glob -result {unreadable times line*}

test cpu-missing {no times output must fail} -body {
    flow::cpu_seconds ""
} -returnCodes error -match glob -result {unreadable times output*}

set entry "violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 20.1, 31.5 ) - ( 20.3, 31.9 ) on Layer Metal2\n"

test route-clean {no violation in the metrics or the report} -body {
    flow::route_violations {{"detailedroute__route__drc_errors": 0, "detailedroute__route__wirelength": 5023}} ""
} -result 0

test route-counted {three violations, counted and listed} -body {
    flow::route_violations {"detailedroute__route__drc_errors": 3} [string repeat $entry 3]
} -result 3

test route-disagree {a report that lists fewer than the count must fail} -body {
    flow::route_violations {"detailedroute__route__drc_errors": 3} $entry
} -returnCodes error -result {the router counts 3 violations and its report lists 1}

test route-missing {metrics without the count must fail} -body {
    flow::route_violations {"detailedroute__route__wirelength": 5023} ""
} -returnCodes error -match glob -result {no count of routing violations*}

test slack-worst-orders {the lower slack of the two corners, whichever comes first} -body {
    set first [flow::slack "slack slow setup 12.5\nslack slow hold 0.30\nslack fast setup 20.0\nslack fast hold 0.12"]
    set second [flow::slack "slack fast setup 20.0\nslack fast hold 0.12\nslack slow setup 12.5\nslack slow hold 0.30"]
    list [dict get $first setup_slack_ns] [dict get $first hold_slack_ns] \
        [dict get $second setup_slack_ns] [dict get $second hold_slack_ns] [dict get $first hold_slack_slow_ns]
} -result {12.5 0.12 12.5 0.12 0.30}

test slack-negative {a negative slack is kept with its sign} -body {
    dict get [flow::slack "slack slow setup -1.5\nslack slow hold 0.3\nslack fast setup 2.0\nslack fast hold -0.02"] hold_slack_ns
} -result -0.02

test slack-missing-corner {no fast corner must fail} -body {
    flow::slack "slack slow setup 12.5\nslack slow hold 0.3"
} -returnCodes error -result {no setup slack at the fast corner}

test slack-untimed {an unconstrained corner must fail} -body {
    flow::slack "slack slow setup 1e+30\nslack slow hold 0.3\nslack fast setup 2.0\nslack fast hold 0.1"
} -returnCodes error -match glob -result {no timed path at slow for setup*}

test slack-garbled {a slack that is no number must fail} -body {
    flow::slack "slack slow setup nan\nslack slow hold 0.3\nslack fast setup 2.0\nslack fast hold 0.1"
} -returnCodes error -match glob -result {no timed path*}

cleanupTests
