#!/usr/bin/env tclsh
# trim: block runs of one mismatch sample, then the model and the trim procedure over the 32 words

set tools [file dirname [info script]]
source [file join $tools model_params.tcl]
source [file join $tools model.tcl]
source [file join $tools trim.tcl]

# the samples already run in parallel, so each runs its block decks one at a time
set model_params::workers 1

set lsb [expr {0.8 / 1024}]
set words 32
set nominal_word 16
set ideal 1023

# the tester's ramp, 1012 to 1024 LSB in 1/8 LSB steps
set start 1012
set step 0.125

# the noiseless search, a coarse ramp over a wide window and a fine one about its count
set coarse_start 959
set coarse_step 0.5
set coarse_points 256
set fine_step [expr {1.0 / 64}]
set fine_points 128

# one conversion at the middle of each step, so that counting places the transition on a
# step boundary without a half-step bias
proc ramp_levels {start step points} {
    set levels {}
    for {set k 0} {$k < $points} {incr k} {
        lappend levels [expr {($start + ($k + 0.5) * $step) * $::lsb}]
    }
    return $levels
}

# the comparator noise from its own block run where the sample leaves it out; the settling
# residue and tracking delay are set to zero, because each level is held for a whole frame and
# the last transition is decided at trials whose dac step is a few LSB, where the residue
# scales to well under a microvolt
proc missing_params {folder sample} {
    set params [dict create]
    if {![dict exists $sample comparator_noise]} {
        model_params::run_decks $folder [model_params::decks comparator_noise]
        set params [model_params::read_comparator_noise [file join $folder comparator_noise run.log]]
    }
    if {![dict exists $sample residue]} {
        dict set params residue 0.0
    }
    for {set k 0} {$k < 9} {incr k} {
        if {![dict exists $sample tracking_delay_$k]} {
            dict set params tracking_delay_$k 0.0
        }
    }
    return $params
}

proc word_params {sample word} {
    set params [dict filter $sample script {name value} {expr {![string match vtap_* $name]}}]
    dict set params vtap [dict get $sample vtap_$word]
    return $params
}

# count of codes below 1023 over a ramp that must cross the last transition
proc counted_transition {codes start step what} {
    lassign [trim::transition $codes $start $step] transition below
    if {$below == 0 || $below == [llength $codes]} {
        error "$what: the last transition is outside the ramp from $start LSB"
    }
    return $transition
}

# last transition of the model with every random source off, to 1/64 LSB
proc quiet_transition {folder params} {
    set coarse [model::run [file join $folder coarse] $params -noise 0 \
        -levels [ramp_levels $::coarse_start $::coarse_step $::coarse_points]]
    set rough [counted_transition $coarse $::coarse_start $::coarse_step "$folder coarse"]

    set fine_start [expr {$rough - $::fine_step * $::fine_points / 2}]
    set fine [model::run [file join $folder fine] $params -noise 0 \
        -levels [ramp_levels $fine_start $::fine_step $::fine_points]]
    return [counted_transition $fine $fine_start $::fine_step "$folder fine"]
}

if {[catch {
    set folder [measure::environment SIGNOFF_DIR]
    set seed [measure::environment SIGNOFF_SEED]
    if {![string is integer -strict $seed]} {
        error "SIGNOFF_SEED '$seed' is not an integer"
    }

    set started [clock milliseconds]
    set all_words {}
    for {set word 0} {$word < $words} {incr word} {
        lappend all_words $word
    }
    set sample [model_params::sample $folder $all_words]
    set sample [dict merge $sample [missing_params [file join $folder comparator] $sample]]
    set block_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # every word converts the ramp with its own noise, as a tester's repeated ramps would
    set started [clock milliseconds]
    set points [trim::ramp_points $start $step]
    set levels [ramp_levels $start $step $points]
    set word_codes [dict create]
    for {set word 0} {$word < $words} {incr word} {
        set noise_seed [expr {($seed * $words + $word) % 2147483647}]
        dict set word_codes $word [model::run [file join $folder word_$word] [word_params $sample $word] \
            -levels $levels -seed $noise_seed -noise 1]
    }
    lassign [trim::pick $word_codes $start $step] trim_word trim_estimate

    set before [expr {[quiet_transition [file join $folder quiet_$nominal_word] [word_params $sample $nominal_word]] - $ideal}]
    set after $before
    if {$trim_word != $nominal_word} {
        set after [expr {[quiet_transition [file join $folder quiet_$trim_word] [word_params $sample $trim_word]] - $ideal}]
    }
    set model_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts [format "fs_error_before_lsb = %.4f" [expr {abs($before)}]]
puts [format "fs_error_after_lsb = %.4f" [expr {abs($after)}]]
puts "trim_word = $trim_word"
puts [format "fs_error_before_signed_lsb = %.4f" $before]
puts [format "fs_error_after_signed_lsb = %.4f" $after]
puts [format "trim_estimate_lsb = %.4f" $trim_estimate]
puts [format "block_wall_s = %.1f" $block_seconds]
puts [format "model_wall_s = %.1f" $model_seconds]
