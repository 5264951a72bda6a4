#!/usr/bin/env tclsh
# model_sine: block runs at the corner, then the model on a coherent near-full-scale sine

set tools [file dirname [info script]]
source [file join $tools model_params.tcl]
source [file join $tools model.tcl]
source [file join $tools sine_fit.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# 401 cycles in 4096 samples at 50 kS/s, -0.5 dBFS around mid-scale
set rate 50e3
set samples 4096
set cycles 401
set frequency [expr {$cycles * $rate / $samples}]
set amplitude [expr {0.4 * pow(10, -0.5 / 20)}]

if {[catch {
    set started [clock milliseconds]
    set params [model_params::corner [file join $folder blocks]]
    set block_minutes [expr {([clock milliseconds] - $started) / 60000.0}]

    set started [clock milliseconds]
    set codes [model::run [file join $folder model] $params -sine [list $amplitude 0.4 $frequency $samples] -seed 1]
    set quiet [model::run [file join $folder model_quiet] $params -sine [list $amplitude 0.4 $frequency $samples] -noise 0]
    set model_minutes [expr {([clock milliseconds] - $started) / 60000.0}]

    set fit [sine_fit::fit $codes $rate $frequency]
    set quiet_fit [sine_fit::fit $quiet $rate $frequency]
} message]} {
    puts stderr "model_sine: $message"
    exit 1
}

puts [format "frequency_hz = %.2f" $frequency]
puts [format "sndr_db = %.2f" [dict get $fit sinad_db]]
puts [format "enob = %.2f" [dict get $fit enob]]
puts [format "sndr_noiseless_db = %.2f" [dict get $quiet_fit sinad_db]]
puts [format "fit_amplitude_lsb = %.2f" [dict get $fit amplitude]]
puts [format "fit_offset_lsb = %.2f" [dict get $fit offset]]
puts [format "block_wall_minutes = %.2f" $block_minutes]
puts [format "model_wall_minutes = %.2f" $model_minutes]
