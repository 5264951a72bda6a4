# known-answer copies of the comparator offset deck: a source in series with the comparator's
# hold input moves its trip point by a known amount, which the deck must read back with size
# and sign, and a shift beyond the bracket must leave no figure
package require tcltest
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set work build/tests/comparator_offset
file mkdir $work

# the copies carry the shared inputs inline, with the shift on the comparator's hold input
set deck [read [set channel [open benches/comparator_offset.sp]]]
close $channel
set inputs [read [set channel [open benches/comparator_inputs.spice]]]
close $channel
set include ".include benches/comparator_inputs.spice\n"
set original "xcompare vdd 0 hold top clk q rdy comparator"
if {[string first $include $deck] < 0} {
    error "benches/comparator_offset.sp does not include benches/comparator_inputs.spice"
}
if {[string first $original $inputs] < 0} {
    error "benches/comparator_inputs.spice has no line '$original'"
}

set shifts {plus6 6m minus3 -3m beyond 12m beyond_low -12m}
set config [list "include = \"signoff/conifer_adc.limits.toml\"" "" \
    {[library]} \
    {cells = ["dac", "sample_switch", "comparator"]} \
    {schematic = "spice/{cell}.spice"}]
foreach {name shift} $shifts {
    set shifted [string map [list $original \
        "vshift hold_shifted hold dc $shift\nxcompare vdd 0 hold_shifted top clk q rdy comparator"] $inputs]
    set copy [string map [list $include $shifted] $deck]
    set channel [open $work/$name.sp w]
    puts -nonewline $channel $copy
    close $channel
    lappend config "" {[[bench]]} "name = \"offset_$name\"" "deck = \"$work/$name.sp\""
}
set channel [open $work/offset.toml w]
puts $channel [join $config \n]
close $channel

# the four copies at typ, in parallel
set pipes {}
foreach {name shift} $shifts {
    dict set pipes $name [open "|signoff sim $work/offset.toml offset_$name --corner typ -j 1 2>@1"]
}
set printed {}
foreach {name shift} $shifts {
    set channel [dict get $pipes $name]
    set text [read $channel]
    if {[catch {close $channel}]} {
        append text "\n(signoff sim exited non-zero)"
    }
    dict set printed $name $text
}

proc offset_of {text} {
    if {[regexp {offset_mv=(-?[0-9.eE+-]+)} $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

test offset-plus6 {a +6 mV shift of the hold input reads back near +6 mV} -body {
    set value [offset_of [dict get $printed plus6]]
    expr {$value ne "" && abs($value - 6.0) < 0.25}
} -result 1

test offset-minus3 {a -3 mV shift reads back near -3 mV, sign kept} -body {
    set value [offset_of [dict get $printed minus3]]
    expr {$value ne "" && abs($value + 3.0) < 0.25}
} -result 1

test offset-beyond {a +12 mV shift lies beyond the bracket and leaves no figure} -body {
    set text [dict get $printed beyond]
    list [offset_of $text] [regexp {outside the bracket|edge of the bracket} $text]
} -result {{} 1}

test offset-beyond-low {a -12 mV shift lies beyond the bracket and leaves no figure} -body {
    set text [dict get $printed beyond_low]
    list [offset_of $text] [regexp {outside the bracket|edge of the bracket} $text]
} -result {{} 1}

foreach {name shift} $shifts {
    puts "offset_$name ($shift): [string trim [dict get $printed $name]]"
}
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
