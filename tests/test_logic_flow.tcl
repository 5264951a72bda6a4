package require tcltest
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

source [file join [file dirname [info script]] .. tools logic_flow.tcl]
set cases [file join [file dirname [info script]] cases]

proc case {name} {
    return [measure::read_file [file join $::cases $name]]
}

# slack
test slack-known {setup and hold read with their signs} -body {
    set text [case logic_timing_good.log]
    list [logic_flow::slack $text setup] [logic_flow::slack $text hold]
} -result {0.4149569694196831 -0.1234}

test slack-garbled {an unreadable slack fails} -body {
    logic_flow::slack [case logic_timing_garbled.log] setup
} -returnCodes error -match glob -result {setup slack unreadable*}

test slack-missing {a log without its hold slack fails} -body {
    logic_flow::slack [case logic_timing_truncated.log] hold
} -returnCodes error -result {no single hold slack}

test slack-unconstrained {a timer with no path to judge fails} -body {
    logic_flow::slack "setup_slack = 1e+30\n" setup
} -returnCodes error -match glob -result {setup slack unreadable*}

test worst-orders {the worst of unequal slacks in both orders} -body {
    list [logic_flow::worst {0.4 -0.2}] [logic_flow::worst {-0.2 0.4}] [logic_flow::worst {0.3 0.15}]
} -result {-0.2 -0.2 0.15}

test worst-empty {no slack to judge fails} -body {
    logic_flow::worst {}
} -returnCodes error -result {no slack to take the worst of}

# parasitics
test annotation-dummy-loads {clock-tree dummy loads alone may lack parasitics} -body {
    logic_flow::check_annotation [case logic_timing_good.log]
} -result {}

test annotation-missing-net {a logic driver without parasitics fails} -body {
    logic_flow::check_annotation [case logic_timing_unannotated.log]
} -returnCodes error -result {_081_/X has no extracted parasitics}

test annotation-no-report {a log without the annotation report fails} -body {
    logic_flow::check_annotation "setup_slack = 0.4\nhold_slack = 0.1\n"
} -returnCodes error -result {no parasitic annotation report}

# routing
test route-known {violations of the last iteration} -body {
    logic_flow::route_violations [case logic_route_metrics.json] [case logic_route.log]
} -result 3

test route-disagree {metrics and log that disagree fail} -body {
    logic_flow::route_violations [case logic_route_metrics.json] \
        [string map {{= 3.} {= 0.}} [case logic_route.log]]
} -returnCodes error -result {route metrics give 3 violations and the route log 0}

test route-no-metric {metrics without the final count fail} -body {
    logic_flow::route_violations {{"detailedroute__route__drc_errors__iter:0": 37}} [case logic_route.log]
} -returnCodes error -result {route metrics hold no drc_errors}

test route-garbled {unreadable metrics fail} -body {
    logic_flow::route_violations [string range [case logic_route_metrics.json] 0 40] [case logic_route.log]
} -returnCodes error -result {route metrics unreadable}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
