# read checker of the whole-macro testbenches
# usage: tclsh tcl/readcheck.tcl SEQUENCE WAVEFORM [VD_FRACTION]
# with SIGNOFF_VDD set, and the waveform taken from SIGNOFF_DIR where that is set
#
# prints errors (read bits wrong, accesses whose set of local wordlines or column selects is
# not exactly the addressed one, and idle cycles after the first access that raise a local
# wordline), tacc_ns over the reads of word 63, and, with the data gate threshold as a
# fraction of vdd, each stage's crossing time from clk on the first timed read

set here [file dirname [info script]]
source [file join $here wave.tcl]
source [file join $here sequence.tcl]

proc bit {word i} {
    return [expr {($word >> $i) & 1}]
}

# column selects that rise above half supply during the access
proc raised {prefix count start stop level} {
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        if {[wave::max "$prefix$i" $start $stop] > $level} {
            lappend found $i
        }
    }
    return $found
}

# local wordlines wl{row}_{position} that rise above half supply, as row_position
proc raised_wordlines {start stop level} {
    set found {}
    for {set row 0} {$row < 16} {incr row} {
        for {set position 0} {$position < 4} {incr position} {
            if {[wave::max wl${row}_$position $start $stop] > $level} {
                lappend found ${row}_$position
            }
        }
    }
    return $found
}

proc check {sequence_path wave_path vdd {vd ""}} {
    if {$vd ne ""} {
        set vd [expr {$vd * $vdd}]
    }
    set cycles [sequence::load $sequence_path]
    wave::load $wave_path
    set period $sequence::period
    set half [expr {$vdd / 2.0}]

    set read_errors 0
    set decode_errors 0
    set delays {}
    set missing 0
    set timed_read ""
    set previous ""
    set accessed 0
    set k 0
    foreach cycle $cycles {
        set rise [sequence::edge $k]
        set op [dict get $cycle op]
        set address [dict get $cycle address]
        set data [dict get $cycle data]
        incr k
        if {$op eq "idle"} {
            # the leading idle cycles may still be settling from the supply ramp
            if {$accessed} {
                set wordlines [raised_wordlines $rise [expr {$rise + $period / 2.0}] $half]
                if {[llength $wordlines]} {
                    incr decode_errors
                    puts "note: idle cycle $k raised local wordlines {$wordlines}"
                }
            }
            continue
        }
        set accessed 1

        set wordlines [raised_wordlines $rise [expr {$rise + $period / 2.0}] $half]
        set columns [raised csel 4 $rise [expr {$rise + $period / 2.0}] $half]
        set position [sequence::column $address]
        if {$wordlines ne [list [sequence::row $address]_$position] || $columns ne [list $position]} {
            incr decode_errors
            puts "note: access $k to word $address raised local wordlines {$wordlines} and column selects {$columns}"
        }
        if {$op ne "read"} {
            continue
        }

        set sample [expr {$rise + $period - 0.2e-9}]
        for {set i 0} {$i < 4} {incr i} {
            set level [wave::value dout$i $sample]
            set read [expr {$level > $half}]
            if {$read != [bit $data $i] || abs($level - $half) < 0.4 * $vdd} {
                incr read_errors
                puts "note: read $k of word $address, bit $i at [format %.3f $level] V, expected [bit $data $i]"
            }
        }

        if {$address == 63 && $previous ne ""} {
            for {set i 0} {$i < 4} {incr i} {
                if {[bit $data $i] == [bit $previous $i]} {
                    continue
                }
                set edge [expr {[bit $data $i] ? "rise" : "fall"}]
                set clock [wave::cross clk $half rise [expr {$rise - 0.5e-9}]]
                set t [wave::cross dout$i $half $edge $clock]
                if {$t eq "" || $t > $rise + $period} {
                    incr missing
                    puts "note: read $k of word 63, dout$i did not $edge within the cycle"
                    continue
                }
                lappend delays [expr {$t - $clock}]
            }
            if {$timed_read eq ""} {
                set timed_read [list $rise $data $previous]
            }
        }
        set previous $data
    }

    puts "read_errors = $read_errors"
    puts "decode_errors = $decode_errors"
    puts "errors = [expr {$read_errors + $decode_errors}]"
    if {[llength $delays] == 0 && $missing == 0} {
        error "the sequence holds no read of word 63 that changes dout"
    }
    if {$missing > 0} {
        # an edge that never came is an access longer than the cycle
        puts "tacc_ns = [format %.4f [expr {$period * 1e9}]]"
    } else {
        puts "tacc_ns = [format %.4f [expr {[wave::worst $delays] * 1e9}]]"
    }

    if {$vd ne "" && $timed_read ne ""} {
        lassign $timed_read rise data previous
        set clock [wave::cross clk $half rise [expr {$rise - 0.5e-9}]]
        set stop [expr {$rise + $period / 2.0}]
        set stages [list \
            t_wlen_ns [wave::cross wlen $half rise $clock] \
            t_wl15_3_ns [wave::cross wl15_3 $half rise $clock]]
        set split {}
        foreach line {dl3 dlb3} {
            set t [wave::cross $line [expr {$vdd - 0.1}] fall $clock]
            if {$t ne "" && $t < $stop} {
                lappend split $t
            }
        }
        lappend stages t_split_ns [expr {[llength $split] ? [wave::least $split] : ""}]
        set output [expr {[bit $data 3] ? "sa_outb3" : "sa_out3"}]
        lappend stages t_sa_ns [wave::cross $output $vd fall $clock]
        lappend stages t_dout_ns [wave::cross dout3 $half [expr {[bit $data 3] ? "rise" : "fall"}] $clock]
        foreach {name t} $stages {
            if {$t eq "" || $t > $stop} {
                puts "note: stage $name not reached in the first timed read"
                continue
            }
            puts "$name = [format %.4f [expr {($t - $clock) * 1e9}]]"
        }
    }
}

if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh tcl/readcheck.tcl SEQUENCE WAVEFORM \[VD_FRACTION\]"
    exit 2
}
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    puts stderr "readcheck: SIGNOFF_VDD is not set to a number"
    exit 1
}
set arguments $argv
if {[info exists env(SIGNOFF_DIR)]} {
    lset arguments 1 [file join $env(SIGNOFF_DIR) [lindex $argv 1]]
}
if {[catch {check [lindex $arguments 0] [lindex $arguments 1] $env(SIGNOFF_VDD) {*}[lrange $arguments 2 end]} message]} {
    puts stderr "readcheck: $message"
    exit 1
}
