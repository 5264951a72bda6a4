#!/usr/bin/env tclsh
# usage: tclsh tools/model_sweeps.tcl ?config? ?table?
# runs the model's sweeps through signoff sim and writes their results, failures included

source [file join [file dirname [info script]] measure.tcl]

set config [expr {$argc > 0 ? [lindex $argv 0] : "signoff/sweeps/model_sweeps.toml"}]
set table [expr {$argc > 1 ? [lindex $argv 1] : "doc/model_sweeps.md"}]
set name [file rootname [file tail $config]]
set samples 10
set corners {typ slow_cold fast_hot}
set failures {}

# figures of one command run, or the reason there are none
proc figures {bench place} {
    set log [file join build signoff $::name.sim.$bench spec $bench $place command.log]
    if {![file readable $log]} {
        return [list error "no log at $log"]
    }
    set result {}
    foreach {all key value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} [measure::read_file $log]] {
        if {![string is double -strict $value]} {
            return [list error "$log: $key is '$value'"]
        }
        dict set result $key $value
    }
    if {![dict size $result]} {
        return [list error "$log holds no figures"]
    }
    return $result
}

proc simulate {bench corner arguments} {
    set command [list signoff sim $::config $bench --corner $corner {*}$arguments]
    puts [join $command]
    set started [clock seconds]
    set failed [catch {exec {*}$command >@ stdout 2>@ stderr}]
    return [list $failed [expr {[clock seconds] - $started}]]
}

proc record {bench place values keys} {
    if {[dict exists $values error]} {
        lappend ::failures "$bench at $place: [dict get $values error]"
        return [lrepeat [llength $keys] "failed"]
    }
    return [lmap key $keys {
        if {[dict exists $values $key]} {
            dict get $values $key
        } else {
            lappend ::failures "$bench at $place printed no $key"
            string cat "missing"
        }
    }]
}

# dnl and inl over fixed seeds at typ, and once without mismatch
set linearity_rows {}
set keys {dnl_worst_lsb inl_worst_lsb missing_codes}
lassign [simulate model_linearity typ {--samples 0 -j 3}] failed seconds
lappend linearity_rows "| none | [join [record model_linearity typ [figures model_linearity typ] $keys] { | }] |"
lassign [simulate model_linearity typ [list --samples $samples -j 6]] failed linearity_seconds
for {set sample 1} {$sample <= $samples} {incr sample} {
    set place typ_sample_$sample
    lappend linearity_rows "| $sample | [join [record model_linearity $place [figures model_linearity $place] $keys] { | }] |"
}

# sndr over frequency at every corner
set cycles {13 101 401 1001 2003}
set sndr_rows {}
foreach corner $corners {
    simulate model_sndr_frequency $corner {-j 3}
    set values [figures model_sndr_frequency $corner]
    lappend sndr_rows "| $corner | [join [record model_sndr_frequency $corner $values [lmap count $cycles {string cat sndr_ ${count}_cycles_db}]] { | }] |"
}

# the transistor tracking network against the model at slow_cold
simulate tracking_model slow_cold {-j 3}
set values [figures tracking_model slow_cold]
lassign [record tracking_model slow_cold $values {difference_mean_lsb difference_worst_lsb undelayed_worst_lsb}] mean worst undelayed
set sample_rows {}
for {set index 0} {[dict exists $values sample${index}_network_v]} {incr index} {
    lappend sample_rows [format "| %d | %.6f | %.6f | %.3f |" $index [dict get $values sample${index}_network_v] \
        [dict get $values sample${index}_model_v] [dict get $values sample${index}_difference_lsb]]
}

set lines {}
lappend lines "# Model sweeps" ""
lappend lines "These runs use the real-number model with its parameters from block runs made by the same" \
    "command at the same corner or mismatch sample: the reference buffer as its extracted core and" \
    "the other blocks as schematics. They are made by \`make model-sweeps\` (\`tclsh tools/model_sweeps.tcl $config $table\`)," \
    "outside CI." ""
lappend lines "## Static linearity" ""
lappend lines "A ramp in steps of 1/8 LSB from 20 LSB below zero to 20 LSB above full scale, with the model's" \
    "random sources off, at typ. Each mismatch sample takes the dac weights, ladder taps, buffer" \
    "offset and comparator offset of its seed. Transitions are found by counting codes, and DNL and INL are" \
    "end-point fitted. The worst value keeps its sign. The ramp's step of 1/8 LSB is the resolution of" \
    "each transition, so DNL reads in steps of 0.125 LSB." ""
lappend lines "| Seed | DNL worst (LSB) | INL worst (LSB) | Missing codes |" "| --- | --- | --- | --- |" {*}$linearity_rows ""
lappend lines "## SNDR over input frequency" ""
lappend lines "A -0.5 dBFS sine, coherent in 4096 samples at 50 kS/s, with every noise source of the model, seed 1," \
    "judged by the project's IEEE 1241 four-parameter fit." ""
lappend lines "| Corner | [join [lmap count $cycles {format "%.0f Hz (dB)" [expr {$count * 50e3 / 4096}]}] { | }] |"
lappend lines "| --- | [join [lrepeat [llength $cycles] ---] { | }] |" {*}$sndr_rows ""
lappend lines "## Tracking network against the model at slow_cold" ""
lappend lines "The input network (1 kOhm source, the eleven bit switches, the dac and the sample switch, with the" \
    "ladder's vmid) tracks a -0.5 dBFS 4.9 kHz sine on transistors at slow_cold, with trk falling at the" \
    "model's own sampling instants. The weighted bottom-plate voltage 1.5 ns ahead of each instant, just" \
    "before trk starts to fall, is set against the" \
    "model's sample, whose tracking delay comes from the tracking bench's small-signal run." ""
lappend lines "| Sample | Network (V) | Model (V) | Difference (LSB) |" "| --- | --- | --- | --- |" {*}$sample_rows ""
lappend lines "Mean difference $mean LSB, worst $worst LSB. Against the undelayed sine the worst is $undelayed LSB." ""
if {[llength $failures]} {
    lappend lines "## Failed runs" "" {*}[lmap failure $failures {string cat "- " $failure}]
} else {
    lappend lines "No run failed."
}

set file [open $table w]
puts $file [join $lines \n]
close $file
puts "wrote $table"
