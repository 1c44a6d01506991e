# figures read from the stock flow's logs and reports, and from flow/timing.tcl

namespace eval flowreport {}

proc flowreport::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# last match of a pattern, which must be there
proc flowreport::last {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "no $what"
    }
    return [lindex $found end]
}

# the router's last count must agree with the entries of its DRC report
proc flowreport::routing {route_log drc_report} {
    regexp {(\d+)\.$} [last $route_log {Number of violations = \d+\.$} "routing violation count"] -> count
    set entries [regexp -all -line {^\s*violation type:} $drc_report]
    if {$entries != $count} {
        error "the routing log counts $count violations and its report $entries"
    }
    return $count
}

# antenna violations after detailed routing, as nets and pins
proc flowreport::antennas {route_log} {
    regexp {Found (\d+)} [last $route_log {ANT-0002\] Found \d+ net violations\.} "antenna net count"] -> nets
    regexp {Found (\d+)} [last $route_log {ANT-0001\] Found \d+ pin violations\.} "antenna pin count"] -> pins
    return [list $nets $pins]
}

proc flowreport::timing {text} {
    set figures {}
    foreach name {setup_slack_ns hold_slack_ns unrouted_nets} {
        set lines [regexp -all -inline -line "^$name .*\$" $text]
        if {[llength $lines] != 1} {
            error "[llength $lines] lines of $name"
        }
        set value [lindex [lindex $lines 0] 1]
        if {[llength [lindex $lines 0]] != 2 || ![string is double -strict $value]
            || !($value == $value) || abs($value) > 1000} {
            error "$name is not a number: [lindex $lines 0]"
        }
        dict set figures $name $value
    }
    if {![string is integer -strict [dict get $figures unrouted_nets]]} {
        error "unrouted_nets is not a count"
    }
    return $figures
}
