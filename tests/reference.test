source [file join [file dirname [info script]] support.tcl]

# a run folder spec/BENCH/RUN with its run.log and post.log lines
proc make_run {top run_lines post_lines {run tt}} {
    set folder [file join [temporaryDirectory] $top spec readwrite $run]
    file mkdir $folder
    foreach {log lines} [list run.log $run_lines post.log $post_lines] {
        set chan [open [file join $folder $log] w]
        puts $chan [join $lines "\n"]
        close $chan
    }
}

proc compare_runs {settings reference} {
    global root
    set failed [catch {exec tclsh [file join $root tcl reference.tcl] \
        [file join [temporaryDirectory] $settings] [file join [temporaryDirectory] $reference] 2>@1} output]
    if {$failed} {
        error $output
    }
    set flagged {}
    foreach line [split $output "\n"] {
        if {[string match "* outside" $line]} {
            lappend flagged [lindex $line 1]
        }
        if {[regexp {^outside = (\d+)$} $line -> count]} {
            lappend flagged $count
        }
    }
    return $flagged
}

make_run fine {{Total analysis time (seconds) = 520.9} {read_pj = 4.500}} \
    {{tacc_ns = 1.9337} {t_dout_ns = 1.8382} {pd_margin_ps = 1607.1} {errors = 0}}
make_run coarse {{Total analysis time (seconds) = 165.3} {read_pj = 4.520}} \
    {{tacc_ns = 1.9403} {t_dout_ns = 1.8250} {pd_margin_ps = 1581.4} {errors = 1}} tt_maxstep_100p
make_run short {{read_pj = 4.520}} {{tacc_ns = 1.9403}}
make_run garbled {{read_pj = 4.520}} {{tacc_ns = 1.9403} {t_dout_ns = fast} {pd_margin_ps = 1581.4} {errors = 0}}
file mkdir [file join [temporaryDirectory] empty spec]

test reference-flags {runs pair across maxstep values; 13 ps and 26 ps of delay and a changed count are outside, 7 ps and 0.4% are not} -body {
    compare_runs coarse fine
} -result {t_dout_ns pd_margin_ps errors 3}

test reference-order {the same figures flag the same way with the runs exchanged} -body {
    compare_runs fine coarse
} -result {t_dout_ns pd_margin_ps errors 3}

test reference-missing-figure {a figure the reference has and the settings lack fails} -body {
    compare_runs short fine
} -returnCodes error -match glob -result {*t_dout_ns*missing*}

test reference-garbled {a value that is no number counts as missing} -body {
    compare_runs garbled fine
} -returnCodes error -match glob -result {*t_dout_ns*missing*}

test reference-missing-run {a run folder the settings lack fails} -body {
    compare_runs empty fine
} -returnCodes error -match glob -result {*run readwrite/tt is missing*}

test reference-nothing {a reference with no run folder fails} -body {
    compare_runs fine empty
} -returnCodes error -match glob -result {*no run folders*}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] fine coarse short garbled empty]
finish
