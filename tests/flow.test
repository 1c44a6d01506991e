source [file join [file dirname [info script]] support.tcl]
source [file join $root flow reports.tcl]

proc case_text {name} {
    global cases
    return [flowreport::slurp [file join $cases $name]]
}

test flow-routing {the router's last count is taken, and agrees with its report} -body {
    flowreport::routing [case_text flow_route.txt] [case_text flow_drc.rpt]
} -result 3

test flow-routing-order {a lower count before a higher one still gives the last} -body {
    flowreport::routing "Number of violations = 0.\nNumber of violations = 2." \
        "violation type: Short\nviolation type: Short\n"
} -result 2

test flow-routing-disagree {a report with fewer entries than the log's count fails} -body {
    flowreport::routing [case_text flow_route.txt] "violation type: Short\n"
} -returnCodes error -match glob -result "*counts 3 violations and its report 1*"

test flow-routing-missing {a log without a violation count fails} -body {
    flowreport::routing "Design area 1439 um^2 47% utilization." ""
} -returnCodes error -match glob -result "no routing violation count"

test flow-antennas {nets and pins of the last antenna check, in that order} -body {
    flowreport::antennas [case_text flow_route.txt]
} -result {2 5}

test flow-antennas-missing {a log without the pin count fails} -body {
    flowreport::antennas "\[INFO ANT-0002\] Found 0 net violations."
} -returnCodes error -match glob -result "no antenna pin count"

test flow-timing {slacks keep their sign, and unrouted nets are counted} -body {
    set figures [flowreport::timing [case_text flow_timing.txt]]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] [dict get $figures unrouted_nets]
} -result {12.6478 -0.0312 1}

test flow-timing-missing {a log without the hold slack fails} -body {
    flowreport::timing "setup_slack_ns 1.0\nunrouted_nets 0"
} -returnCodes error -match glob -result "0 lines of hold_slack_ns"

test flow-timing-garbled {a slack that is not a finite number fails} -body {
    flowreport::timing "setup_slack_ns 1e30\nhold_slack_ns 0.1\nunrouted_nets 0"
} -returnCodes error -match glob -result "setup_slack_ns is not a number*"

test flow-missing-file {a missing report fails} -body {
    flowreport::slurp [file join $cases no_such_file.rpt]
} -returnCodes error -match glob -result "*is missing"

finish
