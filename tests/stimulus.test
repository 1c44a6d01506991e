source [file join [file dirname [info script]] support.tcl]

proc sequence_file {text} {
    set path [file join [temporaryDirectory] flops.seq]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

proc flop_stimulus {text} {
    global root
    return [exec tclsh [file join $root tcl stimulus.tcl] -flops [sequence_file $text]]
}

# level changes of each pin's d source, from its breakpoint pairs
proc changes {text} {
    set counts {}
    foreach line [split $text "\n"] {
        if {[regexp {^v(\S+) src_\S+ 0 pwl\((.*)\)$} $line -> pin points]} {
            dict set counts $pin [expr {([llength $points] - 2) / 4}]
        }
    }
    return $counts
}

test stimulus-flops-pins {every pin, vhl_sel too, is a dfxtp_1 on fclk} -body {
    set text [flop_stimulus "period 20\nidle\nwrite 63 5\nread 63 5\n"]
    set pins {}
    foreach line [split $text "\n"] {
        if {[regexp {^xf\S+ fclk d_\S+ vss vss vdd vdd (\S+) sky130_fd_sc_hd__dfxtp_1$} $line -> pin]} {
            lappend pins $pin
        }
    }
    lsort $pins
} -result {addr0 addr1 addr2 addr3 addr4 addr5 csb din0 din1 din2 din3 vhl_sel web}

test stimulus-flops-toggle {a write and a read of the complement word move every pin but csb twice} -body {
    set counts [changes [flop_stimulus "period 20\nwrite 0 3\nread 63 12\n"]]
    list [dict get $counts addr0] [dict get $counts addr5] [dict get $counts din0] [dict get $counts din3] \
        [dict get $counts web] [dict get $counts vhl_sel_in] [dict get $counts csb]
} -result {2 2 2 2 2 2 1}

test stimulus-flops-unused {a read's din takes the complement of the write before it} -body {
    set text [flop_stimulus "period 20\nwrite 0 3\nread 0 3\nread 0 3\n"]
    dict get [changes $text] din1
} -result 3

test stimulus-flops-lead {each fclk edge after the loading pulse is set against flop_lead} -body {
    set text [flop_stimulus "period 20\nwrite 0 3\nread 0 3\n"]
    regexp -line {^vfclk src_fclk 0 pwl\((.*)\)$} $text -> points
    list [llength [regexp -all -inline {\{[0-9.]+n-flop_lead\}} $points]] [lrange $points 2 3]
} -result {8 {1.0000n 0}}

test stimulus-flops-flags {the flop mode refuses access flags} -body {
    flop_stimulus "period 20\nread 0 3 no_wordline\n"
} -returnCodes error -match glob -result "*no access flags*"

test stimulus-flops-missing {a missing sequence fails} -body {
    global root
    exec tclsh [file join $root tcl stimulus.tcl] -flops [file join [temporaryDirectory] no_such.seq]
} -returnCodes error -match glob -result "*is missing*"

proc plain_stimulus {text} {
    global root
    return [exec tclsh [file join $root tcl stimulus.tcl] [sequence_file $text]]
}

test stimulus-scramble {a pin held through two reads moves after each rise and back at the fall between} -body {
    set counts [changes [plain_stimulus "period 20\nread 5 0\nread 5 0\n"]]
    list [dict get $counts addr0] [dict get $counts addr1] [dict get $counts csb]
} -result {3 3 3}

test stimulus-steady {in a steady sequence only the address bit that differs moves, once a cycle} -body {
    set counts [changes [plain_stimulus "period 20\nsteady\nread 5 0\nread 4 0\nread 5 0\n"]]
    list [dict get $counts addr0] [dict get $counts addr1] [dict get $counts csb]
} -result {2 0 0}

test stimulus-steady-argument {steady takes no argument} -body {
    plain_stimulus "period 20\nsteady 1\nread 5 0\n"
} -returnCodes error -match glob -result {*steady takes no argument*}

finish

test stimulus-stop {a stopped clock gives one pulse an access and the run its tail} -body {
    set text [plain_stimulus "period 20\nread 5 0\nread 5 0\nstop 50\n"]
    list [regexp {cycles=2 stop=50n} $text] [regexp {vclk src_clk 0 pulse\([^)]* 20\.0000n 2\)} $text]
} -result {1 1}

test stimulus-stop-argument {stop takes a positive time} -body {
    plain_stimulus "period 20\nread 5 0\nstop -5\n"
} -returnCodes error -match glob -result {*stop takes one number of nanoseconds*}

test stimulus-flops-stop {the flop mode refuses a stopped clock} -body {
    flop_stimulus "period 20\nread 5 0\nstop 50\n"
} -returnCodes error -match glob -result {*keeps the clock running*}
