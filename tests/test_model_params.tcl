package require tcltest
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

source [file join [file dirname [info script]] .. tools model_params.tcl]
set cases [file normalize [file join [file dirname [info script]] cases]]

proc case {name} {
    return [file join $::cases model_params_$name.log]
}

# relative difference within a part in a million, for values of any size
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

test reference-known {vtap in volts, the buffer offset from millivolts with its sign} -body {
    set params [model_params::read_reference [case reference]]
    list [near [dict get $params vtap] 0.799973] [near [dict get $params buffer_offset] -2.01984e-4]
} -result {1 1}

test reference-taps {all 32 taps, ordered by word} -body {
    set params [model_params::read_reference [case reference]]
    list [dict size $params] [near [dict get $params vtap_0] 0.78348] [near [dict get $params vtap_31] 0.815434] \
        [expr {[dict get $params vtap_17] > [dict get $params vtap_16]}]
} -result {34 1 1 1}

test reference-apart {a vtap away from its own tap fails} -body {
    model_params::read_reference [case reference_apart]
} -returnCodes error -match glob -result {vtap 0.799873 V is not tap 16*}

test weights-known {femtofarads to farads, msb first, dummy last} -body {
    set params [model_params::read_weights [case weights]]
    list [dict keys $params] [near [dict get $params c9] 3.2358e-12] [near [dict get $params c0] 6.32e-15] \
        [near [dict get $params cd] 6.305e-15]
} -result {{c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cd} 1 1 1}

test weights-missing {a missing bit fails} -body {
    model_params::read_weights [case weights_missing]
} -returnCodes error -match glob -result {*has no value of b4_ff}

test hold-known {picofarads to farads, top and hold not swapped} -body {
    set params [model_params::read_hold [case hold]]
    list [near [dict get $params ctop] 6.7954e-12] [near [dict get $params chold] 6.7937e-12]
} -result {1 1}

test comparator-offset-known {millivolts to volts, sign kept} -body {
    near [dict get [model_params::read_comparator_offset [case comparator_offset]] comparator_offset] 5.66407e-4
} -result 1

test comparator-offset-outside {a trip point outside the bracket leaves no figure and fails} -body {
    model_params::read_comparator_offset [case comparator_offset_outside]
} -returnCodes error -match glob -result {*has no value of offset_mv}

test comparator-noise-known {microvolts to volts, not the figure in LSB} -body {
    near [dict get [model_params::read_comparator_noise [case comparator_noise]] comparator_noise] 1.36901e-4
} -result 1

test comparator-noise-nan {nan is not a number} -body {
    model_params::read_comparator_noise [case comparator_noise_nan]
} -returnCodes error -match glob -result {noise_uv in * is 'nan', not a finite number}

test reference-noise-known {microvolts to volts} -body {
    near [dict get [model_params::read_reference_noise [case reference_noise]] reference_noise] 9.81e-5
} -result 1

test residue-heavy {the heavy transition is the worse, vdac below its final value} -body {
    near [dict get [model_params::read_residue [case settling] [case settled]] residue] -6.3e-5
} -result 1

test residue-msb {the msb transition is the worse, vdac below while heavy is above} -body {
    near [dict get [model_params::read_residue [case settling_msb] [case settled]] residue] -1.2e-4
} -result 1

test residue-swapped {logs given the wrong way round fail} -body {
    model_params::read_residue [case settled] [case settling]
} -returnCodes error -match glob -result {*has no value of vdac_msb_v}

test tracking-known {nanoseconds to seconds, in order of the input} -body {
    set params [model_params::read_tracking [case tracking]]
    list [dict size $params] [near [dict get $params tracking_delay_0] 6.789e-9] [near [dict get $params tracking_delay_7] 7.1303e-9]
} -result {9 1 1}

test tracking-garbled {a garbled number fails} -body {
    model_params::read_tracking [case tracking_garbled]
} -returnCodes error -match glob -result {delay_ns_5 in * is '6.92x43', not a number}

test log-failure-found {an aborted run is named} -body {
    set place [makeDirectory settled]
    file copy -force [case failed] [file join $place run.log]
    measure::log_failure $place
} -match glob -result {settled: Error: Timestep too small*}

test log-failure-clean {a clean run gives nothing} -body {
    set place [makeDirectory settling]
    file copy -force [case settling] [file join $place run.log]
    measure::log_failure $place
} -result {}

test log-failure-trip {the offset deck's own error line counts} -body {
    set place [makeDirectory offset]
    file copy -force [case comparator_offset_outside] [file join $place run.log]
    measure::log_failure $place
} -match glob -result {offset: error: trip point outside*}

test cpu-times {cpu time from the shell's times, children's user and system} -body {
    set place [makeDirectory timed]
    makeFile "0m0.010000s 0m0.002000s\n1m2.500000s 0m0.500000s" cpu.txt $place
    model_params::cpu_of $place
} -result 63.0

test cpu-times-empty {an empty times file fails} -body {
    set place [makeDirectory untimed]
    makeFile "" cpu.txt $place
    model_params::cpu_of $place
} -returnCodes error -match glob -result {*is not the output of times}

# decks built from the project's benches, with stand-in models and cells
set env(SIGNOFF_HEADER) /models/header.spice
set env(SIGNOFF_NETLIST) /models/cells.spice
set env(PDK_ROOT) /pdk

test deck-settled {refbuf_step's circuit, the held frames and one control section} -body {
    set lines [dict get [model_params::decks settled] settled]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines end] \
        [llength [lsearch -all -regexp $lines {^\.control}]] [lsearch -inline $lines {.csparam*}]
} -result {{.include /models/header.spice} {.include /models/cells.spice} .end 1 {.csparam held=1}}

test deck-comparator-noise {the cells' own schematics dropped, shared inputs by whole path, kit cells added} -body {
    set lines [dict get [model_params::decks comparator_noise] comparator_noise]
    list [llength [lsearch -all $lines {.include *spice/dac.spice}]] \
        [llength [lsearch -all $lines ".include [file join $model_params::root benches comparator_inputs.spice]"]] \
        [llength [lsearch -all $lines {.include /pdk/ihp-sg13g2/*sg13g2_stdcell.spice}]] \
        [llength [lsearch -all $lines {noise v(sense_p, sense_n)*}]]
} -result {0 1 1 1}

test deck-unknown {an unknown run fails} -body {
    model_params::decks nothing
} -returnCodes error -result {no run nothing}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
