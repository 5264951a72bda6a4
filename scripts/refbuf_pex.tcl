#!/usr/bin/env tclsh
# usage: tclsh refbuf_pex.tcl SCHEMATIC EXTRACTED OUTPUT

# the extractor numbers its devices, so a bench could not probe them by name. the fingers and
# units of each schematic device are merged into one instance of that name, with widths, areas
# and perimeters summed and ng set to the number of pieces. pieces that match no schematic
# device (the shorted dummies) are kept as they are

proc fail {message} {
    puts stderr "refbuf_pex: $message"
    exit 1
}

if {$argc != 3} {
    fail "usage: tclsh refbuf_pex.tcl SCHEMATIC EXTRACTED OUTPUT"
}
lassign $argv schematic_path extracted_path output_path

# cards with continuations joined, comments and blank lines dropped
proc read_cards {path} {
    if {[catch {open $path r} handle]} {
        fail "cannot read $path"
    }
    set cards {}
    while {[gets $handle line] >= 0} {
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string trim [string range $line 1 end]]"
        } elseif {[string trim $line] ne "" && [string index $line 0] ne "*"} {
            lappend cards [string trim $line]
        }
    }
    close $handle
    return $cards
}

proc words {card} {
    return [regexp -all -inline {\S+} $card]
}

# name, nodes, model and a dict of parameters with lower-case keys
proc split_card {card} {
    set nodes {}
    set params [dict create]
    foreach word [lrange [words $card] 1 end] {
        if {[regexp {^([^=]*)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    if {![llength $nodes]} {
        fail "no model in '$card'"
    }
    return [list [lindex [words $card] 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
}

proc parameter {card params key} {
    if {![dict exists $params $key]} {
        fail "no $key in '$card'"
    }
    return [dict get $params $key]
}

# scan rather than expr, which would read a leading zero as octal
proc number {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa suffix]
            || [scan $mantissa %g%n value used] != 2 || $used != [string length $mantissa]} {
        fail "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return $value
    }
    return [expr {$value * [dict get $scale $suffix]}]
}

# schematic
set ports ""
set order {}
set schematic [dict create]
foreach card [read_cards $schematic_path] {
    if {[string match -nocase .subckt* $card]} {
        set ports $card
    } elseif {[string match {[xX]*} $card]} {
        lassign [split_card $card] name nodes model params
        dict set schematic $name [list $nodes $model $params]
        lappend order $name
    }
}
if {$ports eq ""} {
    fail "no .subckt in $schematic_path"
}

# extraction, which must run to its .ends so that a cut file is refused
set cards [read_cards $extracted_path]
if {![string equal -nocase [lindex [words [lindex $cards end]] 0] .ends]} {
    fail "$extracted_path does not end in .ends"
}
set merged [dict create]
set caps {}
set others {}
set parasitics {}
set swapped [dict create ad as as ad pd ps ps pd]
foreach card $cards {
    set first [string index $card 0]
    if {$first in {c C}} {
        set fields [words $card]
        if {[llength $fields] < 4} {
            fail "short capacitor card '$card'"
        }
        number [lindex $fields 3]
        lappend parasitics $card
        continue
    }
    if {$first ni {x X}} continue
    lassign [split_card $card] - nodes model params
    if {$model eq "cap_cmim"} {
        lappend caps [list $nodes $params $card]
        continue
    }
    if {[llength $nodes] != 4} {
        fail "not four terminals in '$card'"
    }
    lassign $nodes drain gate source bulk
    set match ""
    foreach name $order {
        lassign [dict get $schematic $name] s_nodes s_model s_params
        if {$s_model ne $model || [lindex $s_nodes 1] ne $gate || [lindex $s_nodes 3] ne $bulk} continue
        set l_schematic [number [parameter $name $s_params l]]
        if {abs($l_schematic - [number [parameter $card $params l]]) > 1e-9} continue
        if {[lindex $s_nodes 0] eq $drain && [lindex $s_nodes 2] eq $source} {
            set match $name
            set flipped 0
        } elseif {[lindex $s_nodes 0] eq $source && [lindex $s_nodes 2] eq $drain} {
            set match $name
            set flipped 1
        }
        if {$match ne ""} break
    }
    if {$match eq ""} {
        lappend others [list $nodes $model $params]
        continue
    }
    if {![dict exists $merged $match]} {
        dict set merged $match [dict create w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    set entry [dict get $merged $match]
    dict set entry w [expr {[dict get $entry w] + [number [parameter $card $params w]]}]
    dict incr entry ng
    foreach key {ad as pd ps} {
        set other [expr {$flipped ? [dict get $swapped $key] : $key}]
        set value 0.0
        if {[dict exists $params $other]} {
            set value [number [dict get $params $other]]
        }
        dict set entry $key [expr {[dict get $entry $key] + $value}]
    }
    dict set merged $match $entry
}

# netlist in the schematic's order
set lines [list "* refbuf, extracted by Magic, devices named after the schematic" $ports]
set cap_names {}
foreach name $order {
    lassign [dict get $schematic $name] nodes model params
    if {$model eq "cap_cmim"} {
        lappend cap_names $name
        continue
    }
    if {![dict exists $merged $name]} {
        fail "$name is not in the extracted netlist"
    }
    set entry [dict get $merged $name]
    lappend lines [format "%s %s %s w=%.5gu l=%s ng=%d ad=%.5gp as=%.5gp pd=%.5gu ps=%.5gu pre_layout=0" \
        $name [join $nodes] $model [expr {[dict get $entry w] * 1e6}] [parameter $name $params l] \
        [dict get $entry ng] [expr {[dict get $entry ad] * 1e12}] [expr {[dict get $entry as] * 1e12}] \
        [expr {[dict get $entry pd] * 1e6}] [expr {[dict get $entry ps] * 1e6}]]
}
if {[llength $caps] != [llength $cap_names]} {
    fail "[llength $caps] capacitors extracted, [llength $cap_names] in the schematic"
}
foreach name $cap_names cap $caps {
    lassign $cap nodes params card
    lappend lines "$name [join $nodes] cap_cmim w=[parameter $card $params w] l=[parameter $card $params l]"
}
set index 0
foreach other $others {
    lassign $other nodes model params
    set sizes [lmap {key value} $params {string cat $key = $value}]
    lappend lines "XDUMMY$index [join $nodes] $model [join $sizes]"
    incr index
}

# magic lists the capacitors in no fixed order. lsort is stable, so cards on the same nodes keep theirs
proc by_nodes {a b} {
    foreach x [lsort [lrange [words $a] 1 2]] y [lsort [lrange [words $b] 1 2]] {
        if {$x eq $y} continue
        if {$x eq ""} {return -1}
        if {$y eq ""} {return 1}
        return [string compare $x $y]
    }
    return 0
}
set index 0
foreach card [lsort -command by_nodes $parasitics] {
    lappend lines "C$index [join [lrange [words $card] 1 end]]"
    incr index
}
lappend lines ".ends refbuf"

if {[catch {open $output_path w} handle]} {
    fail "cannot write $output_path"
}
fconfigure $handle -translation lf -encoding utf-8
puts $handle [join $lines "\n"]
close $handle
