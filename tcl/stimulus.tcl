# writes the input sources of a testbench from an access sequence
# usage: tclsh tcl/stimulus.tcl ?-flops? SEQUENCE > STIMULUS.spice
#
# every pin is driven by a kit buffer from a source with 100 ps edges, clk by a clkbuf.
# inputs take the next access's values at the falling clock edge and are scrambled
# 1 ns after the rising edge, so that both hold and the latches' closing are exercised,
# unless the sequence is steady.
# a read flagged no_wordline holds wl_allow low through its cycle, for a testbench that
# gates its wordline driver with it
#
# with -flops every pin, vhl_sel too, is the Q of a dfxtp_1 on the clock fclk, which
# leads clk by the deck's parameter flop_lead, so each pin changes just after the edge
# that captures it. pins that an access does not use take the complement of the cycle
# before, and vhl_sel inverts every cycle

source [file join [file dirname [info script]] sequence.tcl]

set edge_time 100e-12
set scramble_delay 1e-9

# events are time and level pairs in time order; of two at the same time the later wins
proc pwl {events} {
    global edge_time
    set merged {}
    foreach {t value} $events {
        if {[llength $merged] && abs([lindex $merged end-1] - $t) < 1e-15} {
            lset merged end $value
        } else {
            lappend merged $t $value
        }
    }
    set level [lindex $merged 1]
    set points [list 0 [expr {$level ? "{vdd}" : "0"}]]
    foreach {t value} [lrange $merged 2 end] {
        if {$value == $level} {
            continue
        }
        lappend points [format %.4fn [expr {$t * 1e9}]] [expr {$level ? "{vdd}" : "0"}]
        lappend points [format %.4fn [expr {($t + $edge_time) * 1e9}]] [expr {$value ? "{vdd}" : "0"}]
        set level $value
    }
    if {[llength $points] == 2} {
        lappend points 1n [lindex $points 1]
    }
    return "pwl([join $points " "])"
}

proc main {path} {
    set cycles [sequence::load $path]
    set period $sequence::period
    set pins {csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel_in}
    foreach pin $pins {
        set events($pin) {}
    }
    set events(wl_allow) {}
    set wordline_gate 0

    set k 0
    foreach cycle $cycles {
        set rise [sequence::edge $k]
        set setup [expr {$rise - $period / 2.0}]
        set hold [expr {$rise + $::scramble_delay}]
        set op [dict get $cycle op]
        set address [dict get $cycle address]
        set data [dict get $cycle data]
        set values(csb) [expr {$op eq "idle"}]
        set values(web) [expr {$op ne "write"}]
        for {set i 0} {$i < 6} {incr i} {
            set values(addr$i) [expr {($address >> $i) & 1}]
        }
        for {set i 0} {$i < 4} {incr i} {
            set values(din$i) [expr {$op eq "write" ? (($data >> $i) & 1) : 0}]
        }
        set values(vhl_sel_in) 0
        foreach pin $pins {
            lappend events($pin) $setup $values($pin)
            if {$pin ne "vhl_sel_in" && !$sequence::steady} {
                lappend events($pin) $hold [expr {!$values($pin)}]
            }
        }
        if {"no_wordline" in [dict get $cycle flags]} {
            set wordline_gate 1
            lappend events(wl_allow) $setup 0 [expr {$rise + $period / 2.0}] 1
        }
        if {"toggle_vhl" in [dict get $cycle flags]} {
            lappend events(vhl_sel_in) [expr {$rise - $::edge_time / 2.0}] 1
            lappend events(vhl_sel_in) [expr {$rise + $period / 2.0}] 0
        }
        incr k
    }

    # a stopped clock gives exactly one pulse an access
    set pulses ""
    if {$sequence::stop > 0} {
        set pulses " $k"
    }
    puts "* written by tcl/stimulus.tcl from [file tail $path]; do not edit"
    puts ".param period=[format %.4g [expr {$period * 1e9}]]n cycles=$k stop=[format %.4g [expr {$sequence::stop * 1e9}]]n"
    puts "vclk src_clk 0 pulse(0 {vdd} [format %.4fn [expr {($period / 2.0 - $::edge_time / 2.0) * 1e9}]] 100p 100p [format %.4fn [expr {($period / 2.0 - $::edge_time) * 1e9}]] [format %.4fn [expr {$period * 1e9}]]$pulses)"
    puts "xbclk src_clk vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4"
    foreach pin $pins {
        set first [lindex $events($pin) 1]
        puts "v$pin src_$pin 0 [pwl [linsert $events($pin) 0 0 $first]]"
    }
    # vhl_sel is the static pin: the bench's own source of src_vhl_sel_base, inverted at a flagged read edge
    foreach pin [lrange $pins 0 end-1] {
        puts "xb$pin src_$pin vss vss vdd vdd $pin sky130_fd_sc_hd__buf_2"
    }
    puts "xbvhl src_vhl_sel_in src_vhl_sel_base vss vss vdd vdd vhl_sel sky130_fd_sc_hd__xor2_1"
    if {$wordline_gate} {
        puts "vwl_allow src_wl_allow 0 [pwl [linsert $events(wl_allow) 0 0 1]]"
        puts "xbwl_allow src_wl_allow vss vss vdd vdd wl_allow sky130_fd_sc_hd__buf_2"
    }
}

# values of every pin in each cycle for the flop mode, then those after the last cycle
proc flop_values {cycles pins} {
    set rows {}
    set k 0
    foreach cycle $cycles {
        if {[llength [dict get $cycle flags]]} {
            error "the flop mode takes no access flags"
        }
        set op [dict get $cycle op]
        set address [dict get $cycle address]
        set data [dict get $cycle data]
        set row [dict create csb [expr {$op eq "idle"}] web [expr {$op ne "write"}] vhl_sel_in [expr {$k % 2}]]
        for {set i 0} {$i < 6} {incr i} {
            dict set row addr$i [expr {($address >> $i) & 1}]
        }
        for {set i 0} {$i < 4} {incr i} {
            dict set row din$i [expr {($data >> $i) & 1}]
        }
        lappend rows [list $op $row]
        incr k
    }

    # unused pins invert from their neighbour, so every pin the access does not need moves
    set values {}
    set count [llength $rows]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $rows $k] op row
        if {$op ne "write"} {
            if {$k > 0} {
                set neighbour [lindex $values end]
            } elseif {$count > 1} {
                set neighbour [lindex $rows 1 1]
            } else {
                set neighbour $row
            }
            set free [expr {$op eq "idle" ? [lsearch -all -inline -not $pins csb] : {din0 din1 din2 din3}}]
            foreach pin $free {
                if {$pin ne "vhl_sel_in"} {
                    dict set row $pin [expr {![dict get $neighbour $pin]}]
                }
            }
        }
        lappend values $row
    }
    set last [lindex $values end]
    set after {}
    foreach pin $pins {
        dict set after $pin [expr {![dict get $last $pin]}]
    }
    dict set after csb 1
    lappend values $after
    return $values
}

# a time in seconds shifted by the flop clock's lead, as a deck expression
proc lead_time {t {floor ""}} {
    set text [format %.4fn [expr {$t * 1e9}]]
    if {$floor ne ""} {
        return "{max([format %.4fn [expr {$floor * 1e9}]],$text-flop_lead)}"
    }
    return "{$text-flop_lead}"
}

proc main_flops {path} {
    global edge_time
    set cycles [sequence::load $path]
    set period $sequence::period
    set count [llength $cycles]
    if {$sequence::stop > 0} {
        error "the flop mode keeps the clock running"
    }
    set pins {csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel_in}
    set values [flop_values $cycles $pins]
    set level(0) 0
    set level(1) "{vdd}"

    # a first fclk pulse loads cycle 0's values, each later edge the next cycle's
    set init_rise 1e-9
    set init_fall 2e-9
    set settle 4e-9
    set clock [list 0 0 [format %.4fn [expr {$init_rise * 1e9}]] 0 \
        [format %.4fn [expr {($init_rise + $edge_time) * 1e9}]] "{vdd}" \
        [format %.4fn [expr {$init_fall * 1e9}]] "{vdd}" \
        [format %.4fn [expr {($init_fall + $edge_time) * 1e9}]] 0]
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {[sequence::edge $k] - $edge_time / 2.0}]
        set fall [expr {$rise + $period / 2.0}]
        lappend clock [lead_time $rise] 0 [lead_time [expr {$rise + $edge_time}]] "{vdd}"
        lappend clock [lead_time $fall] "{vdd}" [lead_time [expr {$fall + $edge_time}]] 0
    }

    puts "* written by tcl/stimulus.tcl -flops from [file tail $path]; do not edit"
    puts "* the deck sets flop_lead, the time by which the flops' clock source leads clk's"
    puts ".param period=[format %.4g [expr {$period * 1e9}]]n cycles=$count"
    puts "vclk src_clk 0 pulse(0 {vdd} [format %.4fn [expr {($period / 2.0 - $edge_time / 2.0) * 1e9}]] 100p 100p [format %.4fn [expr {($period / 2.0 - $edge_time) * 1e9}]] [format %.4fn [expr {$period * 1e9}]])"
    puts "xbclk src_clk vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4"
    puts "vfclk src_fclk 0 pwl([join $clock " "])"
    puts "xbfclk src_fclk vss vss vdd vdd fclk sky130_fd_sc_hd__clkbuf_4"

    # d of cycle k settles half a period before the flop edge that launches it
    foreach pin $pins {
        set points [list 0 $level([dict get [lindex $values 0] $pin])]
        set previous [dict get [lindex $values 0] $pin]
        for {set k 1} {$k <= $count} {incr k} {
            set value [dict get [lindex $values $k] $pin]
            if {$value == $previous} {
                continue
            }
            set change [expr {[sequence::edge [expr {$k - 1}]] - $period / 2.0}]
            lappend points [lead_time $change $settle] $level($previous)
            lappend points [lead_time [expr {$change + $edge_time}] [expr {$settle + $edge_time}]] $level($value)
            set previous $value
        }
        if {[llength $points] == 2} {
            lappend points 1n [lindex $points 1]
        }
        puts "v$pin src_$pin 0 pwl([join $points " "])"
    }
    foreach pin [lrange $pins 0 end-1] {
        puts "xb$pin src_$pin vss vss vdd vdd d_$pin sky130_fd_sc_hd__buf_2"
        puts "xf$pin fclk d_$pin vss vss vdd vdd $pin sky130_fd_sc_hd__dfxtp_1"
    }
    puts "xbvhl src_vhl_sel_in src_vhl_sel_base vss vss vdd vdd d_vhl_sel sky130_fd_sc_hd__xor2_1"
    puts "xfvhl fclk d_vhl_sel vss vss vdd vdd vhl_sel sky130_fd_sc_hd__dfxtp_1"
}

set flops 0
if {[lindex $argv 0] eq "-flops"} {
    set flops 1
    set argv [lrange $argv 1 end]
    incr argc -1
}
if {$argc != 1} {
    puts stderr "usage: tclsh tcl/stimulus.tcl ?-flops? SEQUENCE"
    exit 2
}
if {[catch {if {$flops} {main_flops [lindex $argv 0]} else {main [lindex $argv 0]}} message]} {
    puts stderr "stimulus: $message"
    exit 1
}
