# conversion readout from an ngspice wrdata table

namespace eval measure {
    variable lsb [expr {0.8 / 1024}]
}

proc measure::read_file {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# table with a header line of vector names, one row of numbers a time point
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }
    set names [lmap name [lindex $lines 0] {
        regsub {^v\((.*)\)$} $name {\1} name
        lindex [split $name .] end
    }]
    if {[string is double -strict [lindex $names 0]]} {
        error "$path has no header line"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path line $number: [llength $line] fields, expected [llength $names]"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $line
    }
    return [list $names $rows]
}

proc measure::column {table name} {
    lassign $table names rows
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "no column $name in the table"
    }
    return $index
}

# times at which a column crosses level, in the given direction (rise or fall)
proc measure::crossings {table name level direction} {
    lassign $table names rows
    set index [column $table $name]
    set found {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $index]
        if {$previous ne {}} {
            lassign $previous time0 value0
            set up [expr {$value0 < $level && $value >= $level}]
            set down [expr {$value0 > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous [list $time $value]
    }
    return $found
}

# linear interpolation of a column at a time
proc measure::value_at {table name time} {
    lassign $table names rows
    set index [column $table $name]
    set previous {}
    foreach row $rows {
        set t [lindex $row 0]
        set value [lindex $row $index]
        if {$t >= $time} {
            if {$previous eq {} || $t == $time} {
                return $value
            }
            lassign $previous t0 value0
            return [expr {$value0 + ($value - $value0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $value]
    }
    error "time $time is past the end of the table"
}

# first of a sorted list of times that is later than time, empty if none
proc measure::first_after {times time} {
    foreach candidate $times {
        if {$candidate > $time} {
            return $candidate
        }
    }
    return {}
}

# one entry a done pulse: {time input code}, the code read halfway through the pulse and the
# input read where the last trk fall before it ended tracking
proc measure::conversions {table vdd {bits {code9 code8 code7 code6 code5 code4 code3 code2 code1 code0}}} {
    set half [expr {$vdd / 2.0}]
    set rises [crossings $table done $half rise]
    set falls [crossings $table done $half fall]
    set samples [crossings $table trk $half fall]
    set result {}
    foreach rise $rises {
        set fall [first_after $falls $rise]
        if {$fall eq {}} {
            error "done rose at $rise and never fell"
        }
        set middle [expr {($rise + $fall) / 2.0}]
        set code 0
        foreach bit $bits {
            set level [value_at $table $bit $middle]
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                error "$bit is [format %.3f $level] V at $middle, neither 0 nor 1"
            }
            set code [expr {2 * $code + ($level > $half)}]
        }
        set sample {}
        foreach time $samples {
            if {$time < $rise} {
                set sample $time
            }
        }
        if {$sample eq {}} {
            error "done rose at $rise with no sample before it"
        }
        lappend result [list $rise [value_at $table vin $sample] $code]
    }
    return $result
}

# code minus the ideal v/LSB - 0.5, so an ideal converter is within 0.5 LSB
proc measure::error_lsb {input code} {
    variable lsb
    return [expr {$code - ($input / $lsb - 0.5)}]
}

proc measure::worst_error {conversions} {
    set worst {}
    foreach conversion $conversions {
        lassign $conversion time input code
        set error [error_lsb $input $code]
        if {$worst eq {} || abs($error) > abs($worst)} {
            set worst $error
        }
    }
    if {$worst eq {}} {
        error "no conversions"
    }
    return $worst
}

# codes that fail to rise with the input
proc measure::descents {conversions} {
    set sorted [lsort -real -index 1 $conversions]
    set count 0
    set previous {}
    foreach conversion $sorted {
        set code [lindex $conversion 2]
        if {$previous ne {} && $code <= $previous} {
            incr count
        }
        set previous $code
    }
    return $count
}

# ngspice reports source currents as flowing into the positive node, so delivered power is minus v*i
proc measure::power_uw {supplies} {
    set total 0.0
    foreach {volts amperes} $supplies {
        set total [expr {$total - $volts * $amperes}]
    }
    return [expr {$total * 1e6}]
}

# 'name = number' of a .meas in an ngspice log, the last one printed
proc measure::log_value {path name} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq {}} {
        error "$path has no value of $name"
    }
    if {![string is double -strict $found]} {
        error "$name in $path is '$found', not a number"
    }
    return $found
}

# from each fall of trk (sampling) before until to its next rise (tracking again after the last
# decision); a run may end while it samples a frame that it does not convert
proc measure::conversion_windows {table vdd until} {
    set half [expr {$vdd / 2.0}]
    set releases [crossings $table trk $half rise]
    set windows {}
    foreach sample [crossings $table trk $half fall] {
        if {$sample > $until} break
        set release [first_after $releases $sample]
        if {$release eq {}} {
            error "trk fell at $sample and never rose"
        }
        lappend windows [list $sample $release]
    }
    if {![llength $windows]} {
        error "trk never fell"
    }
    return $windows
}

# lowest and highest value of a column over a window of time, ends included
proc measure::extremes {table name from to} {
    lassign $table names rows
    set index [column $table $name]
    set low {}
    set high {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $from || $time > $to} continue
        set value [lindex $row $index]
        if {$low eq {} || $value < $low} {
            set low $value
        }
        if {$high eq {} || $value > $high} {
            set high $value
        }
    }
    if {$low eq {}} {
        error "no point of $name between $from and $to"
    }
    return [list $low $high]
}

# pwl points that copy a logic column up to stop, each crossing of vdd/2 redrawn as an edge of
# width centred on it
proc measure::logic_pwl {table name vdd width stop} {
    set half [expr {$vdd / 2.0}]
    set start [value_at $table $name 0]
    set level [expr {$start > $half ? $vdd : 0.0}]
    set edges {}
    foreach time [crossings $table $name $half rise] {
        lappend edges [list $time $vdd]
    }
    foreach time [crossings $table $name $half fall] {
        lappend edges [list $time 0.0]
    }
    set points [list 0 $level]
    set last 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time next
        if {$time + $width / 2.0 >= $stop} break
        set begin [expr {$time - $width / 2.0}]
        if {$begin <= $last} {
            error "$name has edges closer than $width at $time"
        }
        lappend points $begin $level [expr {$time + $width / 2.0}] $next
        set last [expr {$time + $width / 2.0}]
        set level $next
    }
    lappend points $stop $level
    return $points
}

# the error of a run that signoff sim reports as stopped in its 'BENCH CORNER: ...' line, or
# nothing for a run that printed figures; the figures themselves are read from the run's log,
# because the line shortens a figure printed many times and leaves out the rest
proc measure::sim_stopped {text bench corner} {
    set prefix "$bench $corner: "
    foreach line [split $text \n] {
        if {[string first $prefix $line] != 0} {
            continue
        }
        set body [string range $line [string length $prefix] end]
        if {[regexp {^ngspice: } $body]} {
            return $body
        }
        return ""
    }
    error "no line of $bench at $corner"
}

# the first error of a run's log, or nothing
proc measure::log_failure {place} {
    set log [file join $place run.log]
    set text [expr {[file readable $log] ? [read_file $log] : ""}]
    if {$text eq ""} {
        return "[file tail $place]: no log"
    }
    foreach pattern {{(?m)^\s*(Error|Fatal)\M.*$} {Timestep too small.*} {simulation\(s\) aborted}} {
        if {[regexp -nocase $pattern $text found]} {
            return "[file tail $place]: [string range $found 0 160]"
        }
    }
    return ""
}

# a variable that signoff or the machine must set
proc measure::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}
