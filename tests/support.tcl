# shared by the tests: case files, waveform conversion and running the checkers

package require tcltest
namespace import ::tcltest::*

set tests_dir [file normalize [file dirname [info script]]]
set root [file dirname $tests_dir]
set cases [file join $tests_dir cases]
source [file join $root tcl wave.tcl]
source [file join $root tcl sequence.tcl]

# a .pwl case holds one signal a line (name, then time and value pairs); it becomes a
# wrdata file sampled at every breakpoint of every signal
proc pwl_to_wave {name} {
    global cases
    set chan [open [file join $cases $name.pwl] r]
    set signals {}
    while {[gets $chan line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        lappend signals [lindex $line 0] [lrange $line 1 end]
    }
    close $chan
    set times {}
    foreach {signal points} $signals {
        foreach {t v} $points {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set path [file join [temporaryDirectory] $name.dat]
    set out [open $path w]
    puts $out "time [dict keys $signals]"
    foreach t $times {
        set row [list $t]
        foreach {signal points} $signals {
            lappend row [interpolate $points $t]
        }
        puts $out $row
    }
    close $out
    return $path
}

proc interpolate {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    foreach {pt pv} $points {
        if {$pt >= $t} {
            if {$pt == $previous_t} {
                return $pv
            }
            return [expr {$previous_v + ($pv - $previous_v) * ($t - $previous_t) / ($pt - $previous_t)}]
        }
        set previous_t $pt
        set previous_v $pv
    }
    return $previous_v
}

# runs a checker as the sign-off tool would, and returns its figures as a dict
proc run_checker {script sequence wave} {
    global root
    set saved [array get ::env]
    set ::env(SIGNOFF_VDD) 1.8
    unset -nocomplain ::env(SIGNOFF_DIR)
    set failed [catch {exec tclsh [file join $root tcl $script] $sequence $wave 2>@1} output]
    array set ::env $saved
    if {$failed} {
        error $output
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# removes what the cases wrote, then reports
proc finish {} {
    foreach path [glob -nocomplain -directory [temporaryDirectory] *] {
        file delete $path
    }
    cleanupTests
}
