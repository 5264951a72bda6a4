source [file join [file dirname [info script]] measure.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable workers 3
    variable bits {9 8 7 6 5 4 3 2 1 0 d}
    variable word 16
    variable cpu_seconds 0.0
    variable running 0
    variable failures {}
}

# 'name = number' of a log as a finite number, scaled to SI
proc model_params::figure {log name {scale 1.0}} {
    set value [measure::log_value $log $name]
    if {[string match -nocase *n* $value]} {
        error "$name in $log is '$value', not a finite number"
    }
    return [expr {$value * $scale}]
}

# readers, one a run, each giving contract names in SI units

proc model_params::read_reference {log} {
    variable word
    set result [dict create vtap [figure $log vtap_v] buffer_offset [figure $log buffer_offset_mv 1e-3]]
    for {set k 0} {$k < 32} {incr k} {
        dict set result vtap_$k [figure $log tap${k}_v]
    }

    # vtap is the mux output, the tap of the word in use its input
    if {abs([dict get $result vtap] - [dict get $result vtap_$word]) > 1e-5} {
        error "vtap [dict get $result vtap] V is not tap $word, [dict get $result vtap_$word] V, in $log"
    }
    return $result
}

proc model_params::read_weights {log} {
    variable bits
    set result {}
    foreach bit $bits {
        dict set result c$bit [figure $log b${bit}_ff 1e-15]
    }
    return $result
}

# at 1 MHz with the bit switches in the state of code 16, where hold_ratio is taken
proc model_params::read_hold {log} {
    return [dict create ctop [figure $log top_pf_code16_1meg 1e-12] chold [figure $log hold_pf_code16_1meg 1e-12]]
}

# the deck's offset is the top-plate voltage above hold at which q falls, so q = 1 below it,
# which is the model's sign
proc model_params::read_comparator_offset {log} {
    return [dict create comparator_offset [figure $log offset_mv 1e-3]]
}

proc model_params::read_comparator_noise {log} {
    return [dict create comparator_noise [figure $log noise_uv 1e-6]]
}

proc model_params::read_reference_noise {log} {
    return [dict create reference_noise [figure $log noise_uv 1e-6]]
}

# the signed error at whichever heavy comparison is farther from its final value
proc model_params::read_residue {normal held} {
    set msb [expr {[figure $normal vdac_msb_v] - [figure $held final_msb_v]}]
    set heavy [expr {[figure $normal vdac_heavy_v] - [figure $held final_heavy_v]}]
    return [dict create residue [expr {abs($heavy) >= abs($msb) ? $heavy : $msb}]]
}

proc model_params::read_tracking {log} {
    set result {}
    for {set k 0} {$k < 9} {incr k} {
        dict set result tracking_delay_$k [figure $log delay_ns_$k 1e-9]
    }
    return $result
}

# deck assembly

# lines of a bench after its title, less .end and the cell schematics that the netlist replaces,
# with whole paths for the other includes
proc model_params::deck_lines {name} {
    variable root
    set lines [lrange [split [measure::read_file [file join $root benches $name]] \n] 1 end]
    set result {}
    foreach line $lines {
        if {[string trim $line] eq ".end"} continue
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {[string match spice/* $path]} continue
            if {[file pathtype $path] ne "absolute"} {
                set line ".include [file join $root $path]"
            }
        }
        lappend result $line
    }
    return $result
}

# the circuit of one bench with the .control section of another
proc model_params::circuit_lines {name} {
    set lines [deck_lines $name]
    set index [lsearch -regexp $lines {^\.control\M}]
    if {$index < 0} {
        error "benches/$name has no .control section"
    }
    return [lrange $lines 0 $index-1]
}

proc model_params::control_lines {name} {
    set lines [deck_lines $name]
    set first [lsearch -regexp $lines {^\.control\M}]
    set last [lsearch -regexp $lines {^\.endc\M}]
    if {$first < 0 || $last < $first} {
        error "benches/$name has no .control section"
    }
    return [lrange $lines $first $last]
}

# one run: title, models and cells, then the body
proc model_params::deck {title body {stdcells 0}} {
    set lines [list $title ".include [measure::environment SIGNOFF_HEADER]" ".include [measure::environment SIGNOFF_NETLIST]"]
    if {$stdcells} {
        lappend lines ".include [file join [measure::environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    }
    return [list {*}$lines {*}$body .end]
}

proc model_params::decks {names} {
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
    set result {}
    foreach name $names {
        set title "model_params $name at $corner"
        switch -- $name {
            reference {
                set lines [deck $title [list {*}[circuit_lines refbuf_offset.sp] {*}[control_lines model_refbuf_offset.sp]]]
            }
            weights {
                set lines [deck $title [deck_lines dac_weights.sp]]
            }
            hold {
                set lines [deck $title [deck_lines hold_match.sp]]
            }
            comparator_offset {
                set lines [deck $title [deck_lines comparator_offset.sp] 1]
            }
            comparator_noise {
                set lines [deck $title [list {*}[circuit_lines comparator_noise.sp] {*}[control_lines model_comparator_noise.sp]] 1]
            }
            reference_noise {
                set lines [deck $title [deck_lines refbuf_noise.sp]]
            }
            settling - settled {
                set held [expr {$name eq "settled"}]
                set lines [deck $title [list {*}[circuit_lines refbuf_step.sp] ".csparam held=$held" {*}[control_lines model_refbuf_step.sp]]]
            }
            tracking {
                set lines [deck $title [deck_lines tracking.sp]]
            }
            default {
                error "no run $name"
            }
        }
        dict set result $name $lines
    }
    return $result
}

# runs, at most workers at a time

proc model_params::collect {place channel log} {
    variable running
    variable failures
    puts -nonewline $log [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            lappend failures "[file tail $place] exited with an error"
        }
        close $log
        incr running -1
    }
}

# the shell's times gives the run's cpu time in cpu.txt
proc model_params::launch {place lines} {
    variable running
    file mkdir $place
    set file [open [file join $place run.sp] w]
    puts $file [join $lines \n]
    close $file
    set command {ngspice -b run.sp; status=$?; times > cpu.txt; exit $status}
    set here [pwd]
    cd $place
    set channel [open [list | sh -c $command 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $place $channel [open [file join $place run.log] w]]
    incr running
}

proc model_params::cpu_of {place} {
    set text [measure::read_file [file join $place cpu.txt]]
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "[file join $place cpu.txt] is not the output of times"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# runs every deck, each in its own subfolder, and fails on any failed run
proc model_params::run_decks {folder decks} {
    variable workers
    variable running
    variable failures
    variable cpu_seconds
    set failures {}
    set running 0
    set waiting [dict keys $decks]
    while {[llength $waiting] || $running > 0} {
        while {[llength $waiting] && $running < $workers} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            launch [file join $folder $name] [dict get $decks $name]
        }
        vwait [namespace current]::running
    }
    foreach name [dict keys $decks] {
        set place [file join $folder $name]
        set failure [measure::log_failure $place]
        if {$failure ne ""} {
            lappend failures $failure
        }
        if {[catch {cpu_of $place} seconds]} {
            lappend failures $seconds
        } else {
            set cpu_seconds [expr {$cpu_seconds + $seconds}]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

proc model_params::write_file {path params} {
    set file [open $path w]
    dict for {name value} $params {
        puts $file [format "%s %.9e" $name $value]
    }
    close $file
}

proc model_params::temperature {} {
    set value [measure::environment SIGNOFF_TEMP]
    if {![string is double -strict $value]} {
        error "SIGNOFF_TEMP is '$value', not a number"
    }
    return $value
}

proc model_params::run_log {folder name} {
    return [file join $folder $name run.log]
}

# the model's parameters at the corner the SIGNOFF variables describe; the longest runs start first
proc model_params::corner {folder} {
    file mkdir $folder
    run_decks $folder [decks {settled settling comparator_noise comparator_offset reference_noise tracking reference hold weights}]

    set taps [read_reference [run_log $folder reference]]
    set params [dict create vtap [dict get $taps vtap] buffer_offset [dict get $taps buffer_offset]]
    set params [dict merge $params \
        [read_weights [run_log $folder weights]] \
        [read_hold [run_log $folder hold]] \
        [read_comparator_offset [run_log $folder comparator_offset]] \
        [read_comparator_noise [run_log $folder comparator_noise]] \
        [read_reference_noise [run_log $folder reference_noise]] \
        [read_residue [run_log $folder settling] [run_log $folder settled]] \
        [read_tracking [run_log $folder tracking]]]
    dict set params temperature [temperature]
    write_file [file join $folder model_params.txt] $params
    return $params
}

# the block runs of one mismatch sample that the trim search needs; every tap comes from the one
# operating point, so the words are not needed
proc model_params::sample {folder {words {}}} {
    file mkdir $folder
    run_decks $folder [decks {comparator_offset reference_noise reference hold weights}]

    set params [dict merge \
        [read_reference [run_log $folder reference]] \
        [read_weights [run_log $folder weights]] \
        [read_hold [run_log $folder hold]] \
        [read_comparator_offset [run_log $folder comparator_offset]] \
        [read_reference_noise [run_log $folder reference_noise]]]
    dict set params temperature [temperature]
    write_file [file join $folder sample_params.txt] $params
    return $params
}
