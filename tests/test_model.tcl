#!/usr/bin/env tclsh
# known answers of the real-number model with ideal blocks (tests/cases/model_ideal.txt)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model.tcl]

set failed 0
proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts "FAIL $message"
        incr ::failed
    } else {
        puts "pass $message"
    }
}

set folder [file join $root build model test]
file delete -force $folder
set ideal [model::read_params [file join $root tests cases model_ideal.txt]]
set lsb [expr {0.8 / 1024}]
set run 0
proc codes {params args} {
    model::run [file join $::folder run[incr ::run]] $params {*}$args
}
proc centres {codes} {
    lmap code $codes {expr {($code + 0.5) * $::lsb}}
}

# ideal converter reads the code of each centre
set levels {0 1 16 511 512 583 1008 1022 1023}
check {[codes $ideal -levels [centres $levels] -noise 0] eq $levels} "ideal codes at code centres"

# half the reference doubles every code
set half [dict replace $ideal vtap 0.4]
check {[codes $half -levels [list [expr {100.25 * $lsb}] [expr {200.25 * $lsb}]] -noise 0] eq {200 400}} "vtap 0.4 V doubles the codes"

# buffer offset raising vdac by 1/512 reads 512.5 LSB as 511
set high [dict replace $ideal buffer_offset [expr {0.8 / 512}]]
check {[codes $high -levels [centres 512] -noise 0] eq {511}} "buffer offset up moves codes down"

# a comparator offset of +1 LSB at the top plate keeps bits more readily: one code up
set up [dict replace $ideal comparator_offset $lsb]
set down [dict replace $ideal comparator_offset [expr {-$lsb}]]
check {[codes $up -levels [centres {300 700}] -noise 0] eq {301 701}} "comparator offset +1 LSB reads one code up"
check {[codes $down -levels [centres {300 700}] -noise 0] eq {299 699}} "comparator offset -1 LSB reads one code down"

# a residue that leaves vdac high after the heavy steps loses the msb near mid-scale
set late [dict replace $ideal residue 10e-3]
set early [dict replace $ideal residue -10e-3]
check {[codes $late -levels [centres 512] -noise 0] < 512} "positive residue reads 512 low"
check {[codes $early -levels [centres 512] -noise 0] >= 512} "negative residue keeps the msb"

# tracking delay of 1 us everywhere, against the sine at the delayed instant
set frequency [expr {401 * 50e3 / 4096}]
set delayed $ideal
foreach k {0 1 2 3 4 5 6 7 8} {
    dict set delayed tracking_delay_$k 1e-6
}
set sampled [file join $folder delayed.txt]
codes $delayed -sine [list 0.3 0.4 $frequency 8] -noise 0 -sampled $sampled
set file [open $sampled r]
set worst_delayed 0.0
set worst_now 0.0
foreach line [split [string trim [read $file]] \n] {
    lassign $line time input value
    set worst_delayed [expr {max($worst_delayed, abs($value - 0.4 - 0.3 * sin(2 * acos(-1) * $frequency * ($time - 1e-6))))}]
    set worst_now [expr {max($worst_now, abs($value - 0.4 - 0.3 * sin(2 * acos(-1) * $frequency * $time)))}]
}
close $file
check {$worst_delayed < 2e-6} "sample taken 1 us early, within 2 uV ([format %.2e $worst_delayed])"
check {$worst_now > 1e-3} "and not at the instant itself ([format %.2e $worst_now])"

# comparator noise of 1 LSB rms at the transition of 512: about half read 512, and at one
# sigma above it about 84%
set noisy [dict replace $ideal comparator_noise $lsb]
set at [codes $noisy -levels [lrepeat 300 [expr {512 * $lsb}]] -seed 7]
set above [codes $noisy -levels [lrepeat 300 [expr {513 * $lsb}]] -seed 8]
set share_at [expr {[llength [lsearch -all -exact [lmap code $at {expr {$code >= 512}}] 1]] / 300.0}]
set share_above [expr {[llength [lsearch -all -exact [lmap code $above {expr {$code >= 513}}] 1]] / 300.0}]
check {abs($share_at - 0.5) < 0.1} "noise: [format %.2f $share_at] at the transition"
check {abs($share_above - 0.5) < 0.1} "noise: [format %.2f $share_above] at the next transition"
set one_sigma [codes $noisy -levels [lrepeat 300 [expr {513 * $lsb}]] -seed 9]
set share [expr {[llength [lsearch -all -exact [lmap code $one_sigma {expr {$code >= 512}}] 1]] / 300.0}]
check {abs($share - 0.84) < 0.07} "noise: [format %.2f $share] reads 512 or more one sigma above its transition"
check {[codes $noisy -levels [lrepeat 20 [expr {512 * $lsb}]] -seed 7] eq [lrange $at 0 19]} "same seed, same codes"
check {[codes $noisy -levels [lrepeat 20 [expr {512 * $lsb}]] -seed 11] ne [lrange $at 0 19]} "other seed, other codes"

# kT/C: a temperature that puts 1 LSB rms on top less hold, with ctop and chold of 6.144 pF
set hot [dict replace $ideal temperature [expr {$lsb * $lsb * 6.144e-12 / (2 * 1.380649e-23) - 273.15}]]
set warm [codes $hot -levels [lrepeat 300 [expr {513 * $lsb}]] -seed 12]
set share [expr {[llength [lsearch -all -exact [lmap code $warm {expr {$code >= 512}}] 1]] / 300.0}]
check {abs($share - 0.84) < 0.07} "kT/C: [format %.2f $share] reads 512 or more one sigma above its transition"

# bad parameters
check {[catch {codes [dict remove $ideal ctop] -levels 0.1}]} "a missing parameter fails"
check {[catch {codes [dict replace $ideal vtap abc] -levels 0.1}]} "a garbled parameter fails"
set bad [file join $folder bad.txt]
set file [open $bad w]
puts $file "vtap 0.8"
close $file
check {[catch {exec vvp -n [file join $root build model model_run.vvp] +params=$bad +codes=[file join $folder c.txt] +levels=$bad 2>@1}]} "the model itself refuses an incomplete file"

puts "model tests, $failed failed"
exit [expr {$failed > 0}]
