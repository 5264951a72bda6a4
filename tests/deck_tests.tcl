# shared by the known-answer tests that run copies of a deck through signoff sim at typ
package require tcltest
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# a test's own folder for its decks and configuration
proc work_folder {name} {
    set folder [file join build tests $name]
    file mkdir $folder
    return $folder
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a figure of signoff sim's summary line, empty when missing or not a number
proc figure {name text} {
    if {[regexp "(?:^|\[ ,:\])${name}=(-?\[0-9.eE+-\]+)(?:,|\\s|\$)" $text -> value]
            && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# the runs of a group at once, a group after the other
proc simulate {config groups} {
    set printed {}
    foreach group $groups {
        set pipes {}
        foreach bench $group {
            dict set pipes $bench [open "|signoff sim $config $bench --corner typ -j 1 2>@1"]
        }
        dict for {bench channel} $pipes {
            set text [read $channel]
            if {[catch {close $channel}]} {
                append text "\n(signoff sim exited non-zero)"
            }
            dict set printed $bench $text
        }
    }
    return $printed
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) < $tolerance}
}

# print what each run said, then end with the tests' verdict
proc finish {printed} {
    dict for {bench text} $printed {
        puts "$bench: [string trim $text]"
    }
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}
