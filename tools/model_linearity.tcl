#!/usr/bin/env tclsh
# dnl and inl of the model on a fine ramp, noise off, with the dac weights, ladder, buffer and
# comparator of one mismatch sample

set tools [file dirname [info script]]
source [file join $tools measure.tcl]
source [file join $tools model_params.tcl]
source [file join $tools model.tcl]
source [file join $tools linearity.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]

# eighth-LSB steps from 20 LSB below zero to 20 LSB above full scale, so that both ends are
# reached with a comparator offset of 4 sigma
set start -20.0
set step 0.125
set stop 1044.0

if {[catch {
    set params [model_params::sample [file join $folder blocks] {}]
    # a static ramp: settling, tracking and comparator noise play no part
    foreach name {residue comparator_noise tracking_delay_0 tracking_delay_1 tracking_delay_2
        tracking_delay_3 tracking_delay_4 tracking_delay_5 tracking_delay_6 tracking_delay_7
        tracking_delay_8} {
        if {![dict exists $params $name]} {
            dict set params $name 0.0
        }
    }
    set levels {}
    for {set k 0} {$start + $k * $step <= $stop} {incr k} {
        lappend levels [expr {($start + $k * $step) * $measure::lsb}]
    }
    set codes [model::run [file join $folder model] $params -levels $levels -noise 0]
    set result [linearity::errors [linearity::transitions $codes $start $step]]

    # per-code table for the datasheet's plot
    set file [open [file join $folder dnl_inl.txt] w]
    foreach dnl [dict get $result dnl] inl [lrange [dict get $result inl] 1 end] code [lsearch -all [dict get $result dnl] *] {
        puts $file [format "%d %.4f %.4f" [expr {$code + 1}] $dnl $inl]
    }
    close $file
} message]} {
    puts stderr "model_linearity: $message"
    exit 1
}

puts [format "dnl_worst_lsb = %.3f" [linearity::worst [dict get $result dnl]]]
puts [format "inl_worst_lsb = %.3f" [linearity::worst [dict get $result inl]]]
puts [format "missing_codes = %d" [dict get $result missing]]
puts [format "code_width_lsb = %.4f" [dict get $result width]]
