# writes the input sources of a testbench from an access sequence
# usage: tclsh tcl/stimulus.tcl SEQUENCE > STIMULUS.spice
#
# every pin is driven by a kit buffer from a source with 100 ps edges, clk by a clkbuf.
# inputs take the next access's values at the falling clock edge and are scrambled
# 1 ns after the rising edge, so that both hold and the latches' closing are exercised.
# a read flagged no_wordline holds wl_allow low through its cycle, for a testbench that
# gates its wordline driver with it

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
            if {$pin ne "vhl_sel_in"} {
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

    puts "* written by tcl/stimulus.tcl from [file tail $path]; do not edit"
    puts ".param period=[format %.4g [expr {$period * 1e9}]]n cycles=$k"
    puts "vclk src_clk 0 pulse(0 {vdd} [format %.4fn [expr {($period / 2.0 - $::edge_time / 2.0) * 1e9}]] 100p 100p [format %.4fn [expr {($period / 2.0 - $::edge_time) * 1e9}]] [format %.4fn [expr {$period * 1e9}]])"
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

if {$argc != 1} {
    puts stderr "usage: tclsh tcl/stimulus.tcl SEQUENCE"
    exit 2
}
if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "stimulus: $message"
    exit 1
}
