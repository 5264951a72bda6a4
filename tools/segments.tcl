# a transient run as segments, each restarted from the last accepted point of the one before

namespace eval segments {}

# header of an ngspice raw file: names, types, point count, format and where the data begins
proc segments::raw_header {path} {
    if {![file isfile $path]} {
        error "no raw file at $path"
    }
    set file [open $path rb]
    set names {}
    set types {}
    set points {}
    set count {}
    set format {}
    set listing 0
    while {[gets $file line] >= 0} {
        if {$listing && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            if {$index != [llength $names]} {
                close $file
                error "$path: variable $index out of order"
            }
            lappend names $name
            lappend types $type
            continue
        }
        set listing 0
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            close $file
            error "$path: flags '$flags', only real data is read"
        }
        if {[regexp {^Variables:\s*$} $line]} {
            set listing 1
            continue
        }
        if {[regexp {^(Binary|Values):\s*$} $line -> format]} break
    }
    set offset [tell $file]
    close $file
    if {$format eq ""} {
        error "$path has no data section"
    }
    if {$count eq "" || $points eq ""} {
        error "$path has no variable or point count"
    }
    if {$count != [llength $names] || $count < 2 || [lindex $names 0] ne "time"} {
        error "$path lists [llength $names] variables for $count, or no time first"
    }
    if {$points < 1} {
        error "$path holds no points"
    }
    return [dict create names $names types $types points $points format [string tolower $format] offset $offset]
}

# points of a raw file from point first on, each a row of the columns at indices (time is 0),
# checked for count, numbers and rising time
proc segments::raw_rows {path header indices {first 0}} {
    set count [llength [dict get $header names]]
    set points [dict get $header points]
    foreach index $indices {
        if {$index < 0 || $index >= $count} {
            error "$path has no column $index"
        }
    }
    set file [open $path rb]
    set rows {}
    if {[dict get $header format] eq "binary"} {
        set width [expr {8 * $count}]
        seek $file [expr {[dict get $header offset] + $width * $first}]
        for {set point $first} {$point < $points} {incr point} {
            set data [read $file $width]
            if {[string length $data] < $width} {
                close $file
                error "$path: data ends at point $point of $points"
            }
            binary scan $data q$count values
            lappend rows [lmap index $indices {lindex $values $index}]
        }
    } else {
        seek $file [dict get $header offset]
        set words [regexp -all -inline {\S+} [read $file]]
        if {[llength $words] != ($count + 1) * $points} {
            close $file
            error "$path: [llength $words] words of data for $points points of $count variables"
        }
        for {set point $first} {$point < $points} {incr point} {
            set start [expr {($count + 1) * $point}]
            if {[lindex $words $start] ne $point} {
                close $file
                error "$path: point [lindex $words $start] where $point was due"
            }
            set values [lrange $words $start+1 $start+$count]
            lappend rows [lmap index $indices {lindex $values $index}]
        }
    }
    close $file
    set previous {}
    foreach row $rows {
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path: '$value' is not a number"
            }
        }
        set time [lindex $row 0]
        if {$previous ne {} && $time <= $previous} {
            error "$path: time $time does not follow $previous"
        }
        set previous $time
    }
    return $rows
}

# indices of named columns, time first
proc segments::columns {header wanted} {
    set names [dict get $header names]
    set indices {0}
    foreach name $wanted {
        set index [lsearch -exact -nocase $names $name]
        if {$index < 0} {
            error "no column $name in the raw file"
        }
        lappend indices $index
    }
    return $indices
}

# how a segment's run ended: "done" after its closing echo, "stopped" on the time step, and an
# error for any other ending, a failed operating point, an empty log or one cut short. Batch
# ngspice also reports an empty netlist after a stopped transient, and for a run that only
# reads data back (analysis 0), so that report is part of those two endings.
proc segments::outcome {path marker {analysis 1}} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    set stopped [regexp -nocase {timestep too small} $text]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(error|fatal)\M} $line]} continue
        if {($stopped || !$analysis) && [regexp -nocase {incomplete or empty netlist} $line]} continue
        error "$path: [string range [string trim $line] 0 160]"
    }

    # a failed operating point goes on as a transient one and can leave latches undecided
    if {[regexp -nocase {[^\n]*transient op[^\n]*} $text found]} {
        error "$path: [string trim $found]"
    }
    if {[string first $marker $text] < 0} {
        error "$path ends before '$marker'"
    }
    return [expr {$stopped ? "stopped" : "done"}]
}

# .ic lines for every node voltage of a row, from a raw header's names and types; the nodes
# inside compiled devices (name#node) cannot take an .ic, and the operating point sets them
proc segments::ic_lines {names types row} {
    set lines {}
    foreach name $names type $types value $row {
        if {$type ne "voltage" || [string first # $name] >= 0} continue
        if {![regexp {^v\((.+)\)$} $name -> node]} {
            set node $name
        }
        lappend lines [format ".ic v(%s)=%.12g" $node $value]
    }
    if {![llength $lines]} {
        error "no node voltages to start from"
    }
    return $lines
}

# corners of a sampled piecewise-linear waveform {time value ...}: every point off the straight
# line from the last kept point to the next one by more than tolerance, and both ends
proc segments::corners {points tolerance} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a waveform needs two points or more, as time value pairs"
    }
    set kept [lrange $points 0 1]
    set count [expr {[llength $points] / 2}]
    for {set i 1} {$i < $count - 1} {incr i} {
        lassign [lrange $kept end-1 end] time0 value0
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] time value
        lassign [lrange $points [expr {2 * $i + 2}] [expr {2 * $i + 3}]] time1 value1
        if {$time <= $time0} {
            error "point at $time does not follow $time0"
        }
        if {$time1 <= $time} {
            error "point at $time1 does not follow $time"
        }
        set line [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        if {abs($value - $line) > $tolerance} {
            lappend kept $time $value
        }
    }
    return [concat $kept [lrange $points end-1 end]]
}

# pwl points of a source from its sampled corners {time value ...}, redrawn from start: the
# value at start, then every later corner up to stop, on a time axis that begins at start
proc segments::redrawn {corners start stop} {
    if {[llength $corners] < 4 || [llength $corners] % 2} {
        error "a source needs two corners or more, as time value pairs"
    }
    set points {}
    set previous {}
    foreach {time value} $corners {
        if {$previous ne {} && $time <= [lindex $previous 0]} {
            error "corner at $time does not follow [lindex $previous 0]"
        }
        if {$time > $start && $time <= $stop} {
            if {![llength $points]} {
                if {$previous eq {}} {
                    error "the source begins after $start"
                }
                lassign $previous time0 value0
                lappend points 0 [expr {$value0 + ($value - $value0) * ($start - $time0) / ($time - $time0)}]
            }
            lappend points [expr {$time - $start}] $value
        }
        set previous [list $time $value]
    }
    if {![llength $points]} {
        error "no corner of the source after $start"
    }
    if {[lindex $points end-1] < $stop - $start} {
        lappend points [expr {$stop - $start}] [lindex $points end]
    }
    return $points
}

# rows of the segments in one time axis: each segment's times from its start, and its first row,
# the instant where the one before ended, dropped
proc segments::joined {segments} {
    set rows {}
    set start 0.0
    set first 1
    foreach segment $segments {
        if {![llength $segment]} {
            error "an empty segment"
        }
        if {!$first} {
            set segment [lrange $segment 1 end]
        }
        foreach row $segment {
            lappend rows [lreplace $row 0 0 [expr {$start + [lindex $row 0]}]]
        }
        set start [lindex $rows end 0]
        set first 0
    }
    return $rows
}

# ascii raw file of a transient, for ngspice's load
proc segments::write_raw {path title names types rows} {
    set file [open $path w]
    puts $file "Title: $title"
    puts $file "Plotname: Transient Analysis"
    puts $file "Flags: real"
    puts $file "No. Variables: [llength $names]"
    puts $file "No. Points: [llength $rows]"
    puts $file "Variables:"
    set index 0
    foreach name $names type $types {
        puts $file "\t$index\t$name\t$type"
        incr index
    }
    puts $file "Values:"
    set point 0
    foreach row $rows {
        puts $file " $point\t[format %.15e [lindex $row 0]]"
        foreach value [lrange $row 1 end] {
            puts $file "\t[format %.15e $value]"
        }
        incr point
    }
    close $file
}
