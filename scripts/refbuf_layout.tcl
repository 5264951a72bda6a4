file mkdir build/layout
cd build/layout
file delete -force refbuf.mag refbuf.gds refbuf_magic.spice

drc off
load refbuf -force
select top cell
units microns
snap internal

# geometry helpers, in um

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# one cut a pad; the cuts of a stack sit on top of one another
proc via {x y vias} {
    foreach type $vias {
        rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc port_label {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

set verticals {}

# vertical metal3 from a pin to its trunk; x is kept for the overlap check
proc riser {x y1 y2} {
    global verticals
    lappend verticals [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# place a generated cell with its origin at x y
proc place {name generator x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# a transistor with its gate contact on top only; returns where its terminals are
proc mos {name type x y w l nf} {
    if {$nf > 1} {
        place $name sg13g2::sg13_lv_$type $x $y w $w l $l nf $nf botc 0 viagate 0 conn_gates 1 doports 0
    } else {
        place $name sg13g2::sg13_lv_$type $x $y w $w l $l nf 1 botc 0 viagate 0 doports 0
    }
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return [dict create x $x y $y w $w l $l nf $nf strips $strips \
        top [expr {$y + $w / 2.0 - 0.125}] bottom [expr {$y - $w / 2.0 - 0.065}] \
        middle [expr {$y - 0.095}] gate [expr {$y + $w / 2.0 + 0.125}] bus [expr {$y + $w / 2.0 + 0.65}]]
}

# drains (even strips) up to a metal2 bus above the gate contact
proc drain_bus {device} {
    set bus [dict get $device bus]
    set strips [dict get $device strips]
    set last 0
    for {set k 0} {$k < [llength $strips]} {incr k 2} {
        set xs [lindex $strips $k]
        rect m2 [expr {$xs - 0.1}] [dict get $device top] [expr {$xs + 0.1}] [expr {$bus + 0.15}]
        set last $xs
    }
    rect m2 [expr {[lindex $strips 0] - 0.1}] [expr {$bus - 0.15}] [expr {$last + 0.1}] [expr {$bus + 0.15}]
}

# a drain pin on the bus, over drain strip k
proc drain_pin {device {k 0}} {
    set xs [lindex [dict get $device strips] $k]
    via $xs [dict get $device bus] {via2}
    return [list $xs [dict get $device bus]]
}

# gate pin: at the middle of a single finger, else right of the last strip
proc gate_pin {device} {
    set gate [dict get $device gate]
    if {[dict get $device nf] == 1} {
        set xg [dict get $device x]
    } else {
        set end [lindex [dict get $device strips] end]
        set xg [expr {$end + 0.8}]
        rect m1 $end [expr {$gate - 0.08}] [expr {$xg + 0.2}] [expr {$gate + 0.08}]
    }
    via $xg $gate {via1 via2}
    return [list $xg $gate]
}

# sources (odd strips) down to a tie ring at ring_y, through metal2 and a short metal1 stub
proc sources_to_ring {device ring_y} {
    set strips [dict get $device strips]
    for {set k 1} {$k < [llength $strips]} {incr k 2} {
        set xs [lindex $strips $k]
        set landing [expr {$ring_y + 0.6}]
        rect m2 [expr {$xs - 0.1}] [expr {$landing - 0.2}] [expr {$xs + 0.1}] [dict get $device bottom]
        via $xs $landing {via1}
        rect m1 [expr {$xs - 0.15}] $ring_y [expr {$xs + 0.15}] $landing
    }
}

proc tie_ring {kind x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    if {$kind eq "nwell"} {
        sg13g2::nwell_draw
    } else {
        sg13g2::subconn_guard_draw
    }
}

# trunks of the routing channel, metal4
set trunk_y [dict create ibias 31.5 cz 32.7 d2 33.9 d1 35.1 tail 36.3 out 37.5 rg 38.7]
set trunk_pins [dict create]

proc to_trunk {net pin} {
    global trunk_y trunk_pins
    lassign $pin x y
    set yt [dict get $trunk_y $net]
    riser $x $y $yt
    via $x $yt {via3}
    dict lappend trunk_pins $net $x
}

# input pair, ABBA ABBA in a column with a dummy at each end
set pair_x 10.0
set pair_w 1.5
set pair_pitch 2.75
set pair_order {dummy a b b a a b b a dummy}
set nring_y 0.0
set nring_top 29.5
set nring_left 1.0
set nring_right 49.5
set d1_x [expr {$pair_x - 5.4}]
set d2_x [expr {$pair_x - 6.4}]
set inn_x [expr {$pair_x - 2.5}]
set inp_x [expr {$pair_x + 2.5}]
set tail_x [expr {$pair_x + 4.19}]
set units {}
set i 0
foreach unit $pair_order {
    set y [expr {2.375 + $pair_pitch * $i}]
    set device [mos pair$i nmos $pair_x $y $pair_w 8 1]
    lappend units $device
    lassign [dict get $device strips] xd xs
    set gate [dict get $device gate]
    if {$unit eq "dummy"} {
        # gate, drain and source on vss
        rect m1 [expr {$xd - 0.15}] [expr {$gate - 0.3}] [expr {$xs + 0.15}] [expr {$gate + 0.08}]
        rect m1 $nring_left [expr {$gate - 0.3}] [expr {$xd - 0.15}] [expr {$gate + 0.08}]
    } else {
        set yd [dict get $device middle]
        if {$unit eq "a"} {
            set line $d1_x
            set xg $inn_x
        } else {
            set line $d2_x
            set xg $inp_x
        }
        rect m2 [expr {$line - 0.2}] [expr {$yd - 0.15}] [expr {$xd + 0.1}] [expr {$yd + 0.15}]
        via $line $yd {via2}
        rect m1 [expr {$xg - 0.2}] [expr {$gate - 0.08}] [expr {$xg + 0.2}] [expr {$gate + 0.08}]
        via $xg $gate {via1 via2}
    }
    incr i
}

# sources joined on metal2 from the first active unit to the last
set first [lindex $units 1]
set second [lindex $units 2]
set last [lindex $units end-1]
set first_y [dict get $first middle]
set last_y [dict get $last middle]
rect m2 [expr {$tail_x - 0.15}] [dict get $first bottom] [expr {$tail_x + 0.15}] [dict get $last top]
via $tail_x $last_y {via2}
to_trunk d1 [list $d1_x $first_y]
to_trunk d2 [list $d2_x [expr {$first_y + $pair_pitch}]]
to_trunk tail [list $tail_x $last_y]
set input_top [expr {[dict get $trunk_y ibias] - 0.8}]
riser $inn_x [dict get $first gate] $input_top
riser $inp_x [dict get $second gate] $input_top

# bias diode and sinks
set sinks [dict create mb {21.0 1 ibias} m5 {29.0 3.8 tail} m7 {37.0 5 out} m9 {45.0 1 rg}]
dict for {name spec} $sinks {
    lassign $spec x w drain
    set device [mos $name nmos $x 10.0 $w 4 1]
    drain_bus $device
    sources_to_ring $device $nring_y
    to_trunk $drain [drain_pin $device]
    to_trunk ibias [gate_pin $device]
}
tie_ring ptap $nring_left $nring_y $nring_right $nring_top

# mirrors and second stage, n-well on vdd
set prow_y 45.0
set pring_y 40.9
set pring_top 49.7
set m3 [mos m3 pmos 16.0 $prow_y 4.8 2 10]
set m4 [mos m4 pmos 44.0 $prow_y 4.8 2 10]
set m6 [mos m6 pmos 66.0 $prow_y 4.82 0.5 11]
foreach device [list $m3 $m4 $m6] {
    drain_bus $device
    sources_to_ring $device $pring_y
}
to_trunk d1 [drain_pin $m3 2]
to_trunk d1 [gate_pin $m3]
to_trunk d2 [drain_pin $m4]
to_trunk d1 [gate_pin $m4]
to_trunk out [drain_pin $m6 2]
to_trunk d2 [gate_pin $m6]
tie_ring nwell 2.0 $pring_y 72.5 $pring_top

# nulling resistor and replica diode, n-well on the output
set m8 [mos m8 pmos 80.0 $prow_y 4.25 1 4]
set m10 [mos m10 pmos 88.0 $prow_y 5 1 2]
foreach device [list $m8 $m10] {
    drain_bus $device
    sources_to_ring $device $pring_y
}
to_trunk cz [drain_pin $m8]
to_trunk rg [gate_pin $m8]
to_trunk rg [drain_pin $m10]
to_trunk rg [gate_pin $m10]
set outwell_x 76.5
rect m1 [expr {$outwell_x - 0.15}] [expr {$pring_y - 0.8}] [expr {$outwell_x + 0.15}] $pring_y
via $outwell_x [expr {$pring_y - 0.8}] {via1 via2}
to_trunk out [list $outwell_x [expr {$pring_y - 0.8}]]
tie_ring nwell 75.5 $pring_y 92.0 $pring_top

# miller capacitor, four equal units in two rows
set cap_x {108.1 135.3}
set cap_y {12.1 42.3}
set k 1
foreach yc $cap_y {
    foreach xc $cap_x {
        place cc$k sg13g2::cap_cmim $xc $yc w 23 l 23
        incr k
    }
}
lassign $cap_x left right
lassign $cap_y lower upper
# bottom plates (cz) on metal5, top plates (d2) on TopMetal1
rect m5 [expr {$left - 5}] [expr {$lower + 12.1}] [expr {$left + 5}] [expr {$upper - 12.1}]
foreach yc $cap_y {
    rect m5 [expr {$left + 12.1}] [expr {$yc - 5}] [expr {$right - 12.1}] [expr {$yc + 5}]
    rect m6 [expr {$left + 11.3}] [expr {$yc - 1.5}] [expr {$right - 11.3}] [expr {$yc + 1.5}]
}
rect m6 [expr {$left - 2}] [expr {$lower + 11.3}] [expr {$left + 2}] [expr {$upper - 11.3}]

# the trunks pass above the gap between the rows, so d2 and cz come down to it on metal5 left of the plates
set strap_y [expr {($lower + $upper) / 2.0}]
set d2_land 86.0
set d2_top [expr {[dict get $trunk_y d2] + 0.5}]
rect m5 [expr {$d2_land - 1.5}] [expr {$strap_y - 1.5}] [expr {$d2_land + 1.5}] $d2_top
rect via5 [expr {$d2_land - 0.5}] [expr {$strap_y - 0.5}] [expr {$d2_land + 0.5}] [expr {$strap_y + 0.5}]
rect m6 [expr {$d2_land - 1.5}] [expr {$strap_y - 1}] [expr {$left - 2}] [expr {$strap_y + 1}]
via $d2_land [dict get $trunk_y d2] {via4}
dict lappend trunk_pins d2 $d2_land
set cz_land 92.5
set cz_top [expr {[dict get $trunk_y cz] + 0.5}]
rect m5 [expr {$cz_land - 1}] [expr {$strap_y - 2}] [expr {$cz_land + 1}] $cz_top
rect m5 [expr {$cz_land - 1}] [expr {$strap_y - 2}] [expr {$left - 5}] [expr {$strap_y + 2}]
via $cz_land [dict get $trunk_y cz] {via4}
dict lappend trunk_pins cz $cz_land

# trunks
dict for {net xs} $trunk_pins {
    set yt [dict get $trunk_y $net]
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$yt - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$yt + 0.25}]
}

# risers of different nets must not share a track
foreach a $verticals {
    foreach b $verticals {
        if {$a eq $b} continue
        lassign $a xa lo_a hi_a
        lassign $b xb lo_b hi_b
        if {abs($xa - $xb) < 0.7 && $lo_a < $hi_b + 0.5 && $lo_b < $hi_a + 0.5} {
            puts stderr "riser conflict: $a $b"
            exit 1
        }
    }
}

# ports
foreach net {ibias out} {
    set x [tcl::mathfunc::min {*}[dict get $trunk_pins $net]]
    set yt [dict get $trunk_y $net]
    port_label $net m4 $x [expr {$yt - 0.25}] [expr {$x + 0.5}] [expr {$yt + 0.25}]
}
port_label inn m3 [expr {$inn_x - 0.15}] [expr {$input_top - 0.5}] [expr {$inn_x + 0.15}] $input_top
port_label inp m3 [expr {$inp_x - 0.15}] [expr {$input_top - 0.5}] [expr {$inp_x + 0.15}] $input_top
port_label vss m1 10.0 [expr {$nring_y - 0.08}] 11.0 [expr {$nring_y + 0.08}]
port_label vdd m1 10.0 [expr {$pring_top - 0.08}] 11.0 [expr {$pring_top + 0.08}]

# inner nets, so that the extracted netlist keeps the schematic's names
foreach net {tail d1 d2 cz rg} {
    set x [tcl::mathfunc::min {*}[dict get $trunk_pins $net]]
    set yt [dict get $trunk_y $net]
    port_label $net m4 $x [expr {$yt - 0.25}] [expr {$x + 0.5}] [expr {$yt + 0.25}]
}

select top cell
save refbuf
gds write refbuf.gds

# capacitance-only extraction of the flattened cell, as signoff extracts it
flatten refbuf_flat
load refbuf_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
# the closing .ends lets refbuf_pex.tcl tell a whole netlist from a cut one
ext2spice subcircuit top on
ext2spice -o refbuf_magic.spice
foreach file [glob -nocomplain *.ext] {
    file delete $file
}
quit -noprompt
