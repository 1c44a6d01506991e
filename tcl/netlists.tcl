# types out the regular netlists above the leaf cells: column, array and row decoder
# usage: tclsh tcl/netlists.tcl column|array|row_decoder > spice/NAME.spice

proc sequence {prefix count} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names $prefix$i
    }
    return $names
}

proc column {} {
    set wordlines [sequence wl 16]
    lappend out "* typed out by tcl/netlists.tcl"
    lappend out ".subckt column vdd vss pre_b $wordlines bl blb"
    lappend out "" "* cells, wl0 nearest the sense slice"
    for {set i 0} {$i < 16} {incr i} {
        lappend out "xcell$i vdd vss wl$i bl blb bitcell"
    }
    lappend out "" "xprecharge vdd pre_b bl blb precharge"
    lappend out "" "* bitline wire, 16 cells of 2.5 um plus 5 um down to the mux, 45 um at 0.1 fF/um"
    lappend out "cwire_bl bl vss 4.5f" "cwire_blb blb vss 4.5f"
    lappend out "" ".ends column"
    return [join $out \n]
}

proc array_netlist {} {
    set wordlines [sequence wl 16]
    set bitlines {}
    for {set i 0} {$i < 16} {incr i} {
        lappend bitlines bl$i blb$i
    }
    lappend out "* typed out by tcl/netlists.tcl"
    lappend out ".subckt array vdd vss pre_b"
    lappend out "+ $wordlines"
    lappend out "+ [lrange $bitlines 0 15]"
    lappend out "+ [lrange $bitlines 16 end]"
    lappend out "" "* columns, bl0 next to the row drivers"
    for {set i 0} {$i < 16} {incr i} {
        lappend out "xcolumn$i vdd vss pre_b $wordlines bl$i blb$i column"
    }
    lappend out "" "* wordline wire, 16 cells of 4.0 um, 64 um at 0.1 fF/um"
    for {set i 0} {$i < 16} {incr i} {
        lappend out "cwire_wl$i wl$i vss 6.4f"
    }
    lappend out "" ".ends array"
    return [join $out \n]
}

proc row_decoder {} {
    lappend out "* typed out by tcl/netlists.tcl"
    lappend out ".subckt row_decoder vdd vss a2 a3 a4 a5 wlen [sequence wl 16] dwl"
    lappend out "" "* predecode"
    lappend out "xlow vdd vss a2 a3 [sequence low_b 4] predecoder"
    lappend out "xhigh vdd vss a4 a5 [sequence high_b 4] predecoder"
    lappend out "" "* predecode lines run the height of the array, about 48 um each"
    foreach group {low_b high_b} {
        for {set i 0} {$i < 4} {incr i} {
            lappend out "c$group$i $group$i vss 10f"
        }
    }
    lappend out "" "* wlen along the decoder column to the dummy row, about 55 um"
    lappend out "cwlen wlen vss 11f"
    lappend out "" "* rows"
    for {set row 0} {$row < 16} {incr row} {
        lappend out "xrow$row vdd vss low_b[expr {$row % 4}] high_b[expr {$row / 4}] wlen wl$row row_driver"
    }
    lappend out "" "* dummy row beyond row 15, always selected"
    lappend out "xdummy_driver vdd vss vss vss wlen dwl row_driver"
    lappend out "xdummy_load vdd vss dwl dummy_row"
    lappend out ".ends"
    return [join $out \n]
}

switch -- [lindex $argv 0] {
    column { puts [column] }
    array { puts [array_netlist] }
    row_decoder { puts [row_decoder] }
    default {
        puts stderr "usage: tclsh tcl/netlists.tcl column|array|row_decoder"
        exit 2
    }
}
