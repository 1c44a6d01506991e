source [file join [file dirname [info script]] support.tcl]
source [file join $root tcl model.tcl]

proc model_figures {args} {
    set folder [file join [temporaryDirectory] icarus]
    set output [dict get [model_run $folder 0 $args] 0]
    file delete -force $folder
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# t_dec 1, bitline 50 fF * 100 mV / 25 uA = 0.2, resolve 1, output 1, lower detector 4
set parameters {+t_dec_ns=1 +c_bl_ff=50 +i_cell_ua=25 +split_mv=100 +t_resolve_ns=1 +t_out_ns=1
    +t_det_lower_ns=4 +t_det_upper_ns=3 +t_valid_ns=0.1}

test model-equation {access time and pd follow the equation} -body {
    set figures [model_figures {*}$parameters]
    list [dict get $figures tacc_ns] [dict get $figures pd_ns] [dict get $figures errors]
} -result {3.2000 6.2000 0}

test model-latest-pd-first {a slow detector on bit 0 sets the latest pd} -body {
    dict get [model_figures {*}$parameters +t_det_lower_ns_bit0=5] pd_ns
} -result 7.2000

test model-latest-pd-last {a slow detector on bit 3 sets the latest pd} -body {
    dict get [model_figures {*}$parameters +t_det_lower_ns_bit3=5] pd_ns
} -result 7.2000

test model-failed-read {a bit whose pd falls before dout is valid keeps its value} -body {
    set figures [model_figures {*}$parameters +t_det_lower_ns_bit2=1.05]
    dict get $figures errors
} -result 3

test model-other-pair {a fast upper pair leaves reads at vhl_sel 0 alone} -body {
    set figures [model_figures {*}$parameters +t_det_upper_ns=0.5]
    list [dict get $figures errors] [dict get $figures pd_ns]
} -result {0 6.2000}

test model-upper-pair {vhl_sel 1 takes the upper pair's detector delay} -body {
    set folder [file join [temporaryDirectory] icarus]
    set output [dict get [model_run $folder 1 $parameters] 1]
    file delete -force $folder
    list [figure $output tacc_ns icarus] [figure $output pd_ns icarus]
} -result {3.2000 5.2000}

test model-slower-read-rise {the read of a 1 is taken when its delays add up to more} -body {
    slower_read {0 {resolve_ns 1.0 out_ns 0.8} 1 {resolve_ns 1.1 out_ns 0.8}}
} -result 1

test model-slower-read-fall {the read of a 0 is taken when its delays add up to more} -body {
    slower_read {0 {resolve_ns 1.1 out_ns 0.8} 1 {resolve_ns 1.0 out_ns 0.8}}
} -result 0

test model-figure {a figure is read by its name} -body {
    figure "resolve_ns = 1.25\nout_ns = 0.5\n" out_ns slice
} -result 0.5

test model-figure-missing {a missing figure fails} -body {
    figure "resolve_ns = 1.25\n" out_ns slice
} -returnCodes error -match glob -result "*no number for out_ns*"

test model-figure-garbled {a figure that is no number fails} -body {
    figure "out_ns = 1.2.5\n" out_ns slice
} -returnCodes error -match glob -result "*no number for out_ns*"

test model-edit-missing {a substitution that finds no text fails} -body {
    edit ".param vhl_sel=1 value=0" ".param vhl_sel=0 value=0" ".param vhl_sel=1 value=1"
} -returnCodes error -match glob -result "*no longer holds*"

test model-expand {project includes are expanded and supplied cells left out} -body {
    set text [expand ".include \$ROOT/spice/column.spice\n.include \$ROOT/spice/slice.spice\n.include stimulus.spice" {slice}]
    list [regexp -line {^\.subckt column } $text] [regexp -line {^\.subckt slice } $text] \
        [regexp -line {^\.include stimulus\.spice$} $text] [regexp {\$ROOT} $text]
} -result {1 0 1 0}

# a run folder of the model bench's block mode, one point a folder
proc sweep_case {name points} {
    set folder [file join [temporaryDirectory] $name]
    foreach {point vdd temp tacc} $points {
        set run [file join $folder spec model $point]
        file mkdir $run
        set chan [open [file join $run header.spice] w]
        puts $chan "* tt\n.temp $temp\n.param vdd=$vdd"
        close $chan
        set chan [open [file join $run command.log] w]
        puts $chan "tacc_model_ns = $tacc\nt_dec_ns = 0.7\nc_bl_ff = 56\ni_cell_ua = 70\nt_resolve_ns = 1.1\nt_out_ns = 0.9"
        close $chan
    }
    return $folder
}

proc sweep_table {folder} {
    global root
    set failed [catch {exec tclsh [file join $root tcl sweep.tcl] $folder 2>@1} output]
    file delete -force $folder
    if {$failed} {
        error $output
    }
    return $output
}

test model-sweep-order {the table lists supply, then temperature, in order} -body {
    set table [sweep_table [sweep_case sweep {b 1.98 -40 2.1 a 1.62 105 3.9 c 1.62 -40 3.3}]]
    lmap line [lrange [split $table "\n"] 1 end] {lrange $line 0 2}
} -result {{1.62 -40 3.3} {1.62 105 3.9} {1.98 -40 2.1}}

test model-sweep-garbled {an access time that is no number fails} -body {
    sweep_table [sweep_case garbled {a 1.8 27 abc}]
} -returnCodes error -match glob -result "*no number for tacc_model_ns*"

test model-sweep-empty {a folder with no run fails} -body {
    set folder [file join [temporaryDirectory] empty]
    file mkdir $folder
    sweep_table $folder
} -returnCodes error -match glob -result "*no run of the model bench*"

finish
