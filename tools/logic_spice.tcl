#!/usr/bin/env tclsh
# The kit-cell logic stops on the time step at some corners although the circuit is sound: once a
# Newton attempt ends in NaN, every smaller retry starts from it. The frame therefore runs as
# segments, each restarted from every node voltage of the last accepted point of the one before,
# with its sources redrawn from that instant. The restart takes an operating point with each node
# held by its .ic rather than uic, because uic would start the devices' internal gate nodes,
# which .ic cannot name, at 0 V. The deck's own checks then run on the joined waveforms.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] segments.tcl]

set root [pwd]
set folder [measure::environment SIGNOFF_DIR]
set header [measure::environment SIGNOFF_HEADER]
set stdcells [file join [measure::environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set deck [file join $root benches logic_spice.sp]
set most_segments 8
set marker "segment written"

# deck lines after the title, continuations joined, includes made whole
set circuit {}
set control {}
set part circuit
foreach line [lrange [split [measure::read_file $deck] \n] 1 end] {
    if {[regexp {^\.include\s+(\S+)$} $line -> path] && [file pathtype $path] ne "absolute"} {
        set line ".include [file join $root $path]"
    }
    if {[string match -nocase .control* [string trim $line]]} {
        set part control
        continue
    }
    if {[string match -nocase .endc* [string trim $line]]} {
        set part done
        continue
    }
    if {$part eq "done" || [string trim $line] eq ".end" || [string match {\**} [string trim $line]]} continue
    if {[string match +* $line] && [llength [set $part]]} {
        lset $part end "[lindex [set $part] end] [string range $line 1 end]"
        continue
    }
    lappend $part $line
}

# the one tran line of the checks, and the run's end passed to them
set tran [lsearch -all -regexp $control {^\s*tran\s}]
if {[llength $tran] != 1} {
    error "logic_spice.sp needs exactly one tran line in its control block"
}
set tran [lindex $tran 0]
if {[lsearch -regexp $circuit {^\.csparam\s+stop\s*=}] < 0} {
    error "logic_spice.sp passes no stop to its control block"
}

# independent voltage sources: name, nodes
set sources {}
foreach line $circuit {
    if {[regexp -nocase {^(v\S+)\s+(\S+)\s+(\S+)\s} $line -> name plus minus]} {
        lappend sources [list [string tolower $name] [string tolower $plus] [string tolower $minus]]
    }
}

proc launch {place lines} {
    file mkdir $place
    set file [open [file join $place run.sp] w]
    puts $file [join $lines \n]
    close $file
    set here [pwd]
    cd $place
    set status [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $here
    return $status
}

# each source's corners over the whole run, from the sources alone on 50 ps steps, because the
# transient sets no breakpoint at the end of a pulse edge
set place [file join $folder sources]
set saved {}
foreach source $sources {
    lassign $source name plus minus
    foreach node [list $plus $minus] {
        if {$node ne "0" && [lsearch -exact $saved "v($node)"] < 0} {
            lappend saved "v($node)"
        }
    }
}
set lines [list "logic_spice sources" ".include $header"]
foreach line $circuit {
    if {[regexp -nocase {^\.(param|func|csparam)\s} $line] || [regexp -nocase {^v\S+\s} $line]} {
        lappend lines $line
    }
}
lappend lines .control "set num_threads=1" "set filetype=binary" "save [join $saved]" "tran 50p \$&stop 0 50p" \
    "write [file join $place sources.raw]" "echo $marker" .endc .end
launch $place $lines
if {[segments::outcome [file join $place run.log] $marker] ne "done"} {
    error "the sources alone stopped"
}
set raw [file join $place sources.raw]
set found [segments::raw_header $raw]
set source_rows [segments::raw_rows $raw $found [segments::columns $found $saved]]
set corners {}
foreach source $sources {
    lassign $source name plus minus
    set points {}
    set plus_index [expr {[lsearch -exact $saved "v($plus)"] + 1}]
    set minus_index [expr {$minus eq "0" ? -1 : [lsearch -exact $saved "v($minus)"] + 1}]
    foreach row $source_rows {
        set value [lindex $row $plus_index]
        if {$minus_index > 0} {
            set value [expr {$value - [lindex $row $minus_index]}]
        }
        lappend points [lindex $row 0] $value
    }
    dict set corners $name [segments::corners $points 1e-9]
}
set stop [lindex $source_rows end 0]

# segments, each from where the last one stopped
set wanted [lmap word [lrange [regexp -all -inline {\S+} [join [lsearch -all -inline -regexp $control {^\s*save\s}]]] 1 end] {
    string tolower $word
}]
set start 0.0
set pieces {}
set starts {}
for {set number 0} {$number < $most_segments} {incr number} {
    set place [file join $folder segment$number]
    set lines [list "logic_spice segment $number from $start s" ".include $header" ".include $stdcells"]
    foreach line $circuit {
        regexp {^\S*} [string tolower $line] name
        if {$number > 0 && [dict exists $corners $name]} {
            set source [lsearch -inline -index 0 $sources $name]
            set points [segments::redrawn [dict get $corners $name] $start $stop]
            set line "$name [lindex $source 1] [lindex $source 2] pwl([join [lmap value $points {format %.12g $value}]])"
        }
        lappend lines $line
    }
    if {$number > 0} {
        lappend lines {*}[segments::ic_lines [dict get $last names] [dict get $last types] $last_row]
    }
    set remaining [format %.12g [expr {$stop - $start}]]
    lappend lines .control "set num_threads=1" "set filetype=binary" "save all" \
        "tran 1n $remaining 0 100n" \
        "write [file join $place segment.raw]" "echo $marker" .endc .end
    launch $place $lines
    set outcome [segments::outcome [file join $place run.log] $marker]

    set raw [file join $place segment.raw]
    set last [segments::raw_header $raw]
    set reached [lindex [segments::raw_rows $raw $last {0} [expr {[dict get $last points] - 1}]] 0 0]
    lappend pieces [segments::raw_rows $raw $last [segments::columns $last $wanted]]
    lappend starts $start
    puts "segment $number: [format %.4f [expr {$start * 1e6}]] to [format %.4f [expr {($start + $reached) * 1e6}]] us, $outcome"
    if {$outcome eq "done"} break
    if {$reached <= 0} {
        error "segment $number stopped at its start"
    }
    set last_row [lindex [segments::raw_rows $raw $last [segments::columns $last [lrange [dict get $last names] 1 end]] [expr {[dict get $last points] - 1}]] 0]
    set start [expr {$start + $reached}]
}

# every node of every point fills about 140 MB a segment, and only the joined columns are kept
foreach number [lsearch -all $starts *] {
    file delete [file join $folder segment$number segment.raw]
}
if {$outcome ne "done"} {
    puts stderr "the frame was not complete after $most_segments segments"
    exit 1
}
if {abs($start + $reached - $stop) > 1e-12} {
    puts stderr "the last segment ended at [expr {$start + $reached}] s, not at $stop s"
    exit 1
}

# the deck's checks on the joined waveforms
set place [file join $folder checks]
file mkdir $place
set names [list time {*}$wanted]
set types [lmap name $names {
    expr {$name eq "time" ? "time" : [string match i(* $name] ? "current" : "voltage"}
}]
set rows [segments::joined $pieces]
segments::write_raw [file join $place joined.raw] "logic_spice, [llength $pieces] segments" $names $types $rows
set checks [lreplace $control $tran $tran "load [file join $place joined.raw]"]
set parameters [lsearch -all -inline -regexp -nocase $circuit {^\.(param|func|csparam)\s}]
launch $place [list "logic_spice checks" ".include $header" {*}$parameters .control {*}$checks "echo $marker" .endc .end]
segments::outcome [file join $place run.log] $marker 0
set log [file join $place run.log]
foreach line [split [measure::read_file $log] \n] {
    if {[string match "check failed*" $line]} {
        puts $line
    }
}
puts "segments = [llength $pieces]"
foreach name {code trk_fall_ns trk_rise_ns cmp_clk_delay_ns rdy_d_delay_ns done_cycles power_uw failures} {
    puts "$name = [measure::log_value $log $name]"
}
