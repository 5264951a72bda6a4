# static linearity of a converter from the codes of a fine ramp

namespace eval linearity {}

# transition k (code k-1 to k) of a ramp record, by counting the codes below k, in LSB
proc linearity::transitions {codes start step {bits 10}} {
    set top [expr {(1 << $bits) - 1}]
    if {![string is double -strict $start] || ![string is double -strict $step] || $step <= 0} {
        error "ramp start '$start' and step '$step' must be numbers, step positive"
    }
    set counts [lrepeat [expr {$top + 1}] 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "code '$code' is not an integer in 0..$top"
        }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    if {[lindex $counts 0] == 0 || [lindex $counts $top] == 0} {
        error "the ramp must reach both ends of the code range"
    }
    set below 0
    set result {}
    for {set code 1} {$code <= $top} {incr code} {
        incr below [lindex $counts [expr {$code - 1}]]
        lappend result [expr {$start + $step * $below}]
    }
    return $result
}

# dnl of codes 1 .. top-1 and inl of transitions 1 .. top, end-point fit, in LSB of the fit
proc linearity::errors {transitions} {
    set count [llength $transitions]
    if {$count < 3} {
        error "too few transitions"
    }
    set first [lindex $transitions 0]
    set width [expr {([lindex $transitions end] - $first) / ($count - 1)}]
    if {$width <= 0} {
        error "the transitions do not ascend"
    }
    set dnl {}
    set inl {}
    set index 0
    foreach transition $transitions {
        lappend inl [expr {($transition - $first) / $width - $index}]
        if {$index > 0} {
            lappend dnl [expr {($transition - $previous) / $width - 1}]
        }
        set previous $transition
        incr index
    }
    return [list dnl $dnl inl $inl width $width missing [llength [lsearch -all -exact [lmap value $dnl {expr {$value <= -1 + 1e-9}}] 1]]]
}

# the value farthest from zero, with its sign
proc linearity::worst {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
