#!/usr/bin/env tclsh
package require json
source [file join [file dirname [info script]] measure.tcl]

namespace eval logic_flow {}

proc logic_flow::last_lines {path count} {
    if {![file isfile $path]} {
        return ""
    }
    return [join [lrange [split [measure::read_file $path] \n] end-$count end] \n]
}

# detailed-routing violations, from the route metrics and the route log, which must agree
proc logic_flow::route_violations {metrics_text log_text} {
    if {[catch {json::json2dict $metrics_text} metrics]} {
        error "route metrics unreadable"
    }
    if {![dict exists $metrics detailedroute__route__drc_errors]} {
        error "route metrics hold no drc_errors"
    }
    set violations [dict get $metrics detailedroute__route__drc_errors]
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $log_text]
    if {![string is integer -strict $violations] || [llength $counts] == 0} {
        error "route violations unreadable"
    }
    if {[lindex $counts end] != $violations} {
        error "route metrics give $violations violations and the route log [lindex $counts end]"
    }
    return $violations
}

# clock-tree dummy loads drive no net, so they alone may lack parasitics
proc logic_flow::check_annotation {text} {
    if {![regexp {Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)} $text -> count drivers]} {
        error "no parasitic annotation report"
    }
    if {[llength $drivers] != $count} {
        error "parasitic annotation report garbled"
    }
    foreach driver $drivers {
        if {![string match clkload*/* $driver]} {
            error "$driver has no extracted parasitics"
        }
    }
}

# worst setup or hold slack of one timing log
proc logic_flow::slack {text kind} {
    set values [regexp -all -line -inline "^${kind}_slack = (.*)$" $text]
    if {[llength $values] != 2} {
        error "no single $kind slack"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$kind slack unreadable: '$value'"
    }
    return $value
}

proc logic_flow::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to take the worst of"
    }
    return [tcl::mathfunc::min {*}$values]
}

# flow, then timing at each liberty corner alone; an error stops the run
proc logic_flow::main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    set flow_home [measure::environment FLOW_HOME]
    set liberty_dir [file join [measure::environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }

    # stock flow
    # every run starts from synthesis, so a stale stage never stands in for a failed one; make
    # runs in the run folder, since the flow leaves scratch files in its working directory
    set work [file join $folder orfs]
    file delete -force $work
    file mkdir $work
    set flow_log [file join $folder flow.log]
    set started [clock milliseconds]
    cd $work
    set failed [catch {
        exec make -f [file join $flow_home Makefile] FLOW_HOME=$flow_home \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2 finish >& $flow_log
    }]
    cd $root
    if {$failed} {
        puts stderr [last_lines $flow_log 30]
        error "the flow failed, see $flow_log"
    }
    puts [format "flow run time: %.2f min" [expr {([clock milliseconds] - $started) / 60000.0}]]

    set results [file join $work results ihp-sg13g2 sar_logic base]
    set logs [file join $work logs ihp-sg13g2 sar_logic base]
    foreach name {6_final.v 6_final.spef 6_final.odb 6_final.gds} {
        set path [file join $results $name]
        if {![file isfile $path] || [file size $path] == 0} {
            error "the flow left no $name"
        }
    }
    set violations [route_violations [measure::read_file [file join $logs 5_2_route.json]] \
        [measure::read_file [file join $logs 5_2_route.log]]]

    # timing
    # the extracted parasitics are the flow's one nominal extraction, read at both corners
    set slack [dict create]
    foreach {corner liberty} $corners {
        set script [file join $folder timing_$corner.tcl]
        set log [file join $folder timing_$corner.log]
        set handle [open $script w]
        puts $handle [join [list \
            "read_liberty [file join $liberty_dir $liberty]" \
            "read_verilog [file join $results 6_final.v]" \
            "link_design sar_logic" \
            "read_sdc [file join $root flow sar_logic.sdc]" \
            "set_propagated_clock \[all_clocks\]" \
            "set_timing_derate -late -cell_delay 1.05" \
            "set_timing_derate -late -net_delay 1.05" \
            "set_timing_derate -early -cell_delay 0.95" \
            "set_timing_derate -early -net_delay 0.95" \
            "read_spef [file join $results 6_final.spef]" \
            "report_parasitic_annotation -report_unannotated" \
            "check_setup -verbose" \
            "report_checks -path_delay max -group_path_count 5 -format end" \
            "report_checks -path_delay min -group_path_count 5 -format end" \
            "report_checks -path_delay max -fields {slew cap} -digits 3" \
            "report_checks -path_delay min -fields {slew cap} -digits 3" \
            "puts \"setup_slack = \[worst_slack -max\]\"" \
            "puts \"hold_slack = \[worst_slack -min\]\""] \n]
        close $handle
        if {[catch {exec sta -no_init -exit $script >& $log}]} {
            puts stderr [last_lines $log 20]
            error "timing at $corner failed, see $log"
        }
        set text [measure::read_file $log]
        if {[catch {check_annotation $text} message]} {
            error "$message at $corner, see $log"
        }
        foreach kind {setup hold} {
            if {[catch {slack $text $kind} value]} {
                error "$value at $corner, see $log"
            }
            dict set slack $kind $corner $value
            puts [format "%s_slack_%s_ns = %.4f" $kind $corner $value]
        }
    }

    foreach kind {setup hold} {
        puts [format "%s_slack_ns = %.4f" $kind [worst [dict values [dict get $slack $kind]]]]
    }
    puts "route_violations = $violations"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {logic_flow::main} message]} {
        puts stderr "logic_flow: $message"
        exit 1
    }
}
