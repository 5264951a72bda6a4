package require tcltest
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

source [file join [file dirname [info script]] .. tools measure.tcl]
set cases [file join [file dirname [info script]] cases]
set lsb [expr {0.8 / 1024}]

# a wrdata table of frames {input code}: trk falls at 4 us into each 20 us frame, done is high
# from 15 us to 16.5 us, and code changes as done rises
proc frame_table {frames {vdd 1.2}} {
    set lines [list "time v(vin) trk done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0"]
    set code 0
    for {set step 0} {$step < 40 * [llength $frames]} {incr step} {
        set time [expr {$step * 0.5e-6}]
        set index [expr {$step / 40}]
        set within [expr {$step % 40}]
        lassign [lindex $frames $index] input next
        set trk [expr {$within < 8 ? $vdd : 0.0}]
        set done [expr {$within >= 30 && $within < 33 ? $vdd : 0.0}]
        if {$within == 30} {
            set code $next
        }
        set row [list $time $input $trk $done]
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        }
        lappend lines $row
    }
    set path [makeFile [join $lines \n] table.txt]
    return [measure::read_table $path]
}

proc centre {code} {
    return [expr {($code + 0.5) * $::lsb}]
}

test conversions-known {codes and inputs read back} -body {
    set table [frame_table [list [list [centre 16] 16] [list [centre 1008] 1008] [list [centre 583] 583]]]
    lmap conversion [measure::conversions $table 1.2] {lindex $conversion 2}
} -result {16 1008 583}

test conversions-input {input read at the sample} -body {
    set table [frame_table [list [list 0.1 128] [list 0.3 384]]]
    lmap conversion [measure::conversions $table 1.2] {format %.3f [lindex $conversion 1]}
} -result {0.100 0.300}

test conversions-bit-order {msb first, so 512 is not read as 1} -body {
    set table [frame_table [list [list [centre 512] 512] [list [centre 1] 1]]]
    lmap conversion [measure::conversions $table 1.2] {lindex $conversion 2}
} -result {512 1}

test conversions-read-while-done {the code is read during done, not after the next one moves} -body {
    set table [frame_table [list [list [centre 100] 100] [list [centre 900] 900]]]
    lindex [measure::conversions $table 1.2] 0 2
} -result 100

test error-centre {a code centre reads exactly zero} -body {
    expr {abs([measure::error_lsb [centre 441] 441]) < 1e-9}
} -result 1

test error-sign {a code above the input is a positive error} -body {
    format %.2f [measure::error_lsb [centre 441] 443]
} -result 2.00

test error-scale {one lsb is 0.78125 mV, not twice that} -body {
    format %.2f [measure::error_lsb 0.4 512]
} -result 0.50

test worst-both-orders {the larger magnitude wins in either order} -body {
    set a [list 0 [centre 100] 101]
    set b [list 0 [centre 200] 197]
    list [measure::worst_error [list $a $b]] [measure::worst_error [list $b $a]]
} -result {-3.0 -3.0}

test worst-positive {a positive worst keeps its sign} -body {
    set a [list 0 [centre 100] 102]
    set b [list 0 [centre 200] 199]
    list [measure::worst_error [list $a $b]] [measure::worst_error [list $b $a]]
} -result {2.0 2.0}

test worst-empty {no conversions fail} -body {
    measure::worst_error {}
} -returnCodes error -result {no conversions}

test descents-none {ascending codes in any visiting order} -body {
    measure::descents [list [list 0 0.7 900] [list 0 0.1 128] [list 0 0.4 512]]
} -result 0

test descents-counted {an equal and a lower code both count} -body {
    measure::descents [list [list 0 0.1 128] [list 0 0.2 128] [list 0 0.3 100] [list 0 0.4 512]]
} -result 2

test power-known {delivered power from source currents} -body {
    format %.3f [measure::power_uw {1.2 -10e-6 1.1 -1e-6}]
} -result 13.100

test power-sign {a sinking source lowers the total} -body {
    format %.3f [measure::power_uw {1.2 -10e-6 1.1 1e-6}]
} -result 10.900

test log-value {last printed value of a measure} -body {
    measure::log_value [file join $cases run_good.log] ivdd_avg
} -result -1.0e-05

test log-missing-name {an absent measure fails} -body {
    measure::log_value [file join $cases run_good.log] ivref_avg
} -returnCodes error -match glob -result {*has no value of ivref_avg}

test log-failed {a failed measure fails} -body {
    measure::log_value [file join $cases run_failed.log] ivdd_avg
} -returnCodes error -match glob -result {*is 'failed', not a number}

test log-absent {a missing log fails} -body {
    measure::log_value [file join $cases no_such.log] ivdd_avg
} -returnCodes error -match glob -result {no log at *}

test table-garbled {a field that is no number fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test table-short-row {a truncated row fails} -body {
    measure::read_table [file join $cases table_truncated.txt]
} -returnCodes error -match glob -result {*fields, expected 14}

test table-missing {a missing table fails} -body {
    measure::read_table [file join $cases no_such.txt]
} -returnCodes error -match glob -result {no table at *}

test conversions-undecided {a bit at mid supply fails} -body {
    set table [frame_table [list [list [centre 16] 16]]]
    lassign $table names rows
    set index [lsearch $names code4]
    set rows [lmap row $rows {lreplace $row $index $index 0.6}]
    measure::conversions [list $names $rows] 1.2
} -returnCodes error -match glob -result {code4 is 0.600 V*}

test conversions-open-done {a done that never falls fails} -body {
    set table [frame_table [list [list [centre 16] 16]]]
    lassign $table names rows
    measure::conversions [list $names [lrange $rows 0 31]] 1.2
} -returnCodes error -match glob -result {done rose at * and never fell}

# a pulse table: x high from 1 us to 3 us, a dip to -0.1 V at 5 us and a bump to 1.3 V at 7 us
proc pulse_table {{dip_first 1}} {
    set lines [list "time v(x) v(y)"]
    for {set step 0} {$step <= 100} {incr step} {
        set time [expr {$step * 0.1e-6}]
        set x [expr {$step >= 10 && $step < 30 ? 1.2 : 0.0}]
        set y 0.4
        if {$step == 50} {
            set y [expr {$dip_first ? -0.1 : 1.3}]
        }
        if {$step == 70} {
            set y [expr {$dip_first ? 1.3 : -0.1}]
        }
        lappend lines [list $time $x $y]
    }
    return [measure::read_table [makeFile [join $lines \n] pulse.txt]]
}

test extremes-known {lowest and highest in the window} -body {
    measure::extremes [pulse_table] y 0 10e-6
} -result {-0.1 1.3}

test extremes-both-orders {a bump before the dip reads the same} -body {
    measure::extremes [pulse_table 0] y 0 10e-6
} -result {-0.1 1.3}

test extremes-window {points outside the window are left out} -body {
    measure::extremes [pulse_table] y 0 6e-6
} -result {-0.1 0.4}

test extremes-empty {a window with no point fails} -body {
    measure::extremes [pulse_table] y 20e-6 30e-6
} -returnCodes error -match glob -result {no point of y between *}

# trk low from 1 to 3 us and from 5 to 7 us, a row every 0.1 us up to end
proc track_table {end} {
    set lines [list "time v(trk)"]
    for {set step 0} {$step <= $end} {incr step} {
        set low [expr {($step >= 10 && $step < 30) || ($step >= 50 && $step < 70)}]
        lappend lines [list [expr {$step * 0.1e-6}] [expr {$low ? 0.0 : 1.2}]]
    }
    return [measure::read_table [makeFile [join $lines \n] track.txt]]
}

test windows-known {each sampling to the next tracking} -body {
    lmap window [measure::conversion_windows [track_table 100] 1.2 10e-6] {lmap time $window {format %.4g $time}}
} -result {{9.5e-07 2.95e-06} {4.95e-06 6.95e-06}}

test windows-until {a sampling after until is left out} -body {
    lmap window [measure::conversion_windows [track_table 60] 1.2 4e-6] {lmap time $window {format %.4g $time}}
} -result {{9.5e-07 2.95e-06}}

test windows-open {a sampling that never ends fails} -body {
    measure::conversion_windows [track_table 60] 1.2 6e-6
} -returnCodes error -match glob -result {trk fell at * and never rose}

test windows-none {no sampling fails} -body {
    measure::conversion_windows [track_table 5] 1.2 1e-6
} -returnCodes error -result {trk never fell}

test logic-pwl-edges {rise then fall, each edge centred on its crossing} -body {
    lmap value [measure::logic_pwl [pulse_table] x 1.2 2e-9 10e-6] {format %.4g $value}
} -result {0 0 9.49e-07 0 9.51e-07 1.2 2.949e-06 1.2 2.951e-06 0 1e-05 0}

test logic-pwl-stop {edges after the end are left out} -body {
    lmap value [measure::logic_pwl [pulse_table] x 1.2 2e-9 2e-6] {format %.4g $value}
} -result {0 0 9.49e-07 0 9.51e-07 1.2 2e-06 1.2}

test logic-pwl-missing {an absent column fails} -body {
    measure::logic_pwl [pulse_table] z 1.2 2e-9 10e-6
} -returnCodes error -result {no column z in the table}

set sim_line "refbuf_loop ss_cold_bcs: phase_margin_deg=81.2, error_mv=0.01, q_one=1.08 and 7 more"
test sim-stopped-none {a run that printed figures has no error, even a figure named error_mv} -body {
    measure::sim_stopped $sim_line refbuf_loop ss_cold_bcs
} -result {}

test sim-stopped-known {a stopped run gives its error} -body {
    measure::sim_stopped "top_plate ss_cold_bcs: ngspice: Timestep too small" top_plate ss_cold_bcs
} -result {ngspice: Timestep too small}

test sim-stopped-corner {another corner's line is not taken} -body {
    measure::sim_stopped "top_plate ff_hot_low: ngspice: Timestep too small\ntop_plate ss_cold_bcs: top_min_mv=-12" top_plate ss_cold_bcs
} -result {}

test sim-stopped-missing {no line of the bench fails} -body {
    measure::sim_stopped "" tracking ss_cold_bcs
} -returnCodes error -result {no line of tracking at ss_cold_bcs}

test read-file-known {a file's text read back whole} -body {
    measure::read_file [makeFile "first line\nsecond line" read.txt]
} -result "first line\nsecond line\n"

test read-file-missing {a missing file fails} -body {
    measure::read_file [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no file *no_such_file.txt}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
