# access sequences shared by the stimulus writer and the read checkers
#
# one access a line:  write ADDRESS DATA | read ADDRESS DATA | idle
# followed by optional flags (toggle_vhl: vhl_sel inverts at that rising edge;
# no_wordline: the wordline is held off through that access)
# and the setting lines:  period NANOSECONDS | steady (the pins change only at the falling
# edge, with no scramble after the rising edge) | stop NANOSECONDS (the clock stays low
# after the last access, and the run goes on that long)

namespace eval sequence {
    variable period 20e-9
    variable steady 0
    variable stop 0
    variable cycles {}
}

proc sequence::load {path} {
    variable period
    variable steady
    variable stop
    variable cycles
    if {![file readable $path]} {
        error "sequence file $path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set cycles {}
    set steady 0
    set stop 0
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set op [lindex $words 0]
        switch -- $op {
            period {
                set value [lindex $words 1]
                if {[llength $words] != 2 || ![string is double -strict $value] || $value <= 0} {
                    error "$path:$line_number: period takes one number of nanoseconds"
                }
                set period [expr {$value * 1e-9}]
            }
            stop {
                set value [lindex $words 1]
                if {[llength $words] != 2 || ![string is double -strict $value] || $value <= 0} {
                    error "$path:$line_number: stop takes one number of nanoseconds"
                }
                set stop [expr {$value * 1e-9}]
            }
            steady {
                if {[llength $words] != 1} {
                    error "$path:$line_number: steady takes no argument"
                }
                set steady 1
            }
            idle {
                if {[llength $words] != 1} {
                    error "$path:$line_number: idle takes no argument"
                }
                lappend cycles [dict create op idle address 0 data 0 flags {}]
            }
            read - write {
                if {[llength $words] < 3} {
                    error "$path:$line_number: $op takes an address and a data word"
                }
                set address [lindex $words 1]
                set data [lindex $words 2]
                if {![string is integer -strict $address] || $address < 0 || $address > 63} {
                    error "$path:$line_number: address '$address' is not 0 to 63"
                }
                if {![string is integer -strict $data] || $data < 0 || $data > 15} {
                    error "$path:$line_number: data '$data' is not 0 to 15"
                }
                set flags [lrange $words 3 end]
                foreach flag $flags {
                    if {$flag ni {toggle_vhl no_wordline}} {
                        error "$path:$line_number: unknown flag '$flag'"
                    }
                }
                lappend cycles [dict create op $op address [expr {$address}] data [expr {$data}] flags $flags]
            }
            default {
                error "$path:$line_number: unknown access '$op'"
            }
        }
    }
    if {[llength $cycles] == 0} {
        error "sequence file $path holds no access"
    }
    return $cycles
}

# rising clock edge of cycle k; the clock starts low for half a period
proc sequence::edge {k} {
    variable period
    return [expr {$period / 2.0 + $k * $period}]
}

proc sequence::row {address} {
    return [expr {$address >> 2}]
}

proc sequence::column {address} {
    return [expr {$address & 3}]
}
