# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl
# writes build/layout/slice.mag and slice.gds

# devices of each leaf cell, read from its schematic netlist: model, W, L, drain, gate, source (um)
set models {
    sky130_fd_pr__nfet_01v8 nfet
    sky130_fd_pr__pfet_01v8 pfet
    sky130_fd_pr__pfet_01v8_lvt pfet_lvt
}
set devices {}
foreach cell {colmux sense_amp schmitt_buffer detector} {
    set file [open build/netlist/$cell.spice]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set table {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) \S+ (\S+) (.*)$} $line -> name drain gate source model parameters]} continue
        if {![dict exists $models $model]} { error "$cell: no layout for $model" }
        regexp {\mW=(\S+)} $parameters -> w
        regexp {\mL=(\S+)} $parameters -> l
        lappend table $name [dict get $models $model] $w $l $drain $gate $source
    }
    dict set devices $cell $table
}

# instances of the slice: leaf cell and its ports on slice nets
set instances {
    mux0 colmux {vdd vdd vss vss csel csel0 bl bl0 blb blb0 dl dl dlb dlb}
    mux1 colmux {vdd vdd vss vss csel csel1 bl bl1 blb blb1 dl dl dlb dlb}
    mux2 colmux {vdd vdd vss vss csel csel2 bl bl2 blb blb2 dl dl dlb dlb}
    mux3 colmux {vdd vdd vss vss csel csel3 bl bl3 blb blb3 dl dl dlb dlb}
    amp sense_amp {vdd vdd_sense vss vss dl dl dlb dlb se se pd pd sa_out sa_out
        sa_outb sa_outb mirror mirror mirrorb mirrorb}
    trip schmitt_buffer {vdd vdd_sense vss vss in sa_out vhl_sel vhl_sel out trip}
    tripb schmitt_buffer {vdd vdd_sense vss vss in sa_outb vhl_sel vhl_sel out trip_b}
    det detector {vdd vdd_sense vss vss se se trip trip trip_b trip_b arm arm pd pd}
}

# tiers from the top, each an upper row drawn upside down over a lower row, the two facing
# one routing channel; a row is its rail net and devices left to right. DEVICE/N is one of N
# fingers, dummy/DEVICE/N a finger-sized dummy with every terminal on the rail, ~DEVICE
# has its drain on the left, and =DEVICE shares its left contact with the device before it
set tiers {
    {{vdd {mux0.Mpass_p_bl =~mux1.Mpass_p_bl mux0.Mpass_p_blb =~mux1.Mpass_p_blb
           ~mux0.Mcsel_invert_p =mux1.Mcsel_invert_p
           mux2.Mpass_p_bl =~mux3.Mpass_p_bl mux2.Mpass_p_blb =~mux3.Mpass_p_blb
           ~mux2.Mcsel_invert_p =mux3.Mcsel_invert_p}}
     {vss {~mux0.Mpass_n_bl =mux1.Mpass_n_bl ~mux0.Mpass_n_blb =mux1.Mpass_n_blb
           ~mux0.Mcsel_invert_n =mux1.Mcsel_invert_n
           ~mux2.Mpass_n_bl =mux3.Mpass_n_bl ~mux2.Mpass_n_blb =mux3.Mpass_n_blb
           ~mux2.Mcsel_invert_n =mux3.Mcsel_invert_n}}}
    {{vdd_sense {dummy/amp.M3/2 ~amp.M3/2 =amp.M4/2 =~amp.M4/2 =amp.M3/2 dummy/amp.M3/2
                 ~amp.M27 ~amp.M25 =amp.M21}}
     {vss {dummy/amp.M1/2 ~amp.M1/2 =amp.M2/2 =~amp.M2/2 =amp.M1/2 dummy/amp.M1/2
           ~amp.M5 =~amp.M6 =~amp.M7}}}
    {{vdd_sense {~trip.M9 =trip.M1 =trip.M2 trip.M5 trip.M7 =trip.M8 tripb.M7 =tripb.M8
                 tripb.M5 ~tripb.M9 =tripb.M1 =tripb.M2}}
     {vss {~trip.M3 =~trip.M4 =trip.M10 trip.M6 ~tripb.M3 =~tripb.M4 =tripb.M10 tripb.M6}}}
    {{vss {amp.M17 =amp.M16 =amp.M15 dummy/amp.M11/2 ~amp.M11/2 =amp.M12/2 =~amp.M12/2
           =amp.M11/2 dummy/amp.M11/2}}
     {vdd_sense {~amp.M23 =amp.M26 amp.M29 dummy/amp.M13/2 ~amp.M13/2 =amp.M14/2 =~amp.M14/2
                 =amp.M13/2 dummy/amp.M13/2}}}
    {{vdd_sense {det.M21 =~det.M22 ~det.M35 =det.M31 =~det.M37 det.M43 =~det.M44 =det.M46}}
     {vss {~det.M25 =~det.M26 =det.M33 =det.M32 det.M36 ~det.M45 =det.M42 =det.M41 det.M34}}}
}

# bitline pins at the top, at the column positions of the array
set width 16.0
set pitch 4.0
set pins {}
for {set column 0} {$column < 4} {incr column} {
    lappend pins bl$column [expr {$column * $pitch + 1.2}] blb$column [expr {$column * $pitch + 2.8}]
}
set ports {vdd vdd_sense vss csel0 csel1 csel2 csel3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
    dl dlb se vhl_sel pd arm sa_out sa_outb mirror mirrorb}

# rules used for placement and wiring (um)
set diffusion_end 0.5
set long_end 0.3
set shared_contact 0.29
set island_space 0.3
set lvt_space 0.8
set track_pitch 0.5
set slot_pitch 0.8

# vertical trunks on the slots of the column grid (x = 0.4 + 0.8 slot): net, layer, slot.
# A met4 trunk keeps off the slots of met3 trunks over its height, since its via stack
# lands a met3 pad at every track it meets
set trunks {
    vss m3 0            vdd_sense m3 19
    bl0 m3 1            blb0 m3 3           bl1 m3 6            blb1 m3 8
    bl2 m3 11           blb2 m3 13          bl3 m3 16           blb3 m3 18
    dl m3 9             dlb m3 10
    sa_out m4 4         sa_outb m4 14       trip m3 2           trip_b m3 17
    pd m4 8             se m4 11
}

# channels in the order of the tiers: how far the upper row is shifted off centre, the
# tracks from the lower row up (nets in one brace share a track), and how far the lower row
# is. The first pair row sits hard left so that a longer M5 moves only its tail chain
set channels {
    {0.0 {{bl0 dl bl3} {csel0 bl2 blb2 blb3} {mux0.csel_b csel2} {csel1 mux2.csel_b} {mux1.csel_b csel3} {blb0 dlb} {bl1 mux3.csel_b} blb1}}
    {0.4 {{vss se} dl amp.tail_a dlb sa_out pd vdd_sense mirror} -8.0}
    {0.0 {{trip vdd_sense} {sa_out sa_outb} {trip.n_mid tripb.n_mid} {trip.x tripb.x} vss {trip.p_mid trip_b} vhl_sel tripb.p_mid}}
    {0.0 {mirrorb vss sa_outb {pd dl} vdd_sense amp.tail_b se dlb}}
    {1.8 {{det.eval arm} trip_b pd {det.fire det.pd_b} {trip det.arm_b} se}}
}

proc lowest {values} { lindex [lsort -real $values] 0 }
proc highest {values} { lindex [lsort -real $values] end }

# a short gate's contact sits beside the stubs of its source and drain, so only gates of
# 0.5 um and more get the shorter diffusion end and its smaller junctions
proc overhang {l} {
    global diffusion_end long_end
    expr {$l >= 0.5 ? $long_end : $diffusion_end}
}

proc grid {value} { expr {round($value * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [grid $x1]] [format %.3fum [grid $y1]] \
        [format %.3fum [grid $x2]] [format %.3fum [grid $y2]]
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.33}] [expr {$x + 0.19}] [expr {$y + 0.33}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc net_of {instance local} {
    global instances
    foreach {name cell map} $instances {
        if {$name ne $instance} continue
        if {[dict exists $map $local]} { return [dict get $map $local] }
        return $instance.$local
    }
    error "no instance $instance"
}

# one island per finger: model, W, L and its three slice nets
proc finger {item rail} {
    global devices instances
    set flip [string match ~* $item]
    set dummy 0
    set parts [split [string trimleft $item ~] /]
    if {[lindex $parts 0] eq "dummy"} {
        set dummy 1
        set parts [lrange $parts 1 end]
    }
    lassign $parts path count
    if {$count eq ""} { set count 1 }
    lassign [split $path .] instance device
    set cell [lindex $instances [expr {[lsearch -exact $instances $instance] + 1}]]
    set row [lsearch -exact [dict get $devices $cell] $device]
    if {$row < 0} { error "no device $device in $cell" }
    lassign [lrange [dict get $devices $cell] $row+1 $row+6] model w l drain gate source
    set w [expr {$w / double($count)}]
    if {$dummy} { return [list $model $w $l $rail $rail $rail] }
    if {$flip} { lassign [list $source $drain] drain source }
    return [list $model $w $l [net_of $instance $drain] [net_of $instance $gate] [net_of $instance $source]]
}

# fingers and their x; a shared contact overlaps the two islands by its own width
proc place {rail items offset} {
    global width island_space lvt_space shared_contact
    set fingers {}
    set total 0.0
    set previous ""
    foreach item $items {
        set shared [string match =* $item]
        set f [finger [string range $item $shared end] $rail]
        lassign $f model w l drain gate source
        set space 0.0
        if {$shared} {
            if {$previous eq "" || [lindex $previous 0] ne $model || [lindex $previous 3] ne $source} {
                error "$item shares no contact with the device before it"
            }
            set space -$shared_contact
        } elseif {$previous ne ""} {
            set space [expr {($model eq "pfet_lvt") != ([lindex $previous 0] eq "pfet_lvt") ? $lvt_space : $island_space}]
        }
        set total [expr {$total + $space + 2 * [overhang $l] + $l}]
        lappend fingers $space $f
        set previous $f
    }
    if {$total > $width - 0.8} { error "a $rail row is [format %.2f $total] um wide" }
    set x [expr {max(0.4, min($width - 0.4 - $total, ($width - $total) / 2.0 + $offset))}]
    set row {}
    foreach {space f} $fingers {
        lassign $f model w l drain gate source
        set x [expr {$x + $space}]
        lappend row [list $x $model $w $l $drain $gate $source]
        set x [expr {$x + 2 * [overhang $l] + $l}]
    }
    return $row
}

# terminals that leave a row for its channel: net and x. A shared contact whose net meets
# nothing else stays in the diffusion
proc terminals {rail row} {
    global inner
    set out {}
    foreach device $row {
        lassign $device x model w l drain gate source
        set x2 [expr {$x + 2 * [overhang $l] + $l}]
        lappend out $gate [expr {$x + [overhang $l] + $l / 2.0}]
        foreach net [list $source $drain] cx [list [expr {$x + 0.145}] [expr {$x2 - 0.145}]] {
            if {$net ne $rail && ![dict exists $inner $net]} { lappend out $net $cx }
        }
    }
    return $out
}

# rows bottom up, each with its tier and side (0 lower, 1 upper)
set tiers [lreverse $tiers]
set channels [lreverse $channels]
set tier_count [llength $tiers]
if {[llength $channels] != $tier_count} { error "[llength $channels] channels for $tier_count tiers" }
set rows {}
set placed {}
for {set t 0} {$t < $tier_count} {incr t} {
    set tier [lindex $tiers $t]
    if {[llength $tier] == 1} {
        set lower [lindex $tier 0]
        set upper ""
    } else {
        lassign $tier upper lower
    }
    lassign [lindex $channels $t] offset tracks lower_offset
    if {$lower_offset eq ""} { set lower_offset 0.0 }
    lappend rows $lower $upper
    lappend placed [place {*}$lower $lower_offset] [expr {$upper eq "" ? {} : [place {*}$upper $offset]}]
}

# nets held in one shared contact
set inner {}
set where {}
set index 0
foreach row $rows members $placed {
    incr index
    if {$row eq ""} continue
    set rail [lindex $row 0]
    foreach device $members {
        lassign $device x model w l drain gate source
        set x2 [expr {$x + 2 * [overhang $l] + $l}]
        dict lappend where $gate gate
        foreach net [list $source $drain] cx [list [expr {$x + 0.145}] [expr {$x2 - 0.145}]] {
            if {$net ne $rail} { dict lappend where $net "$index [format %.3f $cx]" }
        }
    }
}
dict for {net list} $where {
    if {[llength [lsort -unique $list]] == 1 && [lindex $list 0] ne "gate" && $net ni $ports} {
        dict set inner $net 1
    }
}

# tracks of each channel, bottom up
for {set t 0} {$t < $tier_count} {incr t} {
    set track 0
    foreach nets [lindex $channels $t 1] {
        foreach net $nets { dict set track_of $t $net $track }
        incr track
    }
    dict set track_count $t $track
}

set trunk {}
set used {}
foreach {net layer slot} $trunks {
    dict set trunk $net [expr {0.4 + $slot * $slot_pitch}]
    dict set trunk_layer $net $layer
}

# spans of the tracks; a lower stub must end below the upper stubs of other nets that it
# meets, and nets that share a track must keep apart
for {set t 0} {$t < $tier_count} {incr t} {
    set channel [expr {$tier_count - $t}]
    set xs {}
    set ends {{} {}}
    foreach side {0 1} {
        set row [lindex $rows [expr {2 * $t + $side}]]
        if {$row eq ""} continue
        foreach {net x} [terminals [lindex $row 0] [lindex $placed [expr {2 * $t + $side}]]] {
            if {![dict exists $track_of $t $net]} { error "channel $channel has no track for $net" }
            dict lappend xs $net $x
            lset ends $side [concat [lindex $ends $side] [list $net $x]]
        }
    }
    foreach {n a} [lindex $ends 0] {
        foreach {m b} [lindex $ends 1] {
            if {$n ne $m && abs($a - $b) < 0.42 && [dict get $track_of $t $n] >= [dict get $track_of $t $m]} {
                error "stubs of $n and $m cross in channel $channel"
            }
        }
    }
    dict for {net list} $xs {
        if {[dict exists $trunk $net]} { lappend list [dict get $trunk $net] }
        set left [expr {[lowest $list] - 0.22}]
        set right [expr {[highest $list] + 0.22}]
        set track [dict get $track_of $t $net]
        if {[dict exists $used [list $t $track]]} {
            foreach {other a b} [dict get $used [list $t $track]] {
                if {!($b + 0.3 < $left || $right + 0.3 < $a)} { error "$net and $other overlap in channel $channel" }
            }
        }
        dict lappend used [list $t $track] $net $left $right
        dict set track_span $t $net [list $left $right]
    }
}

load slice
drc off
box values 0 0 0 0

# one row from its rail edge at origin, growing in direction (1 up, -1 down); u runs away
# from the rail. Returns the stubs that still have to reach the channel
proc urect {layer x1 u1 x2 u2} {
    global origin direction
    set y1 [expr {$origin + $direction * $u1}]
    set y2 [expr {$origin + $direction * $u2}]
    rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}
proc draw_row {rail row} {
    global width origin direction inner
    set pwell [expr {![string match vdd* $rail]}]
    set diffusion [expr {$pwell ? "ndiff" : "pdiff"}]
    set contact [expr {$pwell ? "ndc" : "pdc"}]

    # rail over its tap strip
    urect [expr {$pwell ? "psd" : "nsd"}] 0.3 0.035 [expr {$width - 0.3}] 0.445
    urect [expr {$pwell ? "psc" : "nsc"}] 0.4 0.155 [expr {$width - 0.4}] 0.325
    urect li 0.3 0.155 [expr {$width - 0.3}] 0.325
    urect mcon 0.4 0.155 [expr {$width - 0.4}] 0.325
    urect m1 0.0 0.0 $width 0.48

    # islands
    set ud 0.83
    set wmax 0.0
    set stubs {}
    set count [llength $row]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $row $i] x model w l drain gate source
        set wmax [expr {max($wmax, $w)}]
        set x2 [expr {$x + 2 * [overhang $l] + $l}]
        set gx [expr {$x + [overhang $l] + $l / 2.0}]

        # a gate beside the wider island of a shared contact takes its contact beyond that island
        set reach $w
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= $count} continue
            lassign [lindex $row $j] nx nmodel nw nl
            set nx2 [expr {$nx + 2 * [overhang $nl] + $nl}]
            if {$nx < $x2 && $x < $nx2} { set reach [expr {max($reach, $nw)}] }
        }
        urect $diffusion $x $ud $x2 [expr {$ud + $w}]
        urect poly [expr {$gx - $l / 2.0}] [expr {$ud - 0.13}] [expr {$gx + $l / 2.0}] [expr {$ud + $reach + 0.25}]
        if {$model eq "pfet_lvt"} {
            urect pfetlvt [expr {$gx - $l / 2.0}] $ud [expr {$gx + $l / 2.0}] [expr {$ud + $w}]
        }

        # gate contact beyond the island
        set pu [expr {$ud + $reach + 0.25}]
        urect poly [expr {$gx - 0.135}] [expr {$pu - 0.08}] [expr {$gx + 0.135}] [expr {$pu + 0.25}]
        urect pc [expr {$gx - 0.085}] $pu [expr {$gx + 0.085}] [expr {$pu + 0.17}]
        urect li [expr {$gx - 0.115}] [expr {$pu - 0.08}] [expr {$gx + 0.115}] [expr {$pu + 0.25}]
        urect mcon [expr {$gx - 0.085}] $pu [expr {$gx + 0.085}] [expr {$pu + 0.17}]
        urect m1 [expr {$gx - 0.13}] [expr {$pu - 0.06}] [expr {$gx + 0.13}] [expr {$pu + 0.23}]
        lappend stubs $gate $gx [expr {$origin + $direction * ($pu - 0.06)}]

        # source and drain, on the rail or on to the channel
        foreach net [list $source $drain] cx [list [expr {$x + 0.145}] [expr {$x2 - 0.145}]] {
            set mu [expr {$ud + $w / 2.0}]
            urect $contact [expr {$cx - 0.085}] [expr {$ud + 0.06}] [expr {$cx + 0.085}] [expr {$ud + $w - 0.06}]
            urect li [expr {$cx - 0.165}] [expr {$ud + 0.06}] [expr {$cx + 0.165}] [expr {$ud + $w - 0.06}]
            if {[dict exists $inner $net]} continue
            urect mcon [expr {$cx - 0.085}] [expr {$mu - 0.085}] [expr {$cx + 0.085}] [expr {$mu + 0.085}]
            if {$net eq $rail} {
                urect m1 [expr {$cx - 0.13}] 0.3 [expr {$cx + 0.13}] [expr {$mu + 0.145}]
            } else {
                urect m1 [expr {$cx - 0.13}] [expr {$mu - 0.145}] [expr {$cx + 0.13}] [expr {$mu + 0.145}]
                lappend stubs $net $cx [expr {$origin + $direction * ($mu - 0.145)}]
            }
        }
    }
    if {!$pwell} {
        urect nwell 0.0 -0.2 $width [expr {$ud + $wmax + 0.2}]
    }
    return $stubs
}
proc reach {row} {
    set wmax 0.0
    foreach device $row { set wmax [expr {max($wmax, [lindex $device 2])}] }
    expr {0.83 + $wmax + 0.75}
}

# tiers bottom up
set y 0.0
set via_y {}
set rail_y {}
set previous_well ""
for {set t 0} {$t < $tier_count} {incr t} {
    set lower [lindex $rows [expr {2 * $t}]]
    set upper [lindex $rows [expr {2 * $t + 1}]]
    set lower_row [lindex $placed [expr {2 * $t}]]
    set upper_row [lindex $placed [expr {2 * $t + 1}]]
    set lower_well [expr {[string match vdd* [lindex $lower 0]] ? [lindex $lower 0] : ""}]
    if {$t > 0} {
        set gap [expr {$lower_well ne "" && $previous_well ne "" && $lower_well ne $previous_well ? 1.7 : 0.8}]
        if {$lower_well ne "" && $lower_well eq $previous_well} { rect nwell 0.0 $y $width [expr {$y + $gap}] }
        set y [expr {$y + $gap}]
    }

    # lower row and the channel's first track
    set origin $y
    set direction 1
    set stub_list [draw_row [lindex $lower 0] $lower_row]
    dict lappend via_y [lindex $lower 0] [expr {$y + 0.24}]
    lappend rail_y [expr {$y + 0.24}] [lindex $lower 0]
    set base [expr {$y + [reach $lower_row]}]
    set last [expr {$base + ([dict get $track_count $t] - 1) * $track_pitch}]

    # upper row, upside down above the channel
    if {$upper ne ""} {
        set top [expr {max($last + [reach $upper_row], $y + [reach $lower_row] + [reach $upper_row] + 0.8)}]
        set origin $top
        set direction -1
        lappend stub_list {*}[draw_row [lindex $upper 0] $upper_row]
        dict lappend via_y [lindex $upper 0] [expr {$top - 0.24}]
        lappend rail_y [expr {$top - 0.24}] [lindex $upper 0]
        set previous_well [expr {[string match vdd* [lindex $upper 0]] ? [lindex $upper 0] : ""}]
        set y $top
    } else {
        set y [expr {max($last + 0.6, $y + [reach $lower_row] + 0.8)}]
        set previous_well ""
    }

    # stubs to their tracks, tracks across to the trunks; an upper stub that lands next to a
    # lower one of its own net shares its via, and a bridge closes the gap between them
    set vias {}
    foreach {net x from} $stub_list {
        set ty [expr {$base + [dict get $track_of $t $net] * $track_pitch}]
        set to [expr {$from < $ty ? $ty + 0.16 : $ty - 0.16}]
        set half [expr {abs($to - $from) < 0.9 ? 0.13 : 0.07}]
        rect m1 [expr {$x - $half}] [expr {min($from, $to)}] [expr {$x + $half}] [expr {max($from, $to)}]
        rect m1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
        set near ""
        foreach {n vx} $vias { if {$n eq $net && abs($vx - $x) < 0.45} { set near $vx } }
        if {$near eq ""} {
            via1 $x $ty
            lappend vias $net $x
        } else {
            rect m1 [expr {min($x, $near) - 0.13}] [expr {$ty - 0.16}] [expr {max($x, $near) + 0.13}] [expr {$ty + 0.16}]
        }
    }
    dict for {net span} [dict get $track_span $t] {
        set ty [expr {$base + [dict get $track_of $t $net] * $track_pitch}]
        lassign $span left right
        rect m2 $left [expr {$ty - 0.07}] $right [expr {$ty + 0.07}]

        # via pads on the thin track, merged where they stand close
        set pads {}
        foreach {n x from} $stub_list { if {$n eq $net} { lappend pads $x } }
        if {[dict exists $trunk $net]} {
            set x [dict get $trunk $net]
            lappend pads $x
            rect m2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
        }
        set pads [lsort -real $pads]
        set start [lindex $pads 0]
        set end $start
        foreach x [lrange $pads 1 end] {
            if {$x - $end > 0.6} {
                rect m2 [expr {$start - 0.14}] [expr {$ty - 0.16}] [expr {$end + 0.14}] [expr {$ty + 0.16}]
                set start $x
            }
            set end $x
        }
        rect m2 [expr {$start - 0.14}] [expr {$ty - 0.16}] [expr {$end + 0.14}] [expr {$ty + 0.16}]
        dict lappend via_y $net $ty
        dict set label_at $net [list m2 [expr {$left + 0.22}] $ty]
    }
}
set height [expr {$y + 0.2}]

# trunks with their vias; supplies drop onto every rail of their own
dict for {net x} $trunk {
    set layer [dict get $trunk_layer $net]
    set ys [dict get $via_y $net]
    foreach vy $ys {
        if {[string match vdd* $net] || $net eq "vss"} {
            foreach {ry rail} $rail_y {
                if {abs($ry - $vy) < 0.01} {
                    via1 $x $vy
                    rect m2 [expr {$x - 0.19}] [expr {$vy - 0.16}] [expr {$x + 0.19}] [expr {$vy + 0.16}]
                }
            }
        }
        via2 $x $vy
        if {$layer eq "m4"} { via3 $x $vy }
    }
    set low [expr {[lowest $ys] - 0.17}]
    set high [expr {[highest $ys] + 0.17}]
    if {[dict exists $pins $net]} { set high $height }
    rect $layer [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
    dict set label_at $net [list $layer $x [expr {[dict exists $pins $net] ? $height - 0.2 : ($low + $high) / 2.0}]]
}

# port labels on metal
foreach net $ports {
    if {[string match vdd* $net] || $net eq "vss"} {
        foreach {ry rail} $rail_y {
            if {$rail eq $net} { set where [list m1 [expr {$width / 2.0}] $ry] }
        }
    } else {
        set where [dict get $label_at $net]
    }
    lassign $where layer lx ly
    box [format %.3fum $lx] [format %.3fum $ly] [format %.3fum $lx] [format %.3fum $ly]
    label $net c $layer
    port make
}

select top cell
file mkdir build/layout
cd build/layout
save slice
gds write slice
puts "slice: [format %.2f $width] x [format %.2f $height] um, [llength [concat {*}$placed]] islands"
quit -noprompt
