#!/usr/bin/env tclsh
# the model's sndr at -0.5 dBFS over input frequency, coherent in 4096 samples at 50 kS/s

set tools [file dirname [info script]]
source [file join $tools model_params.tcl]
source [file join $tools model.tcl]
source [file join $tools sine_fit.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)
set rate 50e3
set samples 4096
set amplitude [expr {0.4 * pow(10, -0.5 / 20)}]

if {[catch {
    set params [model_params::corner [file join $folder blocks]]
    foreach cycles {13 101 401 1001 2003} {
        set frequency [expr {$cycles * $rate / $samples}]
        set codes [model::run [file join $folder model_$cycles] $params -sine [list $amplitude 0.4 $frequency $samples] -seed 1]
        set fit [sine_fit::fit $codes $rate $frequency]
        lappend results [format "sndr_%d_cycles_db = %.2f" $cycles [dict get $fit sinad_db]]
        lappend results [format "frequency_%d_cycles_hz = %.1f" $cycles $frequency]
    }
} message]} {
    puts stderr "model_sndr_frequency: $message"
    exit 1
}
puts [join $results \n]
