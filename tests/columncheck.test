source [file join [file dirname [info script]] support.tcl]

proc column_figures {case} {
    global cases
    return [run_checker columncheck.tcl [file join $cases column.seq] [pwl_to_wave $case]]
}

test columncheck-good {margins of 520 and 720 ps give 520} -body {
    set figures [column_figures column_good]
    list [dict get $figures errors] [dict get $figures apd_misfires] [dict get $figures pd_margin_ps] \
        [near [dict get $figures sa_off_ua] 0.01 1e-4] [dict get $figures write_guard_ps] [dict get $figures pd_low_v]
} -result {0 0 520.0 1 510.0 0.0000}

test columncheck-pd-lifted {pd lifted to 0.6 and 0.9 V while latched reads 0.9 V} -body {
    dict get [column_figures column_pd_lifted] pd_low_v
} -result 0.9000

test columncheck-pd-lifted-swapped {the higher lift in the first read is still found} -body {
    dict get [column_figures column_pd_lifted_swapped] pd_low_v
} -result 0.9000

test columncheck-swapped {the smaller margin in the later read is still found} -body {
    dict get [column_figures column_swapped] pd_margin_ps
} -result 520.0

test columncheck-twice {pd falling twice in one read is a misfire} -body {
    dict get [column_figures column_twice] apd_misfires
} -result 1

test columncheck-on {an amplifier left on reads its full current} -body {
    near [dict get [column_figures column_on] sa_off_ua] 20.0 1e-3
} -result 1

test columncheck-zerosplit {a held-off read with no pd fall and no dout change, floor of the lower output} -body {
    set figures [run_checker columncheck.tcl [file join $cases zerosplit.seq] [pwl_to_wave zerosplit_good]]
    list [dict get $figures pd_falls] [dict get $figures dout_changes] [dict get $figures sa_min_v]
} -result {0 0 0.8800}

test columncheck-zerosplit-fired {an offset that fires pd and moves dout is counted, the other output lowest} -body {
    set figures [run_checker columncheck.tcl [file join $cases zerosplit.seq] [pwl_to_wave zerosplit_fired]]
    list [dict get $figures pd_falls] [dict get $figures dout_changes] [dict get $figures sa_min_v]
} -result {1 1 0.3000}

test columncheck-both {a sequence with held-off reads gives the real reads' figures too} -body {
    set figures [run_checker columncheck.tcl [file join $cases zerosplit.seq] [pwl_to_wave zerosplit_good]]
    list [dict exists $figures pd_falls] [dict get $figures errors] [dict get $figures apd_misfires]
} -result {1 0 0}

test columncheck-inverted {dout moving the wrong way is an error and leaves no margin} -body {
    set figures [column_figures column_inverted]
    list [dict get $figures errors] [expr {[dict get $figures pd_margin_ps] < -5000.0}]
} -result {2 1}

test columncheck-missing {a missing waveform file fails} -body {
    run_checker columncheck.tcl [file join $cases column.seq] [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result "*is missing*"

test columncheck-garbled {a garbled waveform file fails} -body {
    run_checker columncheck.tcl [file join $cases column.seq] [file join $cases garbled_columns.dat]
} -returnCodes error -match glob -result "*expected 3*"

finish
