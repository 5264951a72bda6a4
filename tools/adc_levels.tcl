#!/usr/bin/env tclsh
# adc_levels as four ngspice runs of three frames from reset, one thread each, run in parallel.
# Each run's first frame carries the level visited before its two counted levels, so every
# level keeps its predecessor of the order 16, 1008, 158, 866, 299, 725, 441, 583.
# The whole-converter runs co-simulate the logic's rtl. At typ, where power is judged, the
# kit-cell logic runs alone beside them over the same frame, with a timed stand-in for the
# comparator, and its supply power is added to the converter's. The other corners print the
# analog part alone.
# The model's block runs go beside the whole-converter runs, and the model then converts the
# same frames from reset, for model_difference_lsb. benches/trip_point.sp runs beside them too,
# and adc_levels prints its in-situ trip points for their own rows.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] model_params.tcl]

set root [pwd]
set folder [measure::environment SIGNOFF_DIR]
set header [measure::environment SIGNOFF_HEADER]
set netlist [measure::environment SIGNOFF_NETLIST]
set vdd [measure::environment SIGNOFF_VDD]
set vref [measure::environment SIGNOFF_VREF]
set stdcells [file join [measure::environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set corner [measure::environment SIGNOFF_CORNER]
set runs {{16 16 1008} {1008 158 866} {866 299 725} {725 441 583}}

# deck lines after the title, with whole paths for includes and the compiled rtl, less .end
proc deck_body {name} {
    set body [lrange [split [measure::read_file [file join $::root benches $name]] \n] 1 end]
    return [lmap line $body {
        if {[regexp {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] ne "absolute"} {
            set line ".include [file join $::root $path]"
        }
        if {[regexp {sim_args=\["([^"]+)"\]} $line -> path] && [file pathtype $path] ne "absolute"} {
            set line [string map [list "\"$path\"" "\"[file join $::root $path]\""] $line]
        }
        if {[string trim $line] eq ".end"} continue
        set line
    }]
}

# copy a run's output into its log, and note when it ends
proc collect {place channel log} {
    puts -nonewline $log [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            lappend ::failures "[file tail $place] exited with an error"
        }
        close $log
        lappend ::finished $place
        incr ::running -1
    }
}

proc launch {place lines {command {ngspice -b run.sp}}} {
    file mkdir $place
    if {[llength $lines]} {
        set file [open [file join $place run.sp] w]
        puts $file [join $lines \n]
        close $file
    }
    cd $place
    set channel [open "|$command 2>@1" r]
    cd $::root
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $place $channel [open [file join $place run.log] w]]
    incr ::running
}

proc wait_all {} {
    while {$::running > 0} {
        vwait ::running
    }
}

proc check_log {place} {
    set failure [measure::log_failure $place]
    if {$failure ne ""} {
        lappend ::failures $failure
    }
}

proc give_up {} {
    if {[llength $::failures]} {
        puts stderr [join $::failures \n]
        exit 1
    }
}

set failures {}
set finished {}
set running 0

# A whole-converter run that stops on the time step is run again beside the others with the next
# of these option sets, each of which moves every time step.
set run_options {
    {}
    {{tran 100n 74u} {tran 100n 74u 0 50n}}
    {{reltol=1e-4 rshunt} {reltol=1e-4 chgtol=2e-14 rshunt}}
}

# a deck's lines with each 'from' replaced by its 'to'; a 'from' that the deck lacks is an error
proc changed {name lines changes} {
    foreach {from to} $changes {
        if {[lsearch -glob $lines "*$from*"] < 0} {
            error "$name has no '$from' to change"
        }
        set lines [lmap line $lines {string map [list $from $to] $line}]
    }
    return $lines
}

proc run_lines {index attempt} {
    set levels [lindex $::runs $index]
    set params [lmap code $levels name {level0 level1 level2} {format "%s=%.9e" $name [expr {($code + 0.5) * $measure::lsb}]}]
    set lines [changed adc_levels.sp $::body [lindex $::run_options $attempt]]
    return [list "adc_levels run $index, levels $levels, option set $attempt" ".include $::header" ".include $::netlist" ".include $::stdcells" {*}$lines ".param [join $params]" ".end"]
}

# whole converter, logic co-simulated
set started [clock milliseconds]
set body [deck_body adc_levels.sp]
set run_place {}
set run_attempt {}
foreach index {0 1 2 3} {
    dict set run_place $index [file join $folder run$index]
    dict set run_attempt $index 0
    launch [dict get $run_place $index] [run_lines $index 0]
}

# the model's block runs at this corner, beside the whole-converter runs
set blocks [file join $folder blocks]
file mkdir $blocks
set file [open [file join $blocks blocks.tcl] w]
puts $file [list source [file join $root tools model_params.tcl]]
puts $file [list model_params::corner $blocks]
close $file
launch $blocks {} {tclsh blocks.tcl}

# the in-situ trip points for their own rows, beside the other runs
set trip_place [file join $folder trip]
launch $trip_place [list "adc_levels trip_point at $corner" ".include $header" ".include $netlist" ".include $stdcells" {*}[deck_body trip_point.sp] .end]

# A logic run that stops on the time step at a clock edge is run again with the next of these
# option sets, in this order, and the first that reaches the end gives the power. Which run
# stops changes with the option set, and runs that reached the end agreed within 1%.
set option_sets {
    {}
    {{tran 10n 32.5u 0 100n} {tran 10n 32.5u 0 20n}}
    {{vntol=5e-5 abstol=1e-11} {vntol=1e-6 abstol=1e-12}}
    {{method=gear} {method=trap}}
}
proc logic_lines {changes} {
    set lines [changed adc_levels_logic.sp [deck_body adc_levels_logic.sp] $changes]
    return [list "adc_levels logic run" ".include $::header" ".include $::stdcells" {*}$lines]
}

# a stopped logic run is judged from its log below, not by its exit
proc forgive {place} {
    set ::failures [lsearch -all -inline -not -exact $::failures "[file tail $place] exited with an error"]
}

# the comparator's edges in a whole-converter run, as sources for the logic alone
proc edge_sources {place} {
    set table [measure::read_table [file join $place adc_levels.txt]]
    set sources {}
    foreach name {cmp rdy} {
        set points [measure::logic_pwl $table $name $::vdd 1e-9 $::logic_stop]
        lappend sources "v$name ${name}_s 0 pwl([join $points])"
    }
    return $sources
}

# kit-cell logic alone on run 0's edges, started as soon as run 0 ends
set logic [expr {$corner eq "typ"}]
set logic_stop 32.5e-6
set logic_place [file join $folder logic]
set logic_started 0
set handled {}
while {$running > 0} {
    vwait ::running
    foreach index {0 1 2 3} {
        set place [dict get $run_place $index]
        if {$place ni $finished || $place in $handled} continue
        lappend handled $place
        set log [file join $place run.log]
        set stopped [expr {[file readable $log] && [regexp -nocase {timestep too small} [measure::read_file $log]]}]
        set attempt [dict get $run_attempt $index]
        if {$stopped && $attempt + 1 < [llength $run_options]} {
            forgive $place
            puts "run $index stopped on the time step with option set $attempt, see [file tail $place]/run.log"
            incr attempt
            dict set run_attempt $index $attempt
            dict set run_place $index [file join $folder run${index}_options$attempt]
            launch [dict get $run_place $index] [run_lines $index $attempt]
        }
    }
    set run0 [dict get $run_place 0]
    if {$logic && !$logic_started && $run0 in $finished && [measure::log_failure $run0] eq ""} {
        set logic_sources [edge_sources $run0]
        launch $logic_place [list {*}[logic_lines {}] {*}$logic_sources .end]
        set logic_started 1
    }
}
set wall [expr {([clock milliseconds] - $started) / 60000.0}]
if {$logic_started} {
    forgive $logic_place
}
foreach index {0 1 2 3} {
    check_log [dict get $run_place $index]
    puts "run${index}_option_set = [dict get $run_attempt $index]"
}
check_log $trip_place
give_up

if {$logic} {
    set number 0
    while {[measure::log_failure $logic_place] ne ""} {
        puts "logic run stopped with option set $number, see [file tail $logic_place]/run.log"
        incr number
        if {$number >= [llength $option_sets]} {
            lappend failures "logic run stopped with every option set"
            break
        }
        set logic_place [file join $folder logic_options$number]
        launch $logic_place [list {*}[logic_lines [lindex $option_sets $number]] {*}$logic_sources .end]
        wait_all
        forgive $logic_place
    }
    give_up
    puts "logic_option_set = $number"
    set logic_log [file join $logic_place run.log]
    set logic_code [measure::log_value $logic_log logic_code]
    set logic_done [measure::log_value $logic_log logic_done]
    set run0_code [lindex [measure::conversions [measure::read_table [file join $run0 adc_levels.txt]] $vdd] 0 2]
    if {$logic_code != $run0_code || $logic_done != 1} {
        error "the kit-cell logic gave code $logic_code and done $logic_done on the edges of run 0, which converted to $run0_code"
    }
    set logic_power [measure::power_uw [list $vdd [measure::log_value $logic_log ilogic_avg]]]
}

# conversions, top-plate excursions and power
set conversions {}
set analog_power 0.0
set cpu 0.0
set top_low {}
set top_high {}
foreach index {0 1 2 3} {
    set place [dict get $run_place $index]
    set log [file join $place run.log]
    set table [measure::read_table [file join $place adc_levels.txt]]
    set found [measure::conversions $table $vdd]
    if {[llength $found] != 3} {
        error "run$index gave [llength $found] conversions, expected 3"
    }
    lappend conversions {*}$found

    # from sampling to tracking again after the last decision
    foreach window [measure::conversion_windows $table $vdd [lindex $found end 0]] {
        lassign [measure::extremes $table top {*}$window] low high
        if {$top_low eq {} || $low < $top_low} {
            set top_low $low
        }
        if {$top_high eq {} || $high > $top_high} {
            set top_high $high
        }
    }

    set supplies [list $vdd [measure::log_value $log ivdd_avg] $vref [measure::log_value $log ivref_avg]]
    set analog_power [expr {$analog_power + [measure::power_uw $supplies] / 4.0}]
    set cpu [expr {$cpu + [measure::log_value $log {Total analysis time \(seconds\)}] / 60.0}]
}
if {$logic} {
    set cpu [expr {$cpu + [measure::log_value $logic_log {Total analysis time \(seconds\)}] / 60.0}]
}

# the in-situ trip points; the model does not take them (design notes)
set trip_log [file join $trip_place run.log]
set trips {}
foreach name {trip16_mv trip511_mv trip512_mv trip1008_mv trip_worst_mv trip_spread_mv} {
    lappend trips $name [model_params::figure $trip_log $name]
}

# the model at this corner on the same frames, from reset as each run
set params [model::read_params [file join $blocks model_params.txt]]
set model_codes {}
foreach levels $runs index {0 1 2 3} {
    set inputs [lmap code $levels {expr {($code + 0.5) * $measure::lsb}}]
    lappend model_codes {*}[model::run [file join $folder model$index] $params -levels $inputs -seed [expr {$index + 1}]]
}

# conversions 0, 3, 6 and 9 are the frames that carry history, 0 is also the first after reset
set levels {}
set model_difference 0
set number 0
foreach conversion $conversions model_code $model_codes {
    lassign $conversion time input code
    puts [format "conversion%d_code = %d" $number $code]
    puts [format "conversion%d_error_lsb = %.3f" $number [measure::error_lsb $input $code]]
    puts [format "conversion%d_model_code = %d" $number $model_code]
    if {$number % 3} {
        lappend levels $conversion
        set model_difference [expr {max($model_difference, abs($model_code - $code))}]
    }
    incr number
}
lassign [lindex $conversions 0] time input code
puts [format "first_frame_error_lsb = %.3f" [measure::error_lsb $input $code]]
puts [format "worst_error_lsb = %.3f" [expr {abs([measure::worst_error $levels])}]]
puts [format "descents = %d" [measure::descents $levels]]
puts [format "model_difference_lsb = %d" $model_difference]
puts [format "analog_power_uw = %.3f" $analog_power]
if {$logic} {
    puts [format "logic_power_uw = %.3f" $logic_power]
    puts [format "power_uw = %.3f" [expr {$analog_power + $logic_power}]]
}
foreach {name value} $trips {
    puts [format "%s = %.4f" $name $value]
}
puts [format "top_min_mv = %.1f" [expr {1000 * $top_low}]]
puts [format "top_over_vdd_mv = %.1f" [expr {1000 * ($top_high - $vdd)}]]
puts [format "cpu_minutes = %.1f" $cpu]
puts [format "wall_minutes = %.1f" $wall]
