# known answers for supply_ripple's arithmetic: its analyses and figures after a stand-in whose
# vdac and top plate follow vdd through known transfers
source [file join [file dirname [info script]] deck_tests.tcl]
set work [work_folder supply_ripple]

set deck [slurp benches/supply_ripple.sp]
set standin [slurp tests/cases/supply_ripple_standin.sp]

# the deck's analyses and arithmetic, after the stand-in's circuit
set control_start [string first "\n.control" $deck]
if {$control_start < 0} {
    error "benches/supply_ripple.sp has no .control section"
}
set control [string range $deck $control_start end]

set low_pass "rfilter tenth vdac 1k\ncfilter vdac 0 265.258p"
set high_pass "cfilter tenth vdac 265.258p\nrfilter vdac 0 1k"
set still_hold "vhold hold 0 0.4\n"
foreach {text where} [list $low_pass "a low-pass filter" $still_hold "a hold source"] {
    if {[string first $text $standin] < 0} {
        error "tests/cases/supply_ripple_standin.sp has no $where"
    }
}

# low-pass: the lower rejection at 600 kHz; high-pass: at 1.2 MHz; no hold: a missing node
set cases [list \
    low_pass $standin \
    high_pass [string map [list $low_pass $high_pass] $standin] \
    no_hold [string map [list $still_hold ""] $standin]]
set config [list "include = \"signoff/conifer_adc.toml\""]
foreach {name circuit} $cases {
    spill $work/$name.sp "$circuit$control"
    lappend config "" {[[bench]]} "name = \"ripple_$name\"" "deck = \"$work/$name.sp\""
}
spill $work/ripple.toml [join $config \n]\n

set printed [simulate $work/ripple.toml {{ripple_low_pass ripple_high_pass ripple_no_hold}}]

test low-pass-rejection {a tenth of vdd, 3.01 dB down at 600 kHz and 6.99 dB at 1.2 MHz} -body {
    set text [dict get $printed ripple_low_pass]
    list [near [figure psrr_vdac_600k_db $text] 23.01 0.05] [near [figure psrr_vdac_1200k_db $text] 26.99 0.05] \
        [near [figure psrr_vdac_min_db $text] 23.01 0.05]
} -result {1 1 1}

test high-pass-rejection {the least rejection is taken at 1.2 MHz when it lies there} -body {
    set text [dict get $printed ripple_high_pass]
    list [near [figure psrr_vdac_600k_db $text] 23.01 0.05] [near [figure psrr_vdac_1200k_db $text] 20.97 0.05] \
        [near [figure psrr_vdac_min_db $text] 20.97 0.05]
} -result {1 1 1}

test top-rejection {top less hold at a fiftieth of vdd reads 33.98 dB} -body {
    near [figure psrr_top_600k_db [dict get $printed ripple_low_pass]] 33.98 0.05
} -result 1

test ripple-error {5 mV of ripple gives 0.1 mV on top less hold and a limit of 9.77 mV} -body {
    set text [dict get $printed ripple_low_pass]
    list [near [figure ripple_error_mv $text] 0.1 0.002] [near [figure ripple_error_lsb $text] 0.128 0.003] \
        [near [figure ripple_limit_mv $text] 9.766 0.2] [near [figure ripple_fire_mv $text] 0.1 0.002]
} -result {1 1 1 1}

test no-hold {a deck without the hold node leaves no figure of top less hold} -body {
    set text [dict get $printed ripple_no_hold]
    list [figure psrr_top_600k_db $text] [figure ripple_error_mv $text] [figure ripple_limit_mv $text]
} -result {{} {} {}}

finish $printed
