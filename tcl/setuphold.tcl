# setup and hold search of the input pins at one corner: every pin comes from a dfxtp_1, and
# the lead of the flops' clock over clk is bisected in the input, control and decode fixture
# usage: tclsh tcl/setuphold.tcl CORNER OUTDIR
#
# a run passes when every cycle's latched pins, local wordline and column select are those of its
# access. the hold time is the earliest change of a data pin after a clk edge in the last
# passing run as the flops' clock moves earlier; the setup time is the latest arrival before
# an edge in the last passing run as it moves later

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wave.tcl]
source [file join $here sequence.tcl]
source [file join $here files.tcl]

set sequence_path [file join $root benches hold.seq]
set pins {csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel}
set resolution 10e-12

proc corner_settings {name} {
    global root
    set chan [open [file join $root signoff rutsa.limits.toml] r]
    set text [read $chan]
    close $chan
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[" \x01} $block] \x01] 0]
        set settings {res typical cap typical}
        foreach line [split $block "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
                dict set settings $key $value
            }
        }
        if {[dict get $settings name] eq $name} {
            return $settings
        }
    }
    error "corner $name is not in signoff/rutsa.limits.toml"
}

# the kit's models as the sign-off runs include them
proc header {settings} {
    global env
    set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]
    set process [dict get $settings process]
    set rescap "res_[dict get $settings res]__cap_[dict get $settings cap]"
    set out {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend out ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend out ".param $name=1"
    }
    foreach file [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend out ".include $kit/continuous/$file.spice"
    }
    lappend out ".include $kit/corners/$process.spice" ".include $kit/corners/$process/specialized_cells.spice"
    lappend out ".include $kit/rescap/$rescap.spice" ".include $kit/rescap/${rescap}__lin.spice"
    lappend out ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]"
    return [join $out \n]
}

# the kit cells that the stimulus uses, copied out of the library
proc kit_cells {names} {
    global env
    set path [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set chan [open $path r]
    set out {}
    set keep 0
    while {[gets $chan line] >= 0} {
        if {[regexp -nocase {^\.subckt (\S+)} $line -> name]} {
            set keep [expr {[lsearch -exact $names $name] >= 0}]
        }
        if {$keep} {
            lappend out $line
        }
        if {$keep && [regexp -nocase {^\.ends} $line]} {
            set keep 0
        }
    }
    close $chan
    return [join $out \n]
}

proc write_deck {folder settings lead} {
    global root pins
    set saves [list v(clk) v(fclk)]
    foreach net [concat $pins {cs_b we_b a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 vhl csel0 csel1 csel2 csel3}] {
        lappend saves v($net)
    }
    for {set row 0} {$row < 16} {incr row} {
        for {set position 0} {$position < 4} {incr position} {
            lappend saves v(wl${row}_$position)
        }
    }
    set cells {}
    foreach cell {input_latch control row_select wordline_driver predecoder col_decoder dummy_row} {
        lappend cells [file_text [file join $root build netlist $cell.spice]]
    }
    set out [list "rutsa setup and hold fixture" [header $settings] \
        [kit_cells {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__xor2_1}] \
        {*}$cells [file_text [file join $root spice row_decoder.spice]] \
        [string map [list {$ROOT} $root] [file_text [file join $root benches timing.spice]]] \
        [file_text [file join $root build benches hold_stim.spice]] \
        ".param vhl_sel=0 flop_lead=[format %.4g [expr {$lead * 1e12}]]p" \
        "vsupply vdd 0 {vdd}" "vvhl src_vhl_sel_base 0 {vdd*vhl_sel}" \
        ".save [join $saves]" ".tran 100p 155n 0 100p" \
        ".control" "set num_threads=1" "run" "rusage time trantime tranpoints traniter" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata timing.dat all" ".endc" ".end"]
    file mkdir $folder
    set chan [open [file join $folder timing.sp] w]
    puts $chan [join $out \n]
    close $chan
    set chan [open [file join $folder .spiceinit] w]
    puts $chan "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck"
    close $chan
}

# every cycle latches its access's pins and raises exactly its local wordline and column select
proc passes {vdd} {
    set cycles [sequence::load $::sequence_path]
    set period $sequence::period
    set half [expr {$vdd / 2.0}]
    set k 0
    foreach cycle $cycles {
        set edge [wave::cross clk $half rise [expr {[sequence::edge $k] - 1e-9}]]
        set sample [expr {$edge + 2e-9}]
        set op [dict get $cycle op]
        set address [dict get $cycle address]
        set expected [dict create cs_b [expr {$op eq "idle"}] vhl [expr {$k % 2}]]
        if {$op ne "idle"} {
            dict set expected we_b [expr {$op ne "write"}]
            for {set i 0} {$i < 6} {incr i} {
                dict set expected a$i [expr {($address >> $i) & 1}]
            }
        }
        if {$op eq "write"} {
            for {set i 0} {$i < 4} {incr i} {
                dict set expected d$i [expr {([dict get $cycle data] >> $i) & 1}]
            }
        }
        dict for {net value} $expected {
            if {([wave::value $net $sample] > $half) != $value} {
                return 0
            }
        }
        set wordlines {}
        set columns {}
        for {set row 0} {$row < 16} {incr row} {
            for {set position 0} {$position < 4} {incr position} {
                if {[wave::max wl${row}_$position $edge [expr {$edge + $period / 2.0 - 0.2e-9}]] > $half} {
                    lappend wordlines ${row}_$position
                }
            }
        }
        for {set i 0} {$i < 4} {incr i} {
            if {[wave::max csel$i $edge [expr {$edge + $period / 2.0 - 0.2e-9}]] > $half} {
                lappend columns $i
            }
        }
        if {$op eq "idle"} {
            if {[llength $wordlines] || [llength $columns]} {
                return 0
            }
        } elseif {$wordlines ne [list [sequence::row $address]_[sequence::column $address]]
                || $columns ne [list [sequence::column $address]]} {
            return 0
        }
        incr k
    }
    return 1
}

# data pin changes against the nearest clk edge, and the pin lead of the flops' clock
proc pin_timing {vdd} {
    global pins
    set half [expr {$vdd / 2.0}]
    set edges [wave::crossings clk $half rise 5e-9 1]
    set flop_edges [wave::crossings fclk $half rise 3e-9 1]
    set offsets {}
    foreach pin $pins {
        foreach t [wave::crossings $pin $half either 5e-9 1] {
            set nearest ""
            foreach edge $edges {
                if {$nearest eq "" || abs($t - $edge) < abs($t - $nearest)} {
                    set nearest $edge
                }
            }
            lappend offsets [expr {$t - $nearest}]
        }
    }
    set leads {}
    foreach edge $edges {
        set nearest ""
        foreach flop $flop_edges {
            if {$nearest eq "" || abs($flop - $edge) < abs($nearest - $edge)} {
                set nearest $flop
            }
        }
        lappend leads [expr {$edge - $nearest}]
    }
    return [list [wave::least $offsets] [wave::worst $offsets] [wave::least $leads]]
}

proc run {corner folder lead} {
    global runs seconds
    set settings [corner_settings $corner]
    write_deck $folder $settings $lead
    set start [clock milliseconds]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b timing.sp > timing.log 2>&1"}]} {
        error "ngspice failed at lead [format %.1f [expr {$lead * 1e12}]] ps, see $folder/timing.log"
    }
    set seconds [expr {$seconds + ([clock milliseconds] - $start) / 1000.0}]
    incr runs
    wave::load [file join $folder timing.dat]
    set vdd [dict get $settings vdd]
    return [list [passes $vdd] {*}[pin_timing $vdd]]
}

# narrows a passing and a failing lead of the flops' clock to the resolution; returns the
# last passing lead and its run
proc bisect {corner folder pass fail} {
    global resolution
    set passing [run $corner $folder $pass]
    if {![lindex $passing 0]} {
        error "$corner: the fixture fails with the flops' clock [format %.2f [expr {$pass * 1e9}]] ns ahead"
    }
    if {[lindex [run $corner $folder $fail] 0]} {
        error "$corner: still passes with the flops' clock [format %.2f [expr {$fail * 1e9}]] ns ahead"
    }
    while {abs($fail - $pass) > $resolution} {
        set lead [expr {($pass + $fail) / 2.0}]
        set result [run $corner $folder $lead]
        if {[lindex $result 0]} {
            set pass $lead
            set passing $result
        } else {
            set fail $lead
        }
    }
    return [list $pass $passing]
}

proc search {corner out} {
    set period $sequence::period

    # hold: the flops' clock moves earlier until a pin changes before the latches close
    lassign [bisect $corner [file join $out hold] 0.0 0.8e-9] - hold_run

    # setup: the flops' clock moves later, towards the next edge, until a pin arrives too late
    lassign [bisect $corner [file join $out setup] [expr {-$period + 2e-9}] [expr {-$period + 0.05e-9}]] \
        - setup_run
    lassign $hold_run - hold_time - hold_pin_lead
    lassign $setup_run - - latest -
    # the latest change before an edge, as a positive setup time
    set setup_time [expr {-$latest}]
    return [list $setup_time $hold_time $hold_pin_lead]
}

if {$argc != 2} {
    puts stderr "usage: tclsh tcl/setuphold.tcl CORNER OUTDIR"
    exit 2
}
lassign $argv corner out
set out [file normalize [file join $out $corner]]
set runs 0
set seconds 0.0
if {[catch {
    sequence::load $sequence_path
    lassign [search $corner $out] setup hold lead
    set line [format "%-8s setup_ps = %.0f  hold_ps = %.0f  flop_lead_ps = %.0f  runs = %d  run_seconds = %.0f" \
        $corner [expr {$setup * 1e12}] [expr {$hold * 1e12}] [expr {$lead * 1e12}] $runs $seconds]
    set chan [open [file join $out result.txt] w]
    puts $chan $line
    close $chan
    puts $line
} message]} {
    puts stderr "setuphold: $message"
    exit 1
}
