# types out the regular netlists above the leaf cells: column, array and row decoder
# usage: tclsh tcl/netlists.tcl column|array|row_decoder > spice/NAME.spice

set wire_param [list "* wire capacitors scale with wire_scale, set by the wire corners of make crossings" ".param wire_scale=1"]

# a wire capacitor to vss that the wire corners scale
proc wire {name net value} {
    return "$name $net vss \{$value*wire_scale\}"
}

proc sequence {prefix count {suffix ""}} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names $prefix$i$suffix
    }
    return $names
}

proc column {} {
    global wire_param
    set wordlines [sequence wl 16]
    lappend out "* typed out by tcl/netlists.tcl" {*}$wire_param
    lappend out ".subckt column vdd vss pre_b $wordlines bl blb"
    lappend out "" "* cells, wl0 nearest the sense slice"
    for {set i 0} {$i < 16} {incr i} {
        lappend out "xcell$i vdd vss wl$i bl blb bitcell"
    }
    lappend out "" "xprecharge vdd pre_b bl blb precharge"
    lappend out "" "* bitline wire, 16 cells of 2.5 um plus 5 um down to the mux, 45 um at 0.1 fF/um"
    lappend out [wire cwire_bl bl 4.5f] [wire cwire_blb blb 4.5f]
    lappend out "" ".ends column"
    return [join $out \n]
}

# local wordlines of a row, or of every row, as wl{row}_{position}
proc local_wordlines {rows} {
    set names {}
    foreach row $rows {
        for {set position 0} {$position < 4} {incr position} {
            lappend names wl${row}_$position
        }
    }
    return $names
}

proc rows {} {
    set rows {}
    for {set row 0} {$row < 16} {incr row} {
        lappend rows $row
    }
    return $rows
}

# continuation lines of eight names each
proc continued {names} {
    set out {}
    for {set i 0} {$i < [llength $names]} {incr i 8} {
        lappend out "+ [lrange $names $i [expr {$i + 7}]]"
    }
    return $out
}

proc array_netlist {} {
    global wire_param
    set bitlines {}
    for {set i 0} {$i < 16} {incr i} {
        lappend bitlines bl$i blb$i
    }
    lappend out "* typed out by tcl/netlists.tcl" {*}$wire_param
    lappend out ".subckt array vdd vss [sequence pre 4 _b]"
    lappend out {*}[continued [local_wordlines [rows]]]
    lappend out "+ [lrange $bitlines 0 15]"
    lappend out "+ [lrange $bitlines 16 end]"
    lappend out "" "* columns, bl0 next to the row drivers; column j sits at position j mod 4"
    for {set i 0} {$i < 16} {incr i} {
        set position [expr {$i % 4}]
        set wordlines {}
        foreach row [rows] {
            lappend wordlines wl${row}_$position
        }
        lappend out "xcolumn$i vdd vss pre${position}_b $wordlines bl$i blb$i column"
    }
    lappend out "" "* local wordline wire, four cells spread over the 64 um row at 0.1 fF/um"
    foreach name [local_wordlines [rows]] {
        lappend out [wire cwire_$name $name 6.4f]
    }
    lappend out "" "* precharge select wire along the row of precharge devices, 64 um"
    for {set position 0} {$position < 4} {incr position} {
        lappend out [wire cwire_pre${position}_b pre${position}_b 6.4f]
    }
    lappend out "" ".ends array"
    return [join $out \n]
}

proc row_decoder {} {
    global wire_param
    lappend out "* typed out by tcl/netlists.tcl" {*}$wire_param
    lappend out ".subckt row_decoder vdd_predecode vdd_wordline vss a2 a3 a4 a5 [sequence csel 4 _b] dsel_b"
    lappend out {*}[continued [concat [local_wordlines [rows]] dwl]]
    lappend out "" "* predecode"
    lappend out "xlow vdd_predecode vss a2 a3 [sequence low_b 4] predecoder"
    lappend out "xhigh vdd_predecode vss a4 a5 [sequence high_b 4] predecoder"
    lappend out "" "* predecode and column select lines run the height of the array, about 48 um each"
    foreach group {low_b high_b csel} {
        for {set i 0} {$i < 4} {incr i} {
            set net [expr {$group eq "csel" ? "csel${i}_b" : "$group$i"}]
            lappend out [wire c$net $net 10f]
        }
    }
    lappend out "" "* the dummy's select line, a little over half a real line's wire as is its load"
    lappend out [wire cdsel_b dsel_b 6f]
    lappend out "" "* rows: a row select, and a local wordline driver for each column position"
    foreach row [rows] {
        lappend out "xselect$row vdd_wordline vss low_b[expr {$row % 4}] high_b[expr {$row / 4}] row${row}_b row_select"
        lappend out [wire crow${row}_b row${row}_b 2f]
        for {set position 0} {$position < 4} {incr position} {
            lappend out "xwordline${row}_$position vdd_wordline vss row${row}_b csel${position}_b wl${row}_$position wordline_driver"
        }
    }
    lappend out "" "* dummy row beyond row 15, always selected, on a select line of a little over half a real one's load"
    lappend out "xdummy_driver vdd_wordline vss vss dsel_b dwl wordline_driver"
    lappend out "xdummy_load vdd_wordline vss dwl dummy_row"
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
