#!/usr/bin/env tclsh
source [file join [file dirname [info script]] model.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic_bench]
}
file mkdir $folder

# ideal blocks: unit-weighted plates, the ladder at full scale, no offset, noise, residue or delay
set params [model::read_params [file join $root tests cases model_ideal.txt]]
set parameter_file [file join $folder ideal_params.txt]
model::write_params $parameter_file $params

# compile and run one bench, and return the value of its figure
proc bench {name sources figure args} {
    global folder
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete $image $log
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources >& [file join $folder $name.compile.log]}]} {
        puts stderr [exec cat [file join $folder $name.compile.log]]
        error "$name does not compile"
    }
    if {[catch {exec vvp -n $image {*}$args > $log 2>@1}]} {
        puts stderr [exec tail -n 20 $log]
        error "$name failed"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set values [regexp -all -line -inline "^$figure = (\\d+)$" $text]
    if {[llength $values] != 2} {
        puts stderr [exec tail -n 20 $log]
        error "$name printed no single $figure"
    }
    return [lindex $values 1]
}

if {[catch {
    set failures [bench logic_bench {tests/logic/logic_bench.sv model/conifer_adc_model.sv rtl/sar_logic.sv} \
        failures +params=$parameter_file]
    set unknowns [bench reset_test {tests/logic/reset_test.sv rtl/sar_logic.sv} reset_unknowns]
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
