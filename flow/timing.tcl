# worst slacks of the routed block at one Liberty corner, and its unrouted nets
# usage: openroad -exit -no_init flow/timing.tcl, with RESULTS, LIBERTY and SDC set

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# a net with two or more pins and no wire is unrouted
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets $unrouted"
