# writes a seeded random run of accesses: distinct words written with random data, then
# read back in a random order
# usage: tclsh tcl/random_reads.tcl SEED WORDS > SEQUENCE_PART
#
# the generator is the minimal standard multiplicative one (48271, modulus 2^31 - 1), kept
# here so that a seed gives the same words on every Tcl build

namespace eval random_reads {
    variable state 1
}

proc random_reads::seed {value} {
    variable state
    set state [expr {$value % 2147483647}]
    if {$state <= 0} {
        error "seed '$value' gives no generator state"
    }
}

# a whole number from 0 to count - 1
proc random_reads::draw {count} {
    variable state
    set state [expr {($state * 48271) % 2147483647}]
    return [expr {$state % $count}]
}

proc random_reads::accesses {seed words} {
    if {![string is integer -strict $seed] || $seed <= 0} {
        error "seed '$seed' is not a positive whole number"
    }
    if {![string is integer -strict $words] || $words < 1 || $words > 64} {
        error "word count '$words' is not 1 to 64"
    }
    seed $seed
    set addresses {}
    set stored [dict create]
    while {[llength $addresses] < $words} {
        set address [draw 64]
        if {$address in $addresses} {
            continue
        }
        lappend addresses $address
        dict set stored $address [draw 16]
    }

    # shuffled read order
    set order $addresses
    for {set i [expr {$words - 1}]} {$i > 0} {incr i -1} {
        set j [draw [expr {$i + 1}]]
        set swap [lindex $order $i]
        lset order $i [lindex $order $j]
        lset order $j $swap
    }

    set lines {}
    foreach address $addresses {
        lappend lines "write $address [dict get $stored $address]"
    }
    foreach address $order {
        lappend lines "read $address [dict get $stored $address]"
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh tcl/random_reads.tcl SEED WORDS"
        exit 2
    }
    if {[catch {random_reads::accesses {*}$argv} lines]} {
        puts stderr "random_reads: $lines"
        exit 1
    }
    puts "# written by tcl/random_reads.tcl, seed [lindex $argv 0]; do not edit"
    puts [join $lines "\n"]
}
