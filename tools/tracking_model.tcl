#!/usr/bin/env tclsh
# the transistor input network's samples of a 4.9 kHz sine against the model's, at the same
# instants; the model's tracking delay comes from the tracking bench's small-signal run

set tools [file dirname [info script]]
source [file join $tools measure.tcl]
source [file join $tools model_params.tcl]
source [file join $tools model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set samples 16
set frequency [expr {401 * 50e3 / 4096}]
set amplitude [expr {0.4 * pow(10, -0.5 / 20)}]
set track_time [expr {2 / 600e3}]
set edge 2e-9

if {[catch {
    set params [model_params::corner [file join $folder blocks]]
    set sampled [file join $folder model sampled.txt]
    model::run [file join $folder model] $params -sine [list $amplitude 0.4 $frequency $samples] -noise 0 -sampled $sampled

    set instants {}
    set model_values {}
    foreach line [split [string trim [measure::read_file $sampled]] \n] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 2]]} {
            error "$sampled: unreadable line '$line'"
        }
        lappend instants [lindex $line 0]
        lappend model_values [lindex $line 2]
    }
    if {[llength $instants] != $samples} {
        error "$sampled holds [llength $instants] samples, expected $samples"
    }

    # trk high for two clocks before each instant, falling through it
    set points [list 0 0]
    foreach instant $instants {
        set rise [expr {$instant - $track_time}]
        lappend points $rise 0 [expr {$rise + $edge}] {{vdd}} [expr {$instant - $edge / 2}] {{vdd}} [expr {$instant + $edge / 2}] 0
    }
    set stop [expr {[lindex $instants end] + 1e-6}]

    set lines [list "tracking_samples at the model's instants" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach line [lrange [split [measure::read_file [file join $root benches tracking_samples.sp]] \n] 1 end] {
        if {[string trim $line] ne ".end"} {
            lappend lines $line
        }
    }
    lappend lines [format ".param amplitude=%.9e frequency=%.9e" $amplitude $frequency]
    lappend lines "vtrk trk_s 0 pwl([join [lmap point $points {format %s $point}]])"
    lappend lines ".control" "set num_threads=1" [format "tran 100n %.9e 0 50n" $stop]
    lappend lines "let plates = (512*v(b9) + 256*v(b8) + 128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0) + v(bd)) / 1024"
    # read just ahead of trk's falling edge, so that the switches' own charge is left out; the
    # model's sample stands for the same instant, 1.5 ns away on a slope of at most 12 mV/us
    set index 0
    foreach instant $instants {
        lappend lines [format "meas tran plates%d find plates at=%.12e" $index [expr {$instant - 0.75 * $edge}]]
        lappend lines "echo sample$index = \$&plates$index"
        incr index
    }
    lappend lines ".endc" ".end"
    set deck_folder [file join $folder network]
    file mkdir $deck_folder
    set file [open [file join $deck_folder run.sp] w]
    puts $file [join $lines \n]
    close $file
    cd $deck_folder
    set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $root
    set log [file join $deck_folder run.log]
    set failure [measure::log_failure $deck_folder]
    if {$failed || $failure ne ""} {
        error "network run failed: [expr {$failure ne "" ? $failure : "see $log"}]"
    }

    set worst 0.0
    set worst_ideal 0.0
    set sum 0.0
    foreach instant $instants model_value $model_values index [lsearch -all $instants *] {
        set network [measure::log_value $log sample$index]
        set ideal [expr {0.4 + $amplitude * sin(2 * acos(-1) * $frequency * $instant)}]
        set difference [expr {($network - $model_value) / $measure::lsb}]
        puts [format "sample%d_network_v = %.6f" $index $network]
        puts [format "sample%d_model_v = %.6f" $index $model_value]
        puts [format "sample%d_difference_lsb = %.3f" $index $difference]
        set sum [expr {$sum + $difference}]
        set worst [expr {max($worst, abs($difference))}]
        set worst_ideal [expr {max($worst_ideal, abs(($network - $ideal) / $measure::lsb))}]
    }
} message]} {
    puts stderr "tracking_model: $message"
    exit 1
}

puts [format "difference_mean_lsb = %.3f" [expr {$sum / $samples}]]
puts [format "difference_worst_lsb = %.3f" $worst]
puts [format "undelayed_worst_lsb = %.3f" $worst_ideal]
