#!/usr/bin/env tclsh
# usage: tclsh scripts/datasheet_plots.tcl
# writes the datasheet's plots into doc/ with gnuplot, from runs made through signoff sim:
# model_sine and refbuf_loop at typ, and the model's linearity at seed 1 (make model-sweeps)

package require math::fourier
source [file join [file dirname [info script]] .. tools measure.tcl]

set work [file join build plots]
file mkdir $work

proc simulate {config bench arguments} {
    set command [list signoff sim $config $bench --corner typ {*}$arguments]
    puts [join $command]
    exec {*}$command >@ stdout 2>@ stderr
}

proc rows {path {columns 0}} {
    set result {}
    foreach line [split [string trim [measure::read_file $path]] \n] {
        if {$columns && [llength $line] != $columns} {
            error "$path: unreadable line '$line'"
        }
        lappend result $line
    }
    return $result
}

proc write {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

proc gnuplot {script} {
    set file [open [file join $::work plot.gp] w]
    puts $file $script
    close $file
    exec gnuplot [file join $::work plot.gp]
}

# output spectrum of the model at typ
simulate signoff/conifer_adc.toml model_sine {-j 3}
set place [file join build signoff conifer_adc.sim.model_sine spec model_sine typ]
set codes [lmap row [rows [file join $place model codes.txt] 2] {lindex $row 1}]
set count [llength $codes]
set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
set spectrum [math::fourier::dft [lmap code $codes {expr {$code - $mean}}]]
set full_scale [expr {512.0 * $count / 2}]
set lines {}
for {set bin 1} {$bin < $count / 2} {incr bin} {
    lassign [lindex $spectrum $bin] real imaginary
    set magnitude [expr {max(hypot($real, $imaginary) / $full_scale, 1e-9)}]
    lappend lines [format "%.2f %.2f" [expr {$bin * 50e3 / $count}] [expr {20 * log10($magnitude)}]]
}
write [file join $work spectrum.txt] $lines
set sndr [measure::log_value [file join $place command.log] sndr_db]
gnuplot [string map [list @DATA@ [file join $work spectrum.txt] @SNDR@ $sndr] {
set terminal pngcairo size 640,360 font ",10"
set output "doc/model_spectrum.png"
set xlabel "frequency (kHz)"
set ylabel "dBFS"
set yrange [-130:5]
set grid
set title "model at typ, 4.9 kHz at -0.5 dBFS, 4096 samples, SNDR @SNDR@ dB"
plot "@DATA@" using ($1/1000):2 with lines lw 1 notitle
}]

# loop gain and phase of the buffer at typ, trim words 0 and 31
simulate signoff/conifer_adc.toml refbuf_loop {-j 1}
set place [file join build signoff conifer_adc.sim.refbuf_loop spec refbuf_loop typ]
foreach word {0 31} {
    set data [glob -nocomplain [file join $place loop_gain_word$word*]]
    if {[llength $data] != 1} {
        error "refbuf_loop left no loop_gain_word$word table in $place"
    }
    rows [lindex $data 0] 4
    file copy -force [lindex $data 0] [file join $work loop_word$word.txt]
}
set margin [measure::log_value [file join $place run.log] phase_margin_deg]
gnuplot [string map [list @WORK@ $work @PM@ [format %.1f $margin]] {
set terminal pngcairo size 640,420 font ",10"
set output "doc/refbuf_loop.png"
set multiplot layout 2,1 title "reference buffer loop at typ, extracted core, whole dac on vdac, phase margin @PM@ deg"
set logscale x
set grid
set ylabel "gain (dB)"
set format x ""
plot "@WORK@/loop_word0.txt" using 1:2 with lines title "word 0", "@WORK@/loop_word31.txt" using 1:2 with lines title "word 31"
set format x "%g"
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
plot "@WORK@/loop_word0.txt" using 1:4 with lines title "word 0", "@WORK@/loop_word31.txt" using 1:4 with lines title "word 31"
unset multiplot
}]

# transfer, dnl and inl of the model at seed 1, from make model-sweeps
set place [file join build signoff model_sweeps.sim.model_linearity spec model_linearity typ_sample_1]
if {![file readable [file join $place dnl_inl.txt]]} {
    error "no linearity run at $place: run make model-sweeps first"
}
rows [file join $place dnl_inl.txt] 3
file copy -force [file join $place dnl_inl.txt] [file join $work dnl_inl.txt]
set levels [rows [file join $place model levels.txt] 1]
set codes [lmap row [rows [file join $place model codes.txt] 2] {lindex $row 1}]
write [file join $work transfer.txt] [lmap level $levels code $codes {format "%.6f %d" $level $code}]
gnuplot [string map [list @WORK@ $work] {
set terminal pngcairo size 640,600 font ",10"
set output "doc/model_linearity.png"
set multiplot layout 3,1 title "model at typ, mismatch seed 1, random sources off, transitions to 1/8 LSB"
set grid
set xlabel "input (V)"
set ylabel "code"
plot "@WORK@/transfer.txt" using 1:2 with steps notitle
set xlabel "code"
set ylabel "DNL (LSB)"
plot "@WORK@/dnl_inl.txt" using 1:2 with impulses notitle
set ylabel "INL (LSB)"
plot "@WORK@/dnl_inl.txt" using 1:3 with lines notitle
unset multiplot
}]

puts "wrote doc/model_spectrum.png, doc/refbuf_loop.png and doc/model_linearity.png"
