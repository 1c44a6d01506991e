source [file join [file dirname [info script]] support.tcl]

proc read_figures {case} {
    global cases
    return [run_checker readcheck.tcl [file join $cases read.seq] [pwl_to_wave $case]]
}

test readcheck-good {correct reads, slowest edge 1.4 ns on dout1} -body {
    set figures [read_figures read_good]
    list [dict get $figures errors] [near [dict get $figures tacc_ns] 1.4 0.002]
} -result {0 1}

test readcheck-swapped {the slowest edge moved to another bit is still found} -body {
    set figures [read_figures read_swapped]
    list [dict get $figures errors] [near [dict get $figures tacc_ns] 1.4 0.002]
} -result {0 1}

test readcheck-double {a read twice as slow reads 2.8 ns} -body {
    set figures [read_figures read_slow]
    near [dict get $figures tacc_ns] 2.8 0.002
} -result 1

test readcheck-stuck {a bit that never switches is an error and a full-cycle access} -body {
    set figures [read_figures read_stuck]
    list [dict get $figures read_errors] [dict get $figures tacc_ns]
} -result {1 20.0000}

test readcheck-alias {a second local wordline in one access is an error} -body {
    set figures [read_figures read_alias]
    list [dict get $figures decode_errors] [dict get $figures errors]
} -result {1 1}

test readcheck-position {the right row's local wordline of another position is an error} -body {
    set figures [read_figures read_wrong_position]
    list [dict get $figures decode_errors] [dict get $figures errors]
} -result {1 1}

test readcheck-idle {a local wordline raised in an idle cycle after the first access is an error} -body {
    global cases
    set figures [run_checker readcheck.tcl [file join $cases read_idle.seq] [pwl_to_wave read_idle]]
    list [dict get $figures decode_errors] [dict get $figures read_errors] [dict get $figures errors]
} -result {1 0 1}

test readcheck-missing {a missing waveform file fails} -body {
    run_checker readcheck.tcl [file join $cases read.seq] [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result "*is missing*"

test readcheck-garbled {a garbled waveform file fails} -body {
    run_checker readcheck.tcl [file join $cases read.seq] [file join $cases garbled_value.dat]
} -returnCodes error -match glob -result "*is not a number*"

test readcheck-unsaved {a waveform without the local wordlines fails} -body {
    run_checker readcheck.tcl [file join $cases read.seq] [file join $cases edges_forward.dat]
} -returnCodes error -match glob -result "*no vector*"

finish
