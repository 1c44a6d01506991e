# checker of the critical-column testbenches
# usage: tclsh tcl/columncheck.tcl SEQUENCE WAVEFORM
# with SIGNOFF_VDD set, and the waveform taken from SIGNOFF_DIR where that is set
#
# reads with a wordline: errors, pd_margin_ps (pd 50% fall after dout3 is within 10% of vdd
# of its final level), apd_misfires (reads whose pd does not fall exactly once before the
# next clock edge), sa_off_ua (sense supply 3 ns after pd falls, averaged over 1 ns),
# pd_low_v (pd's highest level from 100 ps after it settles below 10% of vdd, or 200 ps
# after its fall, until se starts to fall) and write_guard_ps (far wordline off before the
# latches open).
# reads flagged no_wordline, where a sequence has them: pd_falls, dout_changes and sa_min_v
# (the lowest amplifier output in their high phase, the zero-split floor as simulated)

set here [file dirname [info script]]
source [file join $here wave.tcl]
source [file join $here sequence.tcl]

proc check {sequence_path wave_path vdd} {
    set cycles [sequence::load $sequence_path]
    wave::load $wave_path
    set period $sequence::period
    set half [expr {$vdd / 2.0}]

    set errors 0
    set misfires 0
    set margins {}
    set currents {}
    set highs {}
    set guards {}
    set zero_split_reads 0
    set floors {}
    set pd_falls 0
    set dout_changes 0
    set k 0
    foreach cycle $cycles {
        set rise [sequence::edge $k]
        set next [expr {$rise + $period}]
        set fall [expr {$rise + $period / 2.0}]
        set op [dict get $cycle op]
        set expected [expr {([dict get $cycle data] >> 3) & 1}]
        incr k

        if {$op eq "write"} {
            set address [dict get $cycle address]
            set wordline "wl[sequence::row $address]_[sequence::column $address]"
            set off [wave::cross $wordline [expr {0.1 * $vdd}] fall $fall]
            set open [wave::cross lat_en $half rise $fall]
            if {$off eq "" || $open eq "" || $open > $next} {
                error "write $k: the wordline or the latch enable never switched after the clock fell"
            }
            lappend guards [expr {$open - $off}]
            continue
        }
        if {$op ne "read"} {
            continue
        }

        set falls [wave::crossings pd3 $half fall [expr {$rise - 0.2e-9}] [expr {$next - 0.2e-9}]]
        set changes [wave::crossings dout3 $half either $rise [expr {$next - 0.2e-9}]]
        if {"no_wordline" in [dict get $cycle flags]} {
            incr zero_split_reads
            foreach output {sa_out sa_outb} {
                lappend floors [wave::min $output $rise [expr {$rise + $period / 2.0}]]
            }
            incr pd_falls [llength $falls]
            incr dout_changes [llength $changes]
            continue
        }

        set level [wave::value dout3 [expr {$next - 0.2e-9}]]
        if {($level > $half) != $expected || abs($level - $half) < 0.4 * $vdd} {
            incr errors
            puts "note: read $k, dout3 at [format %.3f $level] V, expected $expected"
        }
        if {[llength $falls] != 1} {
            incr misfires
            puts "note: read $k, pd fell [llength $falls] times"
        }
        if {[llength $falls] == 0} {
            continue
        }
        set pd_fall [lindex $falls 0]

        if {[llength $changes] > 0} {
            set band [expr {$expected ? 0.9 * $vdd : 0.1 * $vdd}]
            set valid [wave::cross dout3 $band [expr {$expected ? "rise" : "fall"}] $rise]
            # a dout that never settles to the expected level in this cycle is valid only
            # at the next edge
            if {$valid eq "" || $valid > $next} {
                set valid $next
            }
            lappend margins [expr {$pd_fall - $valid}]
        } else {
            puts "note: read $k left dout3 unchanged, so it gives no pd margin"
        }

        # the keeper holds pd from its settling until se starts to fall
        set settled [wave::cross pd3 [expr {0.1 * $vdd}] fall $pd_fall]
        if {$settled eq "" || $settled > $pd_fall + 200e-12} {
            set settled [expr {$pd_fall + 200e-12}]
        } else {
            set settled [expr {$settled + 100e-12}]
        }
        set release [wave::cross se [expr {0.9 * $vdd}] fall $pd_fall]
        if {$release eq "" || $release > $next} {
            set release $next
        }
        if {$release > $settled} {
            lappend highs [wave::max pd3 $settled $release]
        }
        set t_off [expr {$pd_fall + 3e-9}]
        if {$t_off < $next} {
            # a point value of a source current rings with the integration method, so
            # the current is averaged over the nanosecond around the instant
            lappend currents [expr {abs([wave::mean i(vsense) [expr {$t_off - 0.5e-9}] [expr {$t_off + 0.5e-9}]])}]
        }
    }

    if {$zero_split_reads > 0} {
        puts "pd_falls = $pd_falls"
        puts "dout_changes = $dout_changes"
        puts "sa_min_v = [format %.4f [wave::least $floors]]"
    }
    puts "errors = $errors"
    puts "apd_misfires = $misfires"
    if {[llength $margins] == 0} {
        # no read gave pd after dout, which is no margin at all
        puts "note: no read gave a pd fall after a dout change"
        puts "pd_margin_ps = [format %.1f [expr {-$period * 1e12}]]"
    } else {
        puts "pd_margin_ps = [format %.1f [expr {[wave::least $margins] * 1e12}]]"
    }
    if {[llength $currents]} {
        puts "sa_off_ua = [format %.5f [expr {[wave::worst $currents] * 1e6}]]"
    }
    if {[llength $highs]} {
        puts "pd_low_v = [format %.4f [wave::worst $highs]]"
    }
    if {[llength $guards]} {
        puts "write_guard_ps = [format %.1f [expr {[wave::least $guards] * 1e12}]]"
    }
}

if {$argc != 2} {
    puts stderr "usage: tclsh tcl/columncheck.tcl SEQUENCE WAVEFORM"
    exit 2
}
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    puts stderr "columncheck: SIGNOFF_VDD is not set to a number"
    exit 1
}
set wave_path [lindex $argv 1]
if {[info exists env(SIGNOFF_DIR)]} {
    set wave_path [file join $env(SIGNOFF_DIR) $wave_path]
}
if {[catch {check [lindex $argv 0] $wave_path $env(SIGNOFF_VDD)} message]} {
    puts stderr "columncheck: $message"
    exit 1
}
