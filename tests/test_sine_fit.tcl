package require tcltest
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

source [file join [file dirname [info script]] .. tools sine_fit.tcl]

set pi [expr {acos(-1.0)}]
set rate 50000.0
set cycles 401
set samples 4096
set frequency [expr {$rate * $cycles / $samples}]
set backoff_db 0.5
set amplitude [expr {512.0 * pow(10.0, -$backoff_db / 20.0)}]
set phase 0.3

proc gaussian {} {
    return [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $::pi * rand())}]
}

# a 10-bit record of the sine plus seeded gaussian noise, rounded to codes; sets noise_power
proc record {sigma {amplitude {}} {cycles {}} {seed 11}} {
    if {$amplitude eq ""} {
        set amplitude $::amplitude
    }
    if {$cycles eq ""} {
        set cycles $::cycles
    }
    expr {srand($seed)}
    set codes {}
    set sum 0.0
    for {set n 0} {$n < $::samples} {incr n} {
        set noise [expr {$sigma * [gaussian]}]
        set sum [expr {$sum + $noise * $noise}]
        set value [expr {511.5 + $amplitude * sin(2.0 * $::pi * $cycles * $n / $::samples + $::phase) + $noise}]
        set code [expr {int(floor($value + 0.5))}]
        lappend codes [expr {min(max($code, 0), 1023)}]
    }
    set ::noise_power [expr {$sum / $::samples}]
    return $codes
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

test quantised-only {no added noise gives 6.02 N + 1.76 dB less the back-off} -body {
    set result [sine_fit::fit [record 0.0] $rate $frequency]
    near [dict get $result sinad_db] [expr {6.02 * 10 + 1.76 - $backoff_db}] 0.1
} -result ok

test quantised-parameters {amplitude, offset, frequency in Hz and phase of the record} -body {
    set result [sine_fit::fit [record 0.0] $rate $frequency]
    list [near [dict get $result amplitude] $amplitude 0.1] \
        [near [dict get $result offset] 511.5 0.05] \
        [near [dict get $result frequency] $frequency 1e-4] \
        [near [dict get $result phase] [expr {$phase - $pi / 2.0}] 1e-3]
} -result {ok ok ok ok}

test noise-known {one lsb rms of seeded noise gives the sndr of its power and the quantisation's} -body {
    set codes [record 1.0]
    set expected [expr {20.0 * log10($amplitude / sqrt(2.0) / sqrt($noise_power + 1.0 / 12.0))}]
    set result [sine_fit::fit $codes $rate $frequency]
    list [near [dict get $result sinad_db] $expected 0.1] \
        [near [dict get $result residual_rms] [expr {sqrt($noise_power + 1.0 / 12.0)}] 0.01] \
        [near [dict get $result enob] [expr {($expected - 1.76) / 6.02}] 0.02]
} -result {ok ok ok}

test noise-larger {four lsb rms reads about 12 dB below one lsb, so a factor of 2 shows} -body {
    set codes [record 4.0]
    set expected [expr {20.0 * log10($amplitude / sqrt(2.0) / sqrt($noise_power + 1.0 / 12.0))}]
    near [dict get [sine_fit::fit $codes $rate $frequency] sinad_db] $expected 0.1
} -result ok

test frequency-small-error {a frequency told 0.1 bin off is fitted back to the record's} -body {
    set told [expr {$rate * ($cycles + 0.1) / $samples}]
    near [dict get [sine_fit::fit [record 1.0] $rate $told] frequency] $frequency 1e-3
} -result ok

test frequency-wrong {400 cycles told while 401 are in the record is an error} -body {
    sine_fit::fit [record 1.0] $rate [expr {$rate * 400 / $samples}]
} -returnCodes error -match glob -result {fitted frequency * moved more than *}

test frequency-wrong-above {402 cycles told is an error too} -body {
    sine_fit::fit [record 1.0] $rate [expr {$rate * 402 / $samples}]
} -returnCodes error -match glob -result {fitted frequency * moved more than *}

test clipped {a sine beyond full scale clips and fails} -body {
    sine_fit::fit [record 1.0 530.0] $rate $frequency
} -returnCodes error -match glob -result {sample *: code * the record clips}

test clipped-once {a single code at 1023 fails} -body {
    set codes [record 1.0]
    lset codes 100 1023
    sine_fit::fit $codes $rate $frequency
} -returnCodes error -result {sample 100: code 1023, the record clips}

test clipped-range {the code range is an option, and its ends clip} -body {
    set codes [lmap code [record 1.0] {expr {$code + 1000}}]
    set fitted [dict get [sine_fit::fit $codes $rate $frequency -range {0 4095}] offset]
    lset codes 5 2023
    list [near $fitted 1511.5 0.1] \
        [catch {sine_fit::fit $codes $rate $frequency -range {1000 2023}} message] $message \
        [catch {sine_fit::fit $codes $rate $frequency} message] $message
} -result {ok 1 {sample 5: code 2023, the record clips} 1 {sample 0: code 1654 outside 0..1023}}

test short {a record of 10 samples fails} -body {
    sine_fit::fit [lrange [record 1.0] 0 9] $rate $frequency
} -returnCodes error -result {record of 10 samples, the fit needs at least 64}

test garbled {a garbled entry fails} -body {
    set codes [record 1.0]
    lset codes 2000 5x2
    sine_fit::fit $codes $rate $frequency
} -returnCodes error -result {sample 2000: '5x2' is not a code}

test fractional {a fractional entry is not a code} -body {
    set codes [record 1.0]
    lset codes 7 511.5
    sine_fit::fit $codes $rate $frequency
} -returnCodes error -result {sample 7: '511.5' is not a code}

test frequency-beyond-nyquist {a frequency at half the sample rate fails} -body {
    sine_fit::fit [record 1.0] $rate [expr {$rate / 2}]
} -returnCodes error -match glob -result {frequency * is not below half the sample rate *}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
