# full-scale trim from the codes of a slow ramp at each trim word

namespace eval trim {
    variable words 32
    variable full_scale 1024
    variable last_code 1023
    variable rule "trim::pick takes the word of smallest full-scale error magnitude, the lower word on a tie"
}

proc trim::fail {message} {
    variable rule
    error "$message ($rule)"
}

# points of a ramp from start in steps of step up to full scale (1024 LSB), which it leaves out
proc trim::ramp_points {start step} {
    variable full_scale
    foreach {name value} [list start $start step $step] {
        if {![string is double -strict $value]} {
            fail "ramp $name '$value' is not a number"
        }
    }
    if {!($step > 0.0)} {
        fail "ramp step $step is not positive"
    }
    set span [expr {($full_scale - $start) / $step}]
    set points [expr {round($span)}]
    if {$points < 2 || abs($span - $points) > 1e-6} {
        fail "ramp from $start LSB in steps of $step LSB does not end at $full_scale LSB"
    }
    return $points
}

# last transition by counting the codes below the last code, for codes each taken at the
# middle of a ramp step, so the count sets the transition at a step boundary
proc trim::transition {codes start step} {
    variable last_code
    set below 0
    set index 0
    foreach code $codes {
        if {![regexp {^[0-9]+$} $code] || [scan $code %d] > $last_code} {
            fail "ramp point $index: '$code' is not a code of 0..$last_code"
        }
        if {[scan $code %d] < $last_code} {
            incr below
        }
        incr index
    }
    return [list [expr {$start + $step * $below}] $below]
}

# word_codes maps every word to its codes of the ramp. The word of smallest |error| wins, and
# of words with errors of the same magnitude the lower word wins, whatever the order of the list.
proc trim::pick {word_codes start step} {
    variable words
    variable last_code
    set points [ramp_points $start $step]
    if {[llength $word_codes] % 2} {
        fail "word list of [llength $word_codes] elements is not word and codes pairs"
    }

    # words and their codes
    set found [dict create]
    foreach {word codes} $word_codes {
        if {![regexp {^[0-9]+$} $word] || [scan $word %d] >= $words} {
            fail "trim word '$word' is not one of 0..[expr {$words - 1}]"
        }
        set word [scan $word %d]
        if {[dict exists $found $word]} {
            fail "trim word $word is given twice"
        }
        if {[llength $codes] != $points} {
            fail "trim word $word has [llength $codes] codes for a ramp of $points points"
        }
        if {[catch {transition $codes $start $step} result]} {
            error "trim word $word: $result"
        }
        dict set found $word $result
    }
    for {set word 0} {$word < $words} {incr word} {
        if {![dict exists $found $word]} {
            fail "trim word $word is missing"
        }
    }

    # smallest error, lower word on a tie
    set best {}
    for {set word 0} {$word < $words} {incr word} {
        lassign [dict get $found $word] transition below
        set error [expr {$transition - $last_code}]
        if {$best eq "" || abs($error) < abs($best_error) - 1e-9} {
            set best $word
            set best_error $error
            set best_below $below
        }
    }

    # beyond the ramp the count only bounds the error, and the pick would not be sound
    if {$best_below == 0 || $best_below == $points} {
        fail "trim word $best has its last transition outside the ramp from $start LSB"
    }
    return [list $best $best_error]
}
