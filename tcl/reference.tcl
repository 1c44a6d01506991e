# compares every figure of the sign-off integration settings with a fine-step reference
# usage: tclsh tcl/reference.tcl SETTINGS_DIR REFERENCE_DIR
#
# each directory holds signoff sim's spec/BENCH/RUN folders, run with different maxstep
# values, which the folder names carry and the pairing ignores. a figure is a "name = number"
# line of a run's run.log or post.log. a delay (_ns, _ps) must lie within 10 ps of the
# reference, any other figure within 1% of it or, at zero, equal it

proc figures {folder} {
    set found {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file readable $path]} {
            continue
        }
        set chan [open $path r]
        foreach line [split [read $chan] "\n"] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} [string trim $line] -> name value]
                    && [string is double -strict $value]} {
                dict set found $name $value
            }
        }
        close $chan
    }
    return $found
}

proc tolerance {name reference} {
    if {[string match *_ns $name]} {
        return 0.01
    }
    if {[string match *_ps $name]} {
        return 10.0
    }
    return [expr {0.01 * abs($reference)}]
}

proc run_name {folder} {
    set run [regsub {_?maxstep_[^_]+} [file tail $folder] ""]
    return [file join [file tail [file dirname $folder]] $run]
}

proc compare {settings_dir reference_dir} {
    set paired {}
    set runs [lsort [glob -nocomplain -type d -directory $reference_dir spec/*/*]]
    if {[llength $runs] == 0} {
        error "no run folders under $reference_dir/spec"
    }
    foreach folder [glob -nocomplain -type d -directory $settings_dir spec/*/*] {
        dict set paired [run_name $folder] $folder
    }
    set outside 0
    puts [format "%-34s %-24s %12s %12s %10s" run figure settings reference difference]
    foreach run $runs {
        set name [run_name $run]
        if {![dict exists $paired $name]} {
            error "run $name is missing under $settings_dir"
        }
        set other [dict get $paired $name]
        set reference [figures $run]
        set settings [figures $other]
        if {[dict size $reference] == 0} {
            error "run $name printed no figure"
        }
        dict for {figure value} $reference {
            if {![dict exists $settings $figure]} {
                error "figure $figure of run $name is missing under $settings_dir"
            }
            set difference [expr {[dict get $settings $figure] - $value}]
            set flag ""
            if {abs($difference) > [tolerance $figure $value]} {
                set flag " outside"
                incr outside
            }
            puts [format "%-34s %-24s %12.6g %12.6g %10.4g%s" $name $figure \
                [dict get $settings $figure] $value $difference $flag]
        }
    }
    puts "outside = $outside"
}

if {$argc != 2} {
    puts stderr "usage: tclsh tcl/reference.tcl SETTINGS_DIR REFERENCE_DIR"
    exit 2
}
if {[catch {compare {*}$argv} message]} {
    puts stderr "reference: $message"
    exit 1
}
