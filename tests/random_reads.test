source [file join [file dirname [info script]] support.tcl]
source [file join $root tcl random_reads.tcl]

proc split_accesses {lines} {
    set writes {}
    set reads {}
    foreach line $lines {
        lassign $line op address data
        if {$op eq "write"} {
            lappend writes [list $address $data]
        } else {
            lappend reads [list $address $data]
        }
    }
    return [list $writes $reads]
}

test random-reads-repeat {one seed gives the same accesses twice, another seed others} -body {
    set first [random_reads::accesses 1226 4]
    set again [random_reads::accesses 1226 4]
    set other [random_reads::accesses 1227 4]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

test random-reads-generator {the generator's 10000th state from seed 1 is the published one} -body {
    random_reads::seed 1
    for {set i 0} {$i < 9999} {incr i} {
        random_reads::draw 2
    }
    random_reads::draw 2147483647
} -result 399268537

test random-reads-order {writes come first, then each written word is read once with its data} -body {
    set lines [random_reads::accesses 77 6]
    lassign [split_accesses $lines] writes reads
    set written [lsort -index 0 -integer $writes]
    set read [lsort -index 0 -integer $reads]
    list [llength $writes] [llength [lsort -unique -index 0 $writes]] [expr {$written eq $read}] \
        [lindex [lindex $lines 5] 0] [lindex [lindex $lines 6] 0]
} -result {6 6 1 write read}

test random-reads-shuffled {the reads do not simply repeat the order of the writes} -body {
    lassign [split_accesses [random_reads::accesses 1226 8]] writes reads
    expr {$writes ne $reads}
} -result 1

test random-reads-range {addresses and data stay within the macro's words and bits} -body {
    set bad {}
    foreach line [random_reads::accesses 5 64] {
        lassign $line op address data
        if {$address < 0 || $address > 63 || $data < 0 || $data > 15} {
            lappend bad $line
        }
    }
    set bad
} -result {}

test random-reads-seed {a seed of zero fails} -body {
    random_reads::accesses 0 4
} -returnCodes error -match glob -result "*not a positive whole number"

test random-reads-count {more words than the macro holds fail} -body {
    random_reads::accesses 3 65
} -returnCodes error -match glob -result "*is not 1 to 64"

test random-reads-command {the command line prints the writes and reads as sequence lines} -body {
    global root
    set text [exec tclsh [file join $root tcl random_reads.tcl] 1226 4]
    list [llength [regexp -all -inline -line {^write \d+ \d+$} $text]] \
        [llength [regexp -all -inline -line {^read \d+ \d+$} $text]]
} -result {4 4}

finish
