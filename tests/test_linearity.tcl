#!/usr/bin/env tclsh
# known ramps for tools/linearity.tcl

source [file join [file dirname [info script]] .. tools linearity.tcl]

set failed 0
proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts "FAIL $message"
        incr ::failed
    } else {
        puts "pass $message"
    }
}
proc fails {script message} {
    check {[catch {uplevel 1 $script}]} $message
}

# an ideal 3-bit converter on a ramp of quarter-LSB steps from -0.5 LSB
proc ramp {thresholds start step count} {
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        set level [expr {$start + $k * $step}]
        set code 0
        foreach threshold $thresholds {
            if {$level >= $threshold} {
                incr code
            }
        }
        lappend codes $code
    }
    return $codes
}
set ideal [ramp {1 2 3 4 5 6 7} -0.5 0.25 36]
set transitions [linearity::transitions $ideal -0.5 0.25 3]
check {$transitions eq {1.0 2.0 3.0 4.0 5.0 6.0 7.0}} "ideal transitions at whole LSB ($transitions)"
set result [linearity::errors $transitions]
check {abs([linearity::worst [dict get $result dnl]]) < 1e-12} "ideal dnl is zero"
check {abs([dict get $result width] - 1.0) < 1e-12} "ideal code width is 1 LSB"

# code 3 wide by half an LSB, code 4 narrow by the same: dnl +0.5 then -0.5, inl +0.5 at transition 4
set skewed [ramp {1 2 3 4.5 5 6 7} -0.5 0.25 36]
set result [linearity::errors [linearity::transitions $skewed -0.5 0.25 3]]
check {abs([lindex [dict get $result dnl] 2] - 0.5) < 1e-12} "wide code reads dnl +0.5"
check {abs([lindex [dict get $result dnl] 3] + 0.5) < 1e-12} "narrow code reads dnl -0.5"
check {abs([lindex [dict get $result inl] 3] - 0.5) < 1e-12} "late transition reads inl +0.5"
check {abs([linearity::worst {0.2 -0.7 0.5}] + 0.7) < 1e-12} "worst keeps the sign of the larger negative"
check {abs([linearity::worst {-0.2 0.7 -0.5}] - 0.7) < 1e-12} "worst keeps the sign of the larger positive"

# a missing code
set missing [ramp {1 2 3 3 5 6 7} -0.5 0.25 36]
set result [linearity::errors [linearity::transitions $missing -0.5 0.25 3]]
check {[dict get $result missing] == 1} "one missing code found"

# bad input
fails {linearity::transitions [lrange $ideal 6 end] -0.5 0.25 3} "a ramp that misses code 0 fails"
fails {linearity::transitions [lreplace $ideal 9 9 x] -0.5 0.25 3} "a garbled code fails"
fails {linearity::transitions [lreplace $ideal 9 9 9] -0.5 0.25 3} "a code beyond the range fails"
fails {linearity::transitions $ideal -0.5 0 3} "a zero step fails"

puts "linearity tests, $failed failed"
exit [expr {$failed > 0}]
