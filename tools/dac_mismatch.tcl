#!/usr/bin/env tclsh
# usage: tclsh tools/dac_mismatch.tcl ?config? ?table?

source [file join [file dirname [info script]] measure.tcl]

set config [expr {$argc > 0 ? [lindex $argv 0] : "signoff/conifer_adc.toml"}]
set table [expr {$argc > 1 ? [lindex $argv 1] : "doc/dac_mismatch.md"}]
set samples 10
set unit_sigma_pct 0.5
set bits {9 8 7 6 5 4 3 2 1 0 d}
# 95% range of a sample sigma over the true one, chi-square with 9 degrees of freedom
set ratio_low 0.548
set ratio_high 1.454

proc units {bit} {
    return [expr {$bit eq "d" ? 1 : 1 << $bit}]
}

# capacitance of every bit from one run's log, in fF
proc plates {log} {
    set text [measure::read_file $log]
    if {[regexp -nocase {\m(error|fatal)\M} $text]} {
        error "$log reports an error"
    }
    set result [dict create]
    foreach bit $::bits {
        set found [regexp -all -inline -line "^b${bit}_ff = (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "$log: expected one b${bit}_ff, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value <= 0} {
            error "$log: b${bit}_ff is '$value'"
        }
        dict set result $bit $value
    }
    return $result
}

proc simulate {arguments} {
    set command [list signoff sim $::config dac_weights --corner typ {*}$arguments]
    puts [join $command]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        error "[join $command] failed: $message"
    }
}

# every unit its own cap_cmim instance, since copies made with m share one draw
set schematic ""
regexp -line {^schematic\s*=\s*"([^"]+)"} [measure::read_file $config] -> schematic
if {$schematic eq ""} {
    error "$config names no schematic"
}
set netlist [string map {\{cell\} dac} $schematic]
set counts [dict create]
foreach line [split [measure::read_file $netlist] \n] {
    if {![regexp {^x\S*\s+top\s+b(\S+)\s+cap_cmim\s+(.*)$} $line -> bit parameters]} continue
    if {[regexp -nocase {\mm\s*=} $parameters]} {
        error "$netlist: '$line' is a copy made with m"
    }
    dict incr counts $bit
}
foreach bit $bits {
    if {![dict exists $counts $bit] || [dict get $counts $bit] != [units $bit]} {
        error "$netlist: b$bit has [expr {[dict exists $counts $bit] ? [dict get $counts $bit] : 0}] unit instances, expected [units $bit]"
    }
}

set name [file rootname [file tail $config]]
set folder [file join build signoff $name.sim.dac_weights spec dac_weights]

# nominal, no mismatch
simulate {--samples 0 -j 1}
set nominal [plates [file join $folder typ run.log]]

# fixed seeds
simulate [list --samples $samples -j 2]
set runs [glob -nocomplain -directory $folder -type d typ_sample_*]
if {[llength $runs] != $samples} {
    error "expected $samples sample runs in $folder, found [llength $runs]"
}
set seeds {}
set errors [dict create]
foreach run [lsort -dictionary $runs] {
    if {![regexp -line {^\.option seed=(\d+)\s*$} [measure::read_file [file join $run run.sp]] -> seed]} {
        error "$run/run.sp sets no seed"
    }
    if {$seed in $seeds} {
        error "seed $seed ran twice"
    }
    lappend seeds $seed
    set plate [plates [file join $run run.log]]
    foreach bit $bits {
        dict lappend errors $bit [expr {[dict get $plate $bit] / [dict get $nominal $bit] - 1}]
    }
}
set seeds [lsort -integer $seeds]

# sigma about the mean, in percent of the bit's nominal weight
set rows {}
set outside {}
foreach bit $bits {
    set values [dict get $errors $bit]
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {100 * sqrt($sum / ($count - 1))}]
    set expected [expr {$unit_sigma_pct / sqrt([units $bit])}]
    set ratio [expr {$sigma / $expected}]
    set within [expr {$ratio >= $ratio_low && $ratio <= $ratio_high}]
    if {!$within} {
        lappend outside b$bit
    }
    lappend rows [format "| b%s | %d | %.3f | %.4f | %.4f | %.2f | %s |" $bit [units $bit] \
        [dict get $nominal $bit] $sigma $expected $ratio [expr {$within ? "yes" : "no"}]]
}

set lines {}
lappend lines "# DAC weight mismatch" ""
lappend lines "Each bit's capacitance to the top plate is measured by the dac_weights bench at typ on the" \
    "schematic, small-signal, with every bottom plate held at ac ground by its own current probe. It" \
    "is run once without mismatch and once for each of $samples fixed seeds. The weight error of a" \
    "sample is its capacitance over the nominal one, less 1. The unit is a cap_cmim of 2 um by 2 um," \
    "whose mismatch of 1% over the square root of the area gives $unit_sigma_pct% a unit, so a bit of" \
    "n independent units is expected at $unit_sigma_pct%/sqrt(n)." ""
lappend lines "Made by \`tclsh tools/dac_mismatch.tcl $config $table\` with the seeds [join $seeds {, }]." ""
lappend lines "| Bit | Units | Nominal (fF) | Sigma (%) | Expected (%) | Ratio | Within the 95% range |"
lappend lines "| --- | --- | --- | --- | --- | --- | --- |"
lappend lines {*}$rows
lappend lines ""
lappend lines "The 95% range of the ratio for $samples samples is $ratio_low to $ratio_high. Every unit of the" \
    "netlist is its own instance with no m, which the script checks before it runs. Copies made with" \
    "m would share one draw, and every bit would then read the unit's $unit_sigma_pct%."
if {[llength $outside] == 0} {
    lappend lines "Every bit lies within the range, as units with independent draws should."
} else {
    lappend lines "Outside the range: [join $outside {, }]. About one bit in twenty falls outside by chance."
}
lappend lines "No run failed."

set file [open $table w]
puts $file [join $lines \n]
close $file
puts "wrote $table"
