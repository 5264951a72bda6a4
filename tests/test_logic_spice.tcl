package require tcltest
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

source [file join [file dirname [info script]] .. tools segments.tcl]
set cases [file join [file dirname [info script]] cases]
set marker "segment written"

proc case {name} {
    return [file join $::cases $name]
}

proc last_row {path} {
    set header [segments::raw_header $path]
    set indices {}
    for {set index 0} {$index < [llength [dict get $header names]]} {incr index} {
        lappend indices $index
    }
    return [lindex [segments::raw_rows $path $header $indices [expr {[dict get $header points] - 1}]] 0]
}

test raw-stop-time {the last accepted point of a stopped segment, 11.8657 us after its start} -body {
    format %.4e [lindex [last_row [case logic_spice_segment_raw.txt]] 0]
} -result 1.1866e-05

test raw-nodes {names and types in file order} -body {
    set header [segments::raw_header [case logic_spice_segment_raw.txt]]
    list [dict get $header names] [dict get $header types] [dict get $header points]
} -result {{time v(clk) v(xdut.x050.n1) v(n.xdut.x050.xn1.nsg13_lv_nmos#gp) i(vsup)} {time voltage voltage voltage current} 3}

test ic-known {every node voltage of the last point, no device-internal node and no current} -body {
    set path [case logic_spice_segment_raw.txt]
    set header [segments::raw_header $path]
    segments::ic_lines [dict get $header names] [dict get $header types] [last_row $path]
} -result {{.ic v(clk)=0.54} {.ic v(xdut.x050.n1)=1.075}}

test columns-chosen {the named columns, time first, in the order asked} -body {
    set path [case logic_spice_segment_raw.txt]
    set header [segments::raw_header $path]
    segments::raw_rows $path $header [segments::columns $header {i(vsup) v(clk)}] 1
} -result {{1.000000000000000e-05 -1.310000000000000e-08 1.080000000000000e+00} {1.186570000000000e-05 -2.450000000000000e-06 5.400000000000000e-01}}

test columns-missing {a column that the raw file lacks fails} -body {
    segments::columns [segments::raw_header [case logic_spice_segment_raw.txt]] {v(done)}
} -returnCodes error -match glob -result {no column v(done)*}

test raw-binary {a binary file reads as its ascii twin} -body {
    set path [makeFile {} segment_binary.raw]
    set file [open $path wb]
    puts -nonewline $file "Title: binary\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\ti(vsup)\tcurrent\nBinary:\n"
    puts -nonewline $file [binary format q6 {0.0 1.2 -1e-9 2.5e-6 0.6 -3e-6}]
    close $file
    set header [segments::raw_header $path]
    list [dict get $header format] [segments::raw_rows $path $header {0 1 2} 1]
} -result {binary {{2.5e-6 0.6 -3e-6}}}

test raw-short {fewer points than the header counts fail} -body {
    set path [case logic_spice_segment_short_raw.txt]
    segments::raw_rows $path [segments::raw_header $path] {0 1}
} -returnCodes error -match glob -result {*words of data for 4 points*}

test raw-nan {a NaN from the failed attempt fails} -body {
    set path [case logic_spice_segment_nan_raw.txt]
    segments::raw_rows $path [segments::raw_header $path] {0 1 2 3}
} -returnCodes error -match glob -result {*'nan' is not a number}

test raw-cut {a file cut within its header fails} -body {
    segments::raw_header [case logic_spice_segment_cut_raw.txt]
} -returnCodes error -match glob -result {*no data section}

test raw-missing {no file fails} -body {
    segments::raw_header [case logic_spice_nothing.raw]
} -returnCodes error -match glob -result {no raw file*}

test outcome-stopped {a stop on the time step} -body {
    segments::outcome [case logic_spice_stopped.log] $marker
} -result stopped

test outcome-done {a segment that reaches its end} -body {
    segments::outcome [case logic_spice_done.log] $marker
} -result done

test outcome-empty-netlist {the empty netlist report without a stop fails} -body {
    segments::outcome [case logic_spice_empty_netlist.log] $marker
} -returnCodes error -match glob -result {*incomplete or empty netlist*}

test outcome-no-analysis {the same report from a run that only reads data back} -body {
    segments::outcome [case logic_spice_empty_netlist.log] $marker 0
} -result done

test outcome-error {any other error fails, even with the stop} -body {
    segments::outcome [case logic_spice_error.log] $marker
} -returnCodes error -match glob -result {*no such vector*}

test outcome-op-failed {an operating point that went on as a transient fails} -body {
    segments::outcome [case logic_spice_op_failed.log] $marker
} -returnCodes error -match glob -result {*Transient op started}

test outcome-cut {a log that ends before the closing echo fails} -body {
    segments::outcome [case logic_spice_cut.log] $marker
} -returnCodes error -match glob -result {*ends before*}

test outcome-empty {an empty log fails} -body {
    segments::outcome [case logic_spice_empty.log] $marker
} -returnCodes error -match glob -result {*is empty}

test corners-known {a sampled edge keeps its two corners and the ends} -body {
    segments::corners {0 0 1 0 2 0 3 0.6 4 1.2 5 1.2 6 1.2} 1e-9
} -result {0 0 2 0 4 1.2 6 1.2}

test corners-falling {a falling edge keeps its corners in either direction} -body {
    segments::corners {0 1.2 1 1.2 2 0.6 3 0 4 0} 1e-9
} -result {0 1.2 1 1.2 3 0 4 0}

test corners-order {points out of order fail} -body {
    segments::corners {0 0 2 0 1 1.2 3 1.2} 1e-9
} -returnCodes error -match glob -result {point at 1 does not follow 2}

test redrawn-known {the value at the restart, then later corners on the new axis} -body {
    lmap value [segments::redrawn {0 0 1e-6 0 2e-6 1.2 3e-6 1.2} 1.5e-6 3e-6] {format %.4g $value}
} -result {0 0.6 5e-07 1.2 1.5e-06 1.2}

test redrawn-falling {a falling edge keeps its sign} -body {
    lmap value [segments::redrawn {0 1.2 1e-6 1.2 2e-6 0 3e-6 0} 1.75e-6 3e-6] {format %.4g $value}
} -result {0 0.3 2.5e-07 0 1.25e-06 0}

test redrawn-late {a restart at or after the last corner fails} -body {
    segments::redrawn {0 0 1e-6 1.2} 1e-6 2e-6
} -returnCodes error -match glob -result {no corner*}

test redrawn-order {corners out of order fail} -body {
    segments::redrawn {0 0 2e-6 1.2 1e-6 0} 0.5e-6 2e-6
} -returnCodes error -match glob -result {corner at 1e-6 does not follow*}

test joined-known {later segments follow on, their first point dropped} -body {
    set rows [segments::joined {{{0 0.0} {1e-6 1.0}} {{0 1.0} {5e-7 1.1}} {{0 1.1} {2e-7 1.2}}}]
    lmap row $rows {format "%.3g %.3g" {*}$row}
} -result {{0 0} {1e-06 1} {1.5e-06 1.1} {1.7e-06 1.2}}

test joined-empty {an empty segment fails} -body {
    segments::joined {{{0 0.0} {1e-6 1.0}} {}}
} -returnCodes error -result {an empty segment}

test write-read {a joined table written and read back} -body {
    set path [makeFile {} joined.raw]
    segments::write_raw $path joined {time v(a) i(vsup)} {time voltage current} {{0 1.2 -1e-9} {1e-6 0.6 -2e-9}}
    set header [segments::raw_header $path]
    lmap row [segments::raw_rows $path $header {0 1 2}] {lmap value $row {format %.3g $value}}
} -result {{0 1.2 -1e-09} {1e-06 0.6 -2e-09}}

cleanupTests
