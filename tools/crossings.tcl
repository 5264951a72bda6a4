#!/usr/bin/env tclsh
# block benches at the crossings of the corners, outside CI, with their rows judged as CI
# judges them and a table written to doc/crossings.md

source [file join [file dirname [info script]] measure.tcl]

set config signoff/sweeps/crossings.toml
set rows_from {signoff/conifer_adc.limits.toml signoff/conifer_adc.toml}
set output doc/crossings.md
set jobs [expr {[string is integer -strict [lindex $argv 0]] ? [lindex $argv 0] : 4}]

# the tables of one kind ([[bench]], [[spec]], [[corner]]) as dicts of their plain keys
proc toml_tables {text kind} {
    set tables {}
    set current {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value {"}]
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

set text [measure::read_file $config]
set benches [lmap table [toml_tables $text bench] {dict get $table name}]
set corners [lmap table [toml_tables $text corner] {dict get $table name}]
set corner_text [lmap table [toml_tables $text corner] {
    format "%s (%s, %s V, %s C, passives %s)" [dict get $table name] [dict get $table process] \
        [dict get $table vdd] [dict get $table temp] [dict get $table res]
}]

# rows at every corner whose figure one of these benches prints; sample rows and rows held
# to typical alone are left out
set rows {}
foreach path $rows_from {
    foreach row [toml_tables [measure::read_file $path] spec] {
        if {[dict exists $row samples] || [dict exists $row corners] || [dict exists $row stretch]} {
            continue
        }
        lassign [split [dict get $row figure] .] bench figure
        if {$bench in $benches} {
            lappend rows $row
        }
    }
}

file mkdir build/crossings

# one signoff sim a bench, its corners in parallel; with 'report' the outputs of the last run
# are read again
set started [clock seconds]
if {[lindex $argv 0] ne "report"} {
    foreach bench $benches {
        puts "running $bench at [join $corners {, }]"
        catch {exec signoff sim $config $bench -j $jobs 2>@1} printed
        set channel [open build/crossings/$bench.txt w]
        puts $channel $printed
        close $channel
    }
    set channel [open build/crossings/run.txt w]
    puts $channel [list [expr {([clock seconds] - $started) / 60.0}] $jobs $started \
        [string trim [exec git describe --always --dirty]]]
    close $channel
}
lassign [string trim [measure::read_file build/crossings/run.txt]] minutes jobs started revision
set results {}
foreach bench $benches {
    dict set results $bench [measure::read_file build/crossings/$bench.txt]
}

proc run_log {bench corner} {
    return build/signoff/crossings.sim.$bench/spec/$bench/$corner/run.log
}

proc judge {row value} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return missed
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return missed
    }
    return met
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]$unit"
    }
    if {[dict exists $row min]} {
        return ">= [dict get $row min]$unit"
    }
    return "<= [dict get $row max]$unit"
}

set lines {}
set missed {}
foreach row $rows {
    lassign [split [dict get $row figure] .] bench figure
    set cells [list [dict get $row name] "$bench.$figure" [limit_text $row]]
    foreach corner $corners {
        if {[catch {measure::sim_stopped [dict get $results $bench] $bench $corner} stopped]} {
            lappend cells "no run"
            lappend missed "[dict get $row name] at $corner: $stopped"
        } elseif {$stopped ne ""} {
            lappend cells "stopped"
            lappend missed "[dict get $row name] at $corner: $bench stopped"
        } elseif {[catch {measure::log_value [run_log $bench $corner] $figure} values]} {
            lappend cells "no figure"
            lappend missed "[dict get $row name] at $corner: $values"
        } else {
            set value [lindex $values 0]
            set verdict [judge $row $value]
            lappend cells [expr {$verdict eq "met" ? [format %.4g $value] : "[format %.4g $value] (missed)"}]
            if {$verdict ne "met"} {
                lappend missed "[dict get $row name] at $corner: [format %.4g $value] against [limit_text $row]"
            }
        }
    }
    lappend lines "| [join $cells { | }] |"
}

set stops {}
foreach bench $benches {
    foreach corner $corners {
        if {![catch {measure::sim_stopped [dict get $results $bench] $bench $corner} stopped] && $stopped ne ""} {
            lappend stops "- $bench at $corner: [lindex [split $stopped ,] 0]"
        }
    }
}

set channel [open $output w]
puts $channel "# Crossings

Each block's shortest benches were run once at the crossings of the corners, outside CI, by
`make crossings` (tools/crossings.tcl, configuration signoff/sweeps/crossings.toml) on the
schematic of $revision, [clock format $started -format %Y-%m-%d -gmt 1], in [format %.0f $minutes] min with $jobs runs
at a time. Every figure is from the schematic. The crossings are:

[join [lmap item $corner_text {format "- %s" $item}] \n]

The rows are the specification's and the project's own, as CI judges them at its three corners.
Rows held to typical alone and the mismatch rows are left out.

| Row | Bench figure | Limit | [join $corners { | }] |
| --- | --- | --- | [join [lrepeat [llength $corners] ---] { | }] |
[join $lines \n]
"
if {[llength $stops]} {
    puts $channel "Runs that stopped:\n\n[join $stops \n]\n"
}
if {[llength $missed]} {
    puts $channel "Missed at a crossing, each listed in signoff/pending under crossings:\n\n[join [lmap item $missed {format "- %s" $item}] \n]"
} else {
    puts $channel "No row was missed at a crossing."
}
close $channel
puts "wrote $output ([llength $missed] missed)"
