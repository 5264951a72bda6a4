# runs the real-number model (build/model/model_run.vvp) on a parameter set

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {
        vtap buffer_offset c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cd ctop chold comparator_offset
        comparator_noise reference_noise residue tracking_delay_0 tracking_delay_1
        tracking_delay_2 tracking_delay_3 tracking_delay_4 tracking_delay_5 tracking_delay_6
        tracking_delay_7 tracking_delay_8 temperature
    }
}

proc model::write_params {path params} {
    variable names
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model parameter $name is missing"
        }
    }
    set file [open $path w]
    dict for {name value} $params {
        if {![string is double -strict $value]} {
            close $file
            error "model parameter $name is not a number: '$value'"
        }
        puts $file [format "%s %.9e" $name $value]
    }
    close $file
}

# a parameter file as model::write_params writes it
proc model::read_params {path} {
    variable names
    if {![file readable $path]} {
        error "no model parameters at $path"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set params {}
    foreach line $lines {
        if {[string match #* $line]} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: unreadable line '$line'"
        }
        dict set params {*}$line
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$path: model parameter $name is missing"
        }
    }
    return $params
}

# the codes of one model run, in order of conversion
proc model::run {folder params args} {
    variable root
    set options [dict merge {-levels {} -sine {} -seed 1 -noise 1 -decision_time 20e-9 -sampled {}} $args]
    if {[dict size $options] != 6} {
        error "model::run: unknown option in '$args'"
    }
    file mkdir $folder
    set parameter_file [file join $folder model_params.txt]
    set codes_file [file join $folder codes.txt]
    write_params $parameter_file $params
    file delete $codes_file

    set command [list vvp -n [file join $root build model model_run.vvp] +params=$parameter_file \
        +codes=$codes_file +seed=[dict get $options -seed] +noise=[dict get $options -noise] \
        +decision_time=[dict get $options -decision_time]]
    if {[dict get $options -sampled] ne ""} {
        lappend command +sampled=[dict get $options -sampled]
    }
    set levels [dict get $options -levels]
    set sine [dict get $options -sine]
    if {[llength $levels] && ![llength $sine]} {
        set file [open [file join $folder levels.txt] w]
        foreach level $levels {
            puts $file [format %.9e $level]
        }
        close $file
        lappend command +levels=[file join $folder levels.txt]
        set expected [llength $levels]
    } elseif {[llength $sine] == 4 && ![llength $levels]} {
        lassign $sine amplitude offset frequency samples
        lappend command +sine=[format %.9e,%.9e,%.9e $amplitude $offset $frequency] +samples=$samples
        set expected $samples
    } else {
        error "model::run: give -levels or -sine {amplitude offset frequency samples}"
    }

    # vvp reports $fatal on its output and still exits 0, so the log is read as well
    if {[catch {exec {*}$command 2>@1} output]} {
        error "model run in $folder failed: $output"
    }
    set file [open [file join $folder model.log] w]
    puts $file $output
    close $file
    if {[regexp -line {^(FATAL|ERROR|.*[Ee]rror).*$} $output found]} {
        error "model run in $folder failed: $found"
    }

    if {![file readable $codes_file]} {
        error "model run in $folder wrote no codes"
    }
    set file [open $codes_file r]
    set lines [split [string trim [read $file]] \n]
    close $file
    set codes {}
    set index 0
    foreach line $lines {
        if {[llength $line] != 2 || [lindex $line 0] != $index || ![string is integer -strict [lindex $line 1]]} {
            error "model run in $folder: unreadable codes line [expr {$index + 1}]: '$line'"
        }
        lappend codes [lindex $line 1]
        incr index
    }
    if {[llength $codes] != $expected} {
        error "model run in $folder gave [llength $codes] codes, expected $expected"
    }
    return $codes
}
