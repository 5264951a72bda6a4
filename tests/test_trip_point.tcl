# known answers for the trip-point deck: its search on a behavioural stand-in with planted trip
# points, and copies of the real deck with a source in series with the comparator's hold input
source [file join [file dirname [info script]] deck_tests.tcl]
set work [work_folder trip_point]

set deck [slurp benches/trip_point.sp]
set standin [slurp tests/cases/trip_point_standin.sp]

# the deck's search from its parameters on, after the stand-in's circuit
set search_start [string first ".csparam supply" $deck]
if {$search_start < 0} {
    error "benches/trip_point.sp has no line .csparam supply"
}
set search [string range $deck $search_start end]
set planted_line ".param trip16=0 trip511=0 trip512=0 trip1008=0"
if {[string first $planted_line $standin] < 0} {
    error "tests/cases/trip_point_standin.sp has no line '$planted_line'"
}

# planted trips in mV for the states of codes 16, 511, 512 and 1008
set standin_cases {
    worst_first {-0.5 0.3 0.1 -0.2}
    worst_last {0.2 -0.1 -0.3 0.5}
    beyond {0.1 0.1 3.0 0.1}
}
set config [list "include = \"signoff/conifer_adc.toml\""]
foreach {name trips} $standin_cases {
    lassign $trips trip16 trip511 trip512 trip1008
    set planted ".param trip16=${trip16}m trip511=${trip511}m trip512=${trip512}m trip1008=${trip1008}m"
    spill $work/standin_$name.sp "[string map [list $planted_line $planted] $standin]\n$search"
    lappend config "" {[[bench]]} "name = \"trip_standin_$name\"" "deck = \"$work/standin_$name.sp\""
}

# copies of the deck in the state of code 16 alone, the shift on the comparator's hold input
set original "xcompare vdd 0 hold top cmp_clk q rdy comparator"
set states "set states = ( 16 511 512 1008 )"
foreach {text where} [list $original "an instance line" $states "a states line"] {
    if {[string first $text $deck] < 0} {
        error "benches/trip_point.sp has no $where '$text'"
    }
}
set title [lindex [split $deck \n] 0]
set shifts {none 0 plus 0.3m minus -0.3m}
foreach {name shift} $shifts {
    set copy [string map [list $title \
        "trip_point copy with a deliberate test change: $shift V in series with the comparator's hold input, state of code 16 alone" \
        $original "vshift hold_shifted hold dc $shift\nxcompare vdd 0 hold_shifted top cmp_clk q rdy comparator" \
        $states "set states = ( 16 )"] $deck]
    spill $work/shift_$name.sp $copy
    lappend config "" {[[bench]]} "name = \"trip_shift_$name\"" "deck = \"$work/shift_$name.sp\"" \
        {as_printed = ["trip16_mv"]}
}
spill $work/trip.toml [join $config \n]\n

set printed [simulate $work/trip.toml {
    {trip_standin_worst_first trip_standin_worst_last trip_standin_beyond}
    {trip_shift_none trip_shift_plus trip_shift_minus}
}]

test standin-states {planted trips read back state by state} -body {
    set text [dict get $printed trip_standin_worst_first]
    list [near [figure trip16_mv $text] -0.5 0.03] [near [figure trip511_mv $text] 0.3 0.03] \
        [near [figure trip512_mv $text] 0.1 0.03] [near [figure trip1008_mv $text] -0.2 0.03]
} -result {1 1 1 1}

test standin-worst-first {the worst is the largest magnitude with its sign, first state} -body {
    set text [dict get $printed trip_standin_worst_first]
    list [near [figure trip_worst_mv $text] -0.5 0.03] [near [figure trip_spread_mv $text] 0.8 0.05]
} -result {1 1}

test standin-worst-last {the worst is the largest magnitude with its sign, last state} -body {
    set text [dict get $printed trip_standin_worst_last]
    list [near [figure trip_worst_mv $text] 0.5 0.03] [near [figure trip_spread_mv $text] 0.8 0.05]
} -result {1 1}

test standin-beyond {a trip beyond the bracket fails the run and leaves no figure} -body {
    set text [dict get $printed trip_standin_beyond]
    list [figure trip512_mv $text] [figure trip16_mv $text] [figure trip_worst_mv $text] \
        [regexp {error: trip point of state 512 outside the bracket} $text]
} -result {{} {} {} 1}

test shift-plus {a +0.3 mV shift of the hold input raises the trip point by 0.3 mV} -body {
    set base [figure trip16_mv [dict get $printed trip_shift_none]]
    set shifted [figure trip16_mv [dict get $printed trip_shift_plus]]
    expr {$base ne "" && [near $shifted [expr {$base + 0.3}] 0.06]}
} -result 1

test shift-minus {a -0.3 mV shift lowers it by 0.3 mV, sign kept} -body {
    set base [figure trip16_mv [dict get $printed trip_shift_none]]
    set shifted [figure trip16_mv [dict get $printed trip_shift_minus]]
    expr {$base ne "" && [near $shifted [expr {$base - 0.3}] 0.06]}
} -result 1

test reader-garbled {a garbled or missing figure reads as none} -body {
    list [figure trip16_mv "trip_point typ: trip16_mv=-0.4x1, trip_worst_mv=nan"] \
        [figure trip_worst_mv "trip_point typ: trip16_mv=-0.4x1, trip_worst_mv=nan"] \
        [figure trip16_mv "trip_point typ: trip511_mv=0.1"]
} -result {{} {} {}}

finish $printed
