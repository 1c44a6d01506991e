source [file join [file dirname [info script]] support.tcl]

test wave-edge-forward {a rise then b fall, 0.5 ns apart} -body {
    wave::load [file join $cases edges_forward.dat]
    near [wave::delay a 0.9 rise b 0.9 fall] 0.5e-9 1e-12
} -result 1

test wave-edge-reverse {b fall then a rise, 0.5 ns apart} -body {
    wave::load [file join $cases edges_reverse.dat]
    near [wave::delay b 0.9 fall a 0.9 rise] 0.5e-9 1e-12
} -result 1

test wave-edge-order {a target before its trigger is not found} -body {
    wave::load [file join $cases edges_reverse.dat]
    wave::delay a 0.9 rise b 0.9 fall
} -returnCodes error -match glob -result "b never crosses*"

test wave-double-delay {a delay twice as long reads twice as long} -body {
    wave::load [file join $cases edges_double.dat]
    set long [wave::delay a 0.9 rise b 0.9 fall]
    wave::load [file join $cases edges_forward.dat]
    set short [wave::delay a 0.9 rise b 0.9 fall]
    list [near $long 1.0e-9 1e-12] [near [expr {$long / $short}] 2.0 1e-3]
} -result {1 1}

test wave-swapped-edge {a falling edge is not taken for a rising one} -body {
    wave::load [file join $cases edges_forward.dat]
    list [wave::cross a 0.9 fall] [wave::cross b 0.9 rise]
} -result {{} {}}

test wave-worst-both-orders {the worst is the larger value in either order} -body {
    list [wave::worst {1.0 3.0}] [wave::worst {3.0 1.0}] [wave::least {1.0 3.0}] [wave::least {3.0 1.0}]
} -result {3.0 3.0 1.0 1.0}

test wave-missing {a missing waveform file fails} -body {
    wave::load [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result "*is missing"

test wave-garbled-value {a value that is no number fails} -body {
    wave::load [file join $cases garbled_value.dat]
} -returnCodes error -match glob -result "*is not a number"

test wave-garbled-columns {a short line fails} -body {
    wave::load [file join $cases garbled_columns.dat]
} -returnCodes error -match glob -result "*values, expected 3"

test wave-garbled-header {a file without its header fails} -body {
    wave::load [file join $cases garbled_header.dat]
} -returnCodes error -match glob -result "*no header*"

test wave-missing-vector {a vector that was not saved fails} -body {
    wave::load [file join $cases edges_forward.dat]
    wave::cross c 0.9 rise
} -returnCodes error -match glob -result "no vector c*"

finish

test wave-branch-current {i(SOURCE) is read from the SOURCE#branch column} -body {
    wave::load [file join $cases branch_current.dat]
    list [wave::value i(vsense) 1.0e-9] [wave::value a 0.0]
} -result {-2.0e-6 0}

test wave-mean-ramp {the mean of a ramp is its midpoint, in either half} -body {
    wave::load [file join $cases ringing.dat]
    list [near [wave::mean a 0.0 3.0e-9] 0.9 1e-9] [near [wave::mean a 0.0 1.5e-9] 0.45 1e-9] \
        [near [wave::mean a 1.5e-9 3.0e-9] 1.35 1e-9]
} -result {1 1 1}

test wave-mean-ringing {a current ringing about zero averages near zero} -body {
    wave::load [file join $cases ringing.dat]
    list [near [wave::mean i(vsense) 0.5e-9 2.5e-9] 0.0 1e-12] [near [wave::value i(vsense) 1.0e-9] -4.0e-6 1e-12]
} -result {1 1}

test wave-mean-empty {an empty window fails} -body {
    wave::load [file join $cases ringing.dat]
    wave::mean a 2.0e-9 1.0e-9
} -returnCodes error -match glob -result "*empty window"
