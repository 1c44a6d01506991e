# command bench of the real-number model at one sign-off corner, from the project's root
# usage: tclsh tcl/model.tcl ?-blocks?   (-blocks leaves out the transistor macro)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wave.tcl]
source [file join $here sequence.tcl]
source [file join $here files.tcl]

# data-line split at which resolve starts, as the slice bench and the bitline run define it
set split_mv 100

proc setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $env(SIGNOFF_$name)
}

proc write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# every substitution must find its text, so that a changed bench stops the run
proc edit {text from to} {
    if {[string first $from $text] < 0} {
        error "the bench text no longer holds \"$from\""
    }
    return [string map [list $from $to] $text]
}

# subcircuits that signoff supplies
proc supplied {netlist} {
    set names {}
    foreach line [split [file_text $netlist] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# a deck's text with the project's own includes expanded and the supplied cells left out,
# as signoff treats a deck bench
proc expand {text names} {
    global root
    set out {}
    set skip 0
    foreach line [split $text "\n"] {
        if {$skip} {
            if {[regexp -nocase {^\.ends} $line]} {
                set skip 0
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $names} {
            set skip 1
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            if {[string match {$ROOT/*} $path]} {
                set file [string map [list {$ROOT} $root] $path]
                lappend out [expand [file_text $file] $names]
                continue
            }
        }
        lappend out $line
    }
    return [join $out "\n"]
}

# one ngspice run in a folder of its own, from a deck whose first line is its title
proc simulate {name text} {
    global dir header netlist names
    set folder [file join $dir $name]
    file mkdir $folder
    set lines [split $text "\n"]
    set deck [join [list [lindex $lines 0] ".include $header" ".include $netlist" \
        [expand [join [lrange $lines 1 end] "\n"] $names]] "\n"]
    write_text [file join $folder $name.sp] $deck\n
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
    set log [file join $folder $name.log]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice run $name failed: $message (log in $log)"
    }
    set text [file_text $log]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|fatal|timestep too small|simulation interrupted|aborted} $line]} {
            error "ngspice run $name: $line (log in $log)"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.]+)} $text -> seconds]} {
        error "ngspice run $name printed no analysis time (log in $log)"
    }
    return $text
}

# a figure printed as "name = number" in a run's output
proc figure {text name run} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "run $run printed no number for $name"
    }
    return $value
}

proc stimulus {sequence path} {
    global root
    exec tclsh [file join $root tcl stimulus.tcl] [file join $root $sequence] > $path
}

# the access time is the worst edge, so the model takes the read whose resolve and output
# delays add up to more
proc slower_read {reads} {
    foreach value {0 1} {
        set sum($value) [expr {[dict get $reads $value resolve_ns] + [dict get $reads $value out_ns]}]
    }
    return [expr {$sum(1) > $sum(0) ? 1 : 0}]
}

proc slice_run {selection value} {
    global slice slices
    set run slice_${selection}_$value
    set log [simulate $run [edit $slice ".param vhl_sel=0 value=0" ".param vhl_sel=$selection value=$value"]]
    foreach name {resolve_ns detector_ns out_ns valid_ns wordline_ns se_ns split_ns} {
        dict set slices $selection $value $name [figure $log $name $run]
    }
}

# transistor macro: the readwrite deck and checker on the short sequence of word 63, with the
# stage times of each timed read to trace a term that disagrees
proc macro_run {} {
    global root dir vdd split_mv
    file mkdir [file join $dir macro]
    stimulus benches/model/macro.seq [file join $dir macro macro_stim.spice]
    set text [edit [file_text [file join $root benches readwrite.sp]] \
        {.include $ROOT/build/benches/readwrite_stim.spice} {.include macro_stim.spice}]
    set text [edit $text ".control" ".save v(xdut.xcore.se)\n.control"]
    set log [simulate macro $text]
    set check [file join $dir macro check.log]
    if {[catch {exec env SIGNOFF_DIR=[file join $dir macro] tclsh [file join $root tcl readcheck.tcl] \
            [file join $root benches model macro.seq] readwrite.dat 0.4 > $check 2>@1} message]} {
        error "read checker failed on the macro run: $message (log in $check)"
    }
    set check [file_text $check]
    set macro_errors [figure $check errors readcheck]
    set macro_tacc [figure $check tacc_ns readcheck]

    wave::load [file join $dir macro readwrite.dat]
    set cycles [sequence::load [file join $root benches model macro.seq]]
    set half [expr {$vdd / 2.0}]
    set k 0
    set previous ""
    set traces {}
    foreach cycle $cycles {
        set rise [sequence::edge $k]
        incr k
        if {[dict get $cycle op] ne "read"} {
            continue
        }
        set data [dict get $cycle data]
        if {$previous ne "" && $previous != $data} {
            set clock [wave::cross clk $half rise [expr {$rise - 0.5e-9}]]
            set output [expr {$data & 8 ? "sa_outb3" : "sa_out3"}]
            set line [expr {$data & 8 ? "dlb3" : "dl3"}]
            set edge [expr {$data & 8 ? "rise" : "fall"}]
            set stages [list wl15_3 [wave::cross wl15_3 $half rise $clock] se [wave::cross se $half rise $clock] \
                split [wave::cross $line [expr {$vdd - $split_mv / 1000.0}] fall $clock] \
                sa [wave::cross $output $half fall $clock] dout3 [wave::cross dout3 $half $edge $clock] \
                pd3 [wave::cross pd3 $half fall $clock]]
            foreach {stage t} $stages {
                if {$t eq ""} {
                    error "the macro run's read of $data has no $stage crossing"
                }
                lappend traces macro_${stage}_${edge}_ns [expr {($t - $clock) * 1e9}]
            }
        }
        set previous $data
    }
    return [dict create tacc $macro_tacc errors $macro_errors traces $traces]
}

# the model's own bench in Icarus, compiled once and reading word 63 at each vhl_sel given;
# returns each selection's output
proc model_run {folder selections plusargs} {
    global root
    file mkdir $folder
    if {[catch {exec iverilog -g2012 -o [file join $folder access.vvp] \
            [file join $root model access.sv] [file join $root model rutsa.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set outputs {}
    foreach selection $selections {
        if {[catch {exec vvp -n [file join $folder access.vvp] +vhl_sel=$selection {*}$plusargs 2>@1} output]} {
            error "vvp failed: $output"
        }
        write_text [file join $folder access_vhl_sel_$selection.log] $output
        dict set outputs $selection $output
    }
    return $outputs
}

# the tests source this file for its procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [file normalize [setting DIR]]
    set header [setting HEADER]
    set netlist [setting NETLIST]
    set vdd [setting VDD]
    set names [supplied $netlist]
    set results {}
    set blocks_only [expr {[lindex $argv 0] eq "-blocks"}]

    # cell read current
    set log [simulate cell [file_text [file join $root benches model cell.sp]]]
    dict set results i_cell_ua [figure $log i_cell_ua cell]

    # capacitance the cell discharges
    set log [simulate bitline [file_text [file join $root benches model bitline.sp]]]
    dict set results c_bl_ff [figure $log c_bl_ff bitline]

    # decode and wordline
    file mkdir [file join $dir decode]
    stimulus benches/model/decode.seq [file join $dir decode decode_stim.spice]
    set log [simulate decode [file_text [file join $root benches model decode.sp]]]
    dict set results t_dec_ns [figure $log t_dec_ns decode]

    # slice runs: both values at vhl_sel 0, and the slower of the two at vhl_sel 1
    set slice [file_text [file join $root benches model slice.sp]]
    slice_run 0 0
    slice_run 0 1

    set worst [slower_read [dict get $slices 0]]
    slice_run 1 $worst
    dict set results t_resolve_ns [dict get $slices 0 $worst resolve_ns]
    dict set results t_out_ns [dict get $slices 0 $worst out_ns]
    dict set results t_valid_ns [dict get $slices 0 $worst valid_ns]
    dict set results t_det_lower_ns [dict get $slices 0 $worst detector_ns]
    dict set results t_det_upper_ns [dict get $slices 1 $worst detector_ns]
    dict set results split_mv $split_mv

    if {!$blocks_only} {
        set macro [macro_run]
    }

    # the model in Icarus with the measured parameters
    set plusargs {}
    foreach name {t_dec_ns c_bl_ff i_cell_ua split_mv t_resolve_ns t_out_ns t_det_upper_ns t_det_lower_ns t_valid_ns} {
        lappend plusargs +$name=[dict get $results $name]
    }
    set outputs [model_run [file join $dir icarus] {0 1} $plusargs]
    set output [dict get $outputs 0]
    set upper [dict get $outputs 1]
    foreach run [list $output $upper] {
        set model_errors [figure $run errors icarus]
        if {$model_errors != 0} {
            error "the model read word 63 wrong $model_errors times:\n$run"
        }
    }
    set model_tacc [figure $output tacc_ns icarus]
    set model_pd [figure $output pd_ns icarus]
    set model_pd_upper [figure $upper pd_ns icarus]

    if {!$blocks_only} {
        set macro_tacc [dict get $macro tacc]
        puts "error_pct = [format %.3f [expr {abs($model_tacc - $macro_tacc) / $macro_tacc * 100.0}]]"
        puts "tacc_transistor_ns = [format %.4f $macro_tacc]"
        puts "transistor_errors = [dict get $macro errors]"
        foreach {name value} [dict get $macro traces] {
            puts "$name = [format %.4f $value]"
        }
    }
    puts "tacc_model_ns = [format %.4f $model_tacc]"
    puts "pd_model_ns = [format %.4f $model_pd]"
    puts "pd_model_upper_ns = [format %.4f $model_pd_upper]"
    foreach line [split $output "\n"] {
        if {[regexp {^(t_|c_|i_|split)\S* = \S+$} $line]} {
            puts $line
        }
    }
    dict for {selection reads} $slices {
        dict for {value figures} $reads {
            dict for {name number} $figures {
                puts "slice_${selection}_${value}_$name = [format %.4f $number]"
            }
        }
    }
}
