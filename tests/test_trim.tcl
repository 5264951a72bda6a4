package require tcltest
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

source [file join [file dirname [info script]] .. tools trim.tcl]

set start 1012
set step 0.125

# codes of the ramp, taken at the middle of each step, for a last transition at transition LSB
proc ramp_codes {transition {start {}} {step {}}} {
    if {$start eq ""} {
        set start $::start
    }
    if {$step eq ""} {
        set step $::step
    }
    set points [expr {round((1024 - $start) / $step)}]
    set codes {}
    for {set k 0} {$k < $points} {incr k} {
        set level [expr {$start + ($k + 0.5) * $step}]
        lappend codes [expr {min(1023, 1023 + int(floor($level - $transition)))}]
    }
    return $codes
}

# all 32 words, each at least 2 LSB from the ideal unless named in chosen (word transition ...)
proc word_codes {chosen {start {}} {step {}}} {
    set result [dict create]
    for {set word 0} {$word < 32} {incr word} {
        set transition [expr {1013 + 0.25 * $word}]
        if {[dict exists $chosen $word]} {
            set transition [dict get $chosen $word]
        }
        dict set result $word [ramp_codes $transition $start $step]
    }
    return $result
}

proc reversed {word_codes} {
    set result {}
    foreach word [lreverse [dict keys $word_codes]] {
        lappend result $word [dict get $word_codes $word]
    }
    return $result
}

test transition-known {a transition 0.4 LSB high counts to the next step boundary} -body {
    trim::transition [ramp_codes 1023.4] $start $step
} -result {1023.375 91}

test transition-step {a coarser ramp from elsewhere gives its own count} -body {
    trim::transition [ramp_codes 1020.6 1000 0.25] 1000 0.25
} -result {1020.5 82}

test transition-noise {codes that toggle near the transition are counted, not searched} -body {
    set codes [ramp_codes 1023.0]
    lset codes 86 1023
    lset codes 88 1022
    lindex [trim::transition $codes $start $step] 0
} -result 1023.0

test high-loses {0.4 LSB high loses against 0.3 LSB low, in both orders} -body {
    set codes [word_codes {5 1023.4 20 1022.7}]
    list [trim::pick $codes $start $step] [trim::pick [reversed $codes] $start $step]
} -result {{20 -0.25} {20 -0.25}}

test low-loses {0.4 LSB low loses against 0.3 LSB high, in both orders} -body {
    set codes [word_codes {5 1023.3 20 1022.6}]
    list [trim::pick $codes $start $step] [trim::pick [reversed $codes] $start $step]
} -result {{5 0.25} {5 0.25}}

test low-loses-upper {the same with the words swapped} -body {
    set codes [word_codes {5 1022.6 20 1023.3}]
    list [trim::pick $codes $start $step] [trim::pick [reversed $codes] $start $step]
} -result {{20 0.25} {20 0.25}}

test tie-lower {a tie goes to the lower word, in both orders} -body {
    set high [word_codes {7 1023.3 21 1022.7}]
    set low [word_codes {7 1022.7 21 1023.3}]
    list [trim::pick $high $start $step] [trim::pick [reversed $high] $start $step] \
        [trim::pick $low $start $step] [trim::pick [reversed $low] $start $step]
} -result {{7 0.25} {7 0.25} {7 -0.25} {7 -0.25}}

test truncated {a list shorter than the ramp fails} -body {
    set codes [word_codes {5 1023.1}]
    dict set codes 12 [lrange [dict get $codes 12] 0 end-1]
    trim::pick $codes $start $step
} -returnCodes error -match glob -result {trim word 12 has 95 codes for a ramp of 96 points (*lower word on a tie)}

test longer {a list longer than the ramp fails} -body {
    set codes [word_codes {5 1023.1}]
    dict lappend codes 3 1023
    trim::pick $codes $start $step
} -returnCodes error -match glob -result {trim word 3 has 97 codes for a ramp of 96 points *}

test garbled {a garbled code fails} -body {
    set codes [word_codes {5 1023.1}]
    dict set codes 9 [lreplace [dict get $codes 9] 40 40 10x2]
    trim::pick $codes $start $step
} -returnCodes error -match glob -result {trim word 9: ramp point 40: '10x2' is not a code of 0..1023 *}

test fractional {a fractional code fails} -body {
    set codes [word_codes {5 1023.1}]
    dict set codes 9 [lreplace [dict get $codes 9] 40 40 1022.5]
    trim::pick $codes $start $step
} -returnCodes error -match glob -result {trim word 9: ramp point 40: '1022.5' is not a code *}

test missing {a missing word fails} -body {
    set codes [word_codes {5 1023.1}]
    dict unset codes 17
    trim::pick $codes $start $step
} -returnCodes error -match glob -result {trim word 17 is missing (trim::pick takes the word of smallest *)}

test outside {a word beyond 0..31 fails} -body {
    set codes [word_codes {5 1023.1}]
    dict set codes 32 [dict get $codes 5]
    trim::pick $codes $start $step
} -returnCodes error -match glob -result {trim word '32' is not one of 0..31 *}

test twice {a word given twice fails, also when spelled with a leading zero} -body {
    set codes [word_codes {5 1023.1}]
    list [catch {trim::pick [concat $codes [list 5 [dict get $codes 5]]] $start $step} message] $message \
        [catch {trim::pick [concat $codes [list 05 [dict get $codes 5]]] $start $step}]
} -match glob -result {1 {trim word 5 is given twice *} 1}

test outside-ramp {a pick whose transition the ramp does not cross fails} -body {
    set codes [dict create]
    for {set word 0} {$word < 32} {incr word} {
        dict set codes $word [ramp_codes [expr {1030 + $word}]]
    }
    trim::pick $codes $start $step
} -returnCodes error -match glob -result {trim word 0 has its last transition outside the ramp *}

test ramp-end {a ramp that does not end at full scale fails} -body {
    trim::pick [word_codes {5 1023.1}] 1012.1 $step
} -returnCodes error -match glob -result {ramp from 1012.1 LSB in steps of 0.125 LSB does not end at 1024 LSB *}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
