source [file join [file dirname [info script]] support.tcl]

proc sequence_file {text} {
    set path [file join [temporaryDirectory] sequence.seq]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test sequence-edges {rising edges fall at half a period, then every period} -body {
    sequence::load [sequence_file "period 20\nidle\nread 63 5\n"]
    list [near [sequence::edge 0] 10e-9 1e-15] [near [sequence::edge 1] 30e-9 1e-15]
} -result {1 1}

test sequence-decode {row and column of word 41} -body {
    list [sequence::row 41] [sequence::column 41]
} -result {10 1}

test sequence-address {an address past 63 fails} -body {
    sequence::load [sequence_file "read 64 0\n"]
} -returnCodes error -match glob -result "*is not 0 to 63"

test sequence-unknown {an unknown access fails} -body {
    sequence::load [sequence_file "rd 1 0\n"]
} -returnCodes error -match glob -result "*unknown access*"

test sequence-empty {a sequence with no access fails} -body {
    sequence::load [sequence_file "period 20\n"]
} -returnCodes error -match glob -result "*no access"

test stimulus-monotonic {every source's breakpoints rise in time} -body {
    global root
    set text [exec tclsh [file join $root tcl stimulus.tcl] [file join $root benches column.seq]]
    set bad {}
    foreach line [split $text "\n"] {
        if {![regexp {^v\S+ \S+ 0 pwl\((.*)\)$} $line -> points]} {
            continue
        }
        set last -1
        foreach {t v} $points {
            set t [expr {[string trimright $t n] * 1e-9}]
            if {$t <= $last} {
                lappend bad [lindex $line 0]
                break
            }
            set last $t
        }
    }
    set bad
} -result {}

test checkerboard-words {the checkerboard word follows addr[2] + addr[0]} -body {
    global root
    set text [exec tclsh [file join $root tcl patterns.tcl] checkerboard]
    list [llength [regexp -all -inline -line {^(read|write) } $text]] \
        [regexp -line {^write 0 0$} $text] [regexp -line {^write 1 15$} $text] \
        [regexp -line {^write 4 15$} $text] [regexp -line {^write 5 0$} $text]
} -result {272 1 1 1 1}

finish
