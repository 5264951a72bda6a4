# IEEE 1241 four-parameter least-squares sine fit of a code record

namespace eval sine_fit {
    variable shortest 64
    variable iterations 30
    # convergence, as the phase change over the whole record that the last step made (rad)
    variable settled 1e-9
    # how far the fitted frequency may move from the one given, relative
    variable moved 1e-3
}

# solve the linear system a x = b by gaussian elimination with partial pivoting
proc sine_fit::solve {matrix vector} {
    set size [llength $vector]
    set rows [lmap row $matrix value $vector {concat $row $value}]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        set largest [lindex $rows $pivot $column]
        if {$largest == 0.0 || ![string is double -strict $largest]} {
            error "singular normal equations"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / $largest}]
            for {set k $column} {$k <= $size} {incr k} {
                lset rows $row $k [expr {[lindex $rows $row $k] - $factor * [lindex $rows $column $k]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $rows $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# least squares on the columns cos, sin, 1 and, with a frequency step, the derivative in omega
proc sine_fit::step {codes omega {cosine {}} {sine {}}} {
    set count [llength $codes]
    set size [expr {$cosine eq "" ? 3 : 4}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set n 0
    foreach code $codes {
        set angle [expr {$omega * $n}]
        set row [list [expr {cos($angle)}] [expr {sin($angle)}] 1.0]
        # the time axis is in records, so the fourth unknown is the phase step over the record
        if {$size == 4} {
            set time [expr {double($n) / $count}]
            lappend row [expr {$time * ($sine * [lindex $row 0] - $cosine * [lindex $row 1])}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set value [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $value * $code}]
            for {set j $i} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $value * [lindex $row $j]}]
            }
        }
        incr n
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset normal $i $j [lindex $normal $j $i]
        }
    }
    return [solve $normal $right]
}

proc sine_fit::check_record {codes range} {
    variable shortest
    if {[llength $range] != 2 || ![string is integer -strict [lindex $range 0]]
            || ![string is integer -strict [lindex $range 1]]} {
        error "code range '$range' is not two integers"
    }
    lassign $range lowest highest
    if {[llength $codes] < $shortest} {
        error "record of [llength $codes] samples, the fit needs at least $shortest"
    }
    set index 0
    foreach code $codes {
        if {![regexp {^-?[0-9]+$} $code]} {
            error "sample $index: '$code' is not a code"
        }
        if {$code < $lowest || $code > $highest} {
            error "sample $index: code $code outside $lowest..$highest"
        }
        if {$code == $lowest || $code == $highest} {
            error "sample $index: code $code, the record clips"
        }
        incr index
    }
}

proc sine_fit::fit {codes rate frequency args} {
    variable iterations
    variable settled
    variable moved
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    set range {0 1023}
    foreach {option value} $args {
        switch -- $option {
            -range {set range $value}
            default {error "unknown option '$option', expected -range"}
        }
    }
    foreach {name value} [list sample_rate $rate frequency $frequency] {
        if {![string is double -strict $value] || !($value > 0.0)} {
            error "$name '$value' is not a positive number"
        }
    }
    if {$frequency >= $rate / 2.0} {
        error "frequency $frequency is not below half the sample rate $rate"
    }
    check_record $codes $range
    set count [llength $codes]
    set codes [lmap code $codes {expr {double($code)}}]

    # three-parameter fit at the given frequency
    set pi [expr {acos(-1.0)}]
    set given [expr {2.0 * $pi * $frequency / $rate}]
    set omega $given
    lassign [step $codes $omega] cosine sine offset

    # iterate on frequency
    set done 0
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        lassign [step $codes $omega $cosine $sine] cosine sine offset phase_step
        set omega [expr {$omega + $phase_step / $count}]
        if {abs($omega - $given) > $moved * $given} {
            error "fitted frequency [expr {$omega * $rate / (2.0 * $pi)}] moved more than $moved\
                relative from the given $frequency, wrong frequency or no sine"
        }
        if {abs($phase_step) < $settled} {
            set done 1
            break
        }
    }
    if {!$done} {
        error "four-parameter fit did not converge in $iterations iterations"
    }
    lassign [step $codes $omega] cosine sine offset

    # residual and figures
    set sum 0.0
    set n 0
    foreach code $codes {
        set angle [expr {$omega * $n}]
        set residual [expr {$code - $cosine * cos($angle) - $sine * sin($angle) - $offset}]
        set sum [expr {$sum + $residual * $residual}]
        incr n
    }
    set residual_rms [expr {sqrt($sum / $count)}]
    set amplitude [expr {hypot($cosine, $sine)}]
    if {$residual_rms == 0.0} {
        error "record fits a sine exactly, so its sinad is not defined"
    }
    set sinad [expr {20.0 * log10($amplitude / sqrt(2.0) / $residual_rms)}]
    return [dict create \
        amplitude $amplitude \
        offset $offset \
        frequency [expr {$omega * $rate / (2.0 * $pi)}] \
        phase [expr {atan2(-$sine, $cosine)}] \
        residual_rms $residual_rms \
        sinad_db $sinad \
        enob [expr {($sinad - 1.76) / 6.02}]]
}
