# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl
# writes build/layout/slice.mag and slice.gds

# devices of each leaf cell: model, W, L, drain, gate, source (um)
set devices {
    colmux {
        Mcsel_invert_p pfet 0.42 0.15 csel_b csel vdd
        Mcsel_invert_n nfet 0.42 0.15 csel_b csel vss
        Mpass_n_bl nfet 0.64 0.15 bl csel dl
        Mpass_p_bl pfet 0.84 0.15 dl csel_b bl
        Mpass_n_blb nfet 0.64 0.15 blb csel dlb
        Mpass_p_blb pfet 0.84 0.15 dlb csel_b blb
    }
    sense_amp {
        M1 nfet 2 0.5 mirror dl tail_a
        M2 nfet 2 0.5 sa_out dlb tail_a
        M3 pfet_lvt 4 1 mirror mirror vdd
        M4 pfet_lvt 4 1 sa_out mirror vdd
        M5 nfet 0.42 1 tail_a se foot_a
        M6 nfet 0.84 0.15 foot_a pd_buf vss
        M11 nfet 2 0.5 mirrorb dlb tail_b
        M12 nfet 2 0.5 sa_outb dl tail_b
        M13 pfet_lvt 4 1 mirrorb mirrorb vdd
        M14 pfet_lvt 4 1 sa_outb mirrorb vdd
        M15 nfet 0.42 1 tail_b se foot_b
        M16 nfet 0.84 0.15 foot_b pd_buf vss
        M21 pfet 0.42 0.15 sa_out se vdd
        M22 pfet 0.42 0.15 sa_out pd_buf vdd
        M23 pfet 0.42 0.15 sa_outb se vdd
        M24 pfet 0.42 0.15 sa_outb pd_buf vdd
        M25 pfet 0.42 0.15 mirror pd_buf vdd
        M26 pfet 0.42 0.15 mirrorb pd_buf vdd
        M31 nfet 0.42 0.15 pd_inv pd vss
        M32 pfet 0.42 0.15 pd_inv pd vdd
        M33 nfet 0.42 0.15 pd_buf pd_inv vss
        M34 pfet 0.84 0.15 pd_buf pd_inv vdd
    }
    schmitt_upper {
        M1 pfet_lvt 0.42 1 x mirror vdd
        M2 pfet 0.42 0.15 x en vdd
        M3 nfet 0.42 0.15 x en y
        M4 nfet 0.42 2 y ref in
        M5 pfet 0.84 0.15 p_mid x vdd
        M6 pfet 0.84 0.15 x_b x p_mid
        M7 nfet 0.42 0.15 x_b x n_mid
        M8 nfet 0.42 0.15 n_mid x vss
        M9 pfet 0.42 0.15 p_mid x_b vss
        M10 nfet 0.42 0.15 n_mid x_b vdd
        M11 pfet 0.42 0.15 out x_b vdd
        M12 pfet 0.42 0.15 out en vdd
        M13 nfet 0.42 0.15 out x_b stack
        M14 nfet 0.42 0.15 stack en vss
    }
    schmitt_lower {
        M1 pfet_lvt 0.42 1 x mirror vdd
        M2 pfet 0.42 0.15 x en vdd
        M3 nfet 0.42 0.15 x en y
        M4 nfet 0.42 4 y ref in
        M5 pfet 0.84 0.15 p_mid x vdd
        M6 pfet 0.84 0.15 x_b x p_mid
        M7 nfet 0.42 0.15 x_b x n_mid
        M8 nfet 0.42 0.15 n_mid x vss
        M9 pfet 0.42 0.15 p_mid x_b vss
        M10 nfet 0.42 0.15 n_mid x_b vdd
        M11 pfet 0.42 0.15 out x_b vdd
        M12 pfet 0.42 0.15 out en vdd
        M13 nfet 0.42 0.15 out x_b stack
        M14 nfet 0.42 0.15 stack en vss
    }
    detector {
        M1 nfet 0.42 0.15 vhl_selb vhl_sel vss
        M2 pfet 0.42 0.15 vhl_selb vhl_sel vdd
        M3 nfet 0.42 0.15 up_enb se up_s
        M4 nfet 0.42 0.15 up_s vhl_sel up_t
        M15 nfet 0.42 0.15 up_t pd vss
        M16 pfet 0.42 0.15 up_enb pd vdd
        M5 pfet 0.42 0.15 up_enb se vdd
        M6 pfet 0.42 0.15 up_enb vhl_sel vdd
        M7 nfet 0.42 0.15 up_en up_enb vss
        M8 pfet 0.84 0.15 up_en up_enb vdd
        M9 nfet 0.42 0.15 lo_enb se lo_s
        M10 nfet 0.42 0.15 lo_s vhl_selb lo_t
        M17 nfet 0.42 0.15 lo_t pd vss
        M18 pfet 0.42 0.15 lo_enb pd vdd
        M11 pfet 0.42 0.15 lo_enb se vdd
        M12 pfet 0.42 0.15 lo_enb vhl_selb vdd
        M13 nfet 0.42 0.15 lo_en lo_enb vss
        M14 pfet 0.84 0.15 lo_en lo_enb vdd
        M41 nfet 0.42 0.15 arm_b se arm_s
        M42 nfet 0.42 0.15 arm_s pd vss
        M43 pfet 0.42 0.15 arm_b se vdd
        M44 pfet 0.42 0.15 arm_b pd vdd
        M45 nfet 0.42 0.15 arm arm_b vss
        M46 pfet 0.84 0.15 arm arm_b vdd
        M21 pfet 0.42 0.15 fire up_out vdd
        M22 pfet 0.42 0.15 fire up_outb vdd
        M23 pfet 0.42 0.15 fire lo_out vdd
        M24 pfet 0.42 0.15 fire lo_outb vdd
        M25 nfet 0.42 0.15 fire up_out n1
        M26 nfet 0.42 0.15 n1 up_outb n2
        M27 nfet 0.42 0.15 n2 lo_out n3
        M28 nfet 0.42 0.15 n3 lo_outb vss
        M31 pfet 0.84 0.15 pd se vdd
        M32 nfet 0.42 0.15 pd fire eval
        M33 nfet 0.42 0.15 eval se vss
        M34 nfet 0.42 0.15 pd_b pd vss
        M35 pfet 0.42 0.15 pd_b pd vdd
        M36 nfet 0.42 1 pd pd_b vss
        M37 pfet 0.42 0.5 pd pd_b vdd
    }
}

# instances of the slice: leaf cell and its ports on slice nets
set instances {
    mux0 colmux {vdd vdd vss vss csel csel0 bl bl0 blb blb0 dl dl dlb dlb}
    mux1 colmux {vdd vdd vss vss csel csel1 bl bl1 blb blb1 dl dl dlb dlb}
    mux2 colmux {vdd vdd vss vss csel csel2 bl bl2 blb blb2 dl dl dlb dlb}
    mux3 colmux {vdd vdd vss vss csel csel3 bl bl3 blb blb3 dl dl dlb dlb}
    amp sense_amp {vdd vdd_sense vss vss dl dl dlb dlb se se pd pd sa_out sa_out
        sa_outb sa_outb mirror mirror mirrorb mirrorb}
    up schmitt_upper {vdd vdd_sense vss vss en up_en in sa_out ref sa_outb mirror mirror out up_out}
    upb schmitt_upper {vdd vdd_sense vss vss en up_en in sa_outb ref sa_out mirror mirrorb out up_outb}
    lo schmitt_lower {vdd vdd_sense vss vss en lo_en in sa_out ref sa_outb mirror mirror out lo_out}
    lob schmitt_lower {vdd vdd_sense vss vss en lo_en in sa_outb ref sa_out mirror mirrorb out lo_outb}
    det detector {vdd vdd_sense vss vss se se vhl_sel vhl_sel up_out up_out up_outb up_outb
        lo_out lo_out lo_outb lo_outb up_en up_en lo_en lo_en arm arm pd pd}
}

# rows from the top: rail net and devices left to right; DEVICE/N is one of N fingers,
# and dummy/DEVICE/N a finger-sized dummy with every terminal on the rail
set rows {
    {vdd {mux0.Mcsel_invert_p mux0.Mpass_p_bl mux0.Mpass_p_blb
          mux1.Mcsel_invert_p mux1.Mpass_p_bl mux1.Mpass_p_blb}}
    {vss {mux0.Mcsel_invert_n mux0.Mpass_n_bl mux0.Mpass_n_blb
          mux1.Mcsel_invert_n mux1.Mpass_n_bl mux1.Mpass_n_blb}}
    {vdd {mux2.Mcsel_invert_p mux2.Mpass_p_bl mux2.Mpass_p_blb
          mux3.Mcsel_invert_p mux3.Mpass_p_bl mux3.Mpass_p_blb}}
    {vss {mux2.Mcsel_invert_n mux2.Mpass_n_bl mux2.Mpass_n_blb
          mux3.Mcsel_invert_n mux3.Mpass_n_bl mux3.Mpass_n_blb}}
    {vdd_sense {dummy/amp.M3/2 amp.M3/2 amp.M4/2 amp.M4/2 amp.M3/2 dummy/amp.M3/2}}
    {vss {dummy/amp.M1/2 amp.M1/2 amp.M2/2 amp.M2/2 amp.M1/2 dummy/amp.M1/2 amp.M5 amp.M6}}
    {vss {dummy/amp.M11/2 amp.M11/2 amp.M12/2 amp.M12/2 amp.M11/2 dummy/amp.M11/2 amp.M15 amp.M16}}
    {vdd_sense {dummy/amp.M13/2 amp.M13/2 amp.M14/2 amp.M14/2 amp.M13/2 dummy/amp.M13/2}}
    {vdd_sense {amp.M21 amp.M22 amp.M25 amp.M32 amp.M34 amp.M26 amp.M24 amp.M23}}
    {vss {amp.M31 amp.M33}}
    {vdd_sense {up.M1 up.M2 up.M5 up.M6 up.M9 up.M11 up.M12}}
    {vss {up.M4 up.M3 up.M7 up.M8 up.M10 up.M13 up.M14}}
    {vdd_sense {upb.M1 upb.M2 upb.M5 upb.M6 upb.M9 upb.M11 upb.M12}}
    {vss {upb.M4 upb.M3 upb.M7 upb.M8 upb.M10 upb.M13 upb.M14}}
    {vdd_sense {lo.M1 lo.M2 lo.M5 lo.M6 lo.M9 lo.M11 lo.M12}}
    {vss {lo.M4 lo.M3 lo.M7 lo.M8 lo.M10 lo.M13 lo.M14}}
    {vdd_sense {lob.M1 lob.M2 lob.M5 lob.M6 lob.M9 lob.M11 lob.M12}}
    {vss {lob.M4 lob.M3 lob.M7 lob.M8 lob.M10 lob.M13 lob.M14}}
    {vdd_sense {det.M2 det.M16 det.M5 det.M6 det.M8 det.M18 det.M11 det.M12 det.M14}}
    {vss {det.M1 det.M3 det.M4 det.M15 det.M7 det.M9 det.M10 det.M17 det.M13 det.M34}}
    {vdd_sense {det.M43 det.M44 det.M46 det.M21 det.M22 det.M23 det.M24 det.M31 det.M35 det.M37}}
    {vss {det.M41 det.M42 det.M45 det.M25 det.M26 det.M27 det.M28 det.M32 det.M33 det.M36}}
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

# rules used for placement (um)
set diffusion_end 0.5
set island_space 0.3
set lvt_space 0.8
set track_pitch 0.46
set slot_pitch 0.8
set slots 20

# a trunk beside another costs as much as this much more track (um)
set crowding 4.0
set supply_slot {vss 0 vdd 19 vdd_sense 19}

# long met4 trunks, each half's output far from its own mirror node
set upper_slot {sa_out 2 mirrorb 6 pd 10 mirror 14 sa_outb 17}

# nodes that the extraction slowed: met4 trunks, and no neighbouring track alongside
set sensitive {sa_out sa_outb mirror mirrorb pd up.x upb.x lo.x lob.x det.fire}

proc lowest {values} { lindex [lsort -real $values] 0 }
proc highest {values} { lindex [lsort -real $values] end }

proc mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    expr {$sum / [llength $values]}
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
    set dummy 0
    set parts [split $item /]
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
    return [list $model $w $l [net_of $instance $drain] [net_of $instance $gate] [net_of $instance $source]]
}

# fingers and their x, bottom row first
set rows [lreverse $rows]
set row_count [llength $rows]
set placed {}
set stubs {}
set levels {}
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] rail items
    set fingers {}
    set total 0.0
    set previous ""
    foreach item $items {
        set f [finger $item $rail]
        set model [lindex $f 0]
        set space 0.0
        if {$previous ne ""} {
            set space [expr {($model eq "pfet_lvt") != ($previous eq "pfet_lvt") ? $lvt_space : $island_space}]
        }
        set total [expr {$total + $space + 2 * $diffusion_end + [lindex $f 2]}]
        lappend fingers $space $f
        set previous $model
    }
    if {$total > $width - 0.8} { error "row [expr {$row_count - $r}] from the top is [format %.2f $total] um wide" }
    set x [expr {($width - $total) / 2.0}]
    set row {}
    foreach {space f} $fingers {
        lassign $f model w l drain gate source
        set x [expr {$x + $space}]
        set x2 [expr {$x + 2 * $diffusion_end + $l}]
        lappend row [list $x $model $w $l $drain $gate $source]
        lappend stubs $r $gate [expr {$x + $diffusion_end + $l / 2.0}]
        foreach net [list $source $drain] cx [list [expr {$x + 0.145}] [expr {$x2 - 0.145}]] {
            if {$net ne $rail} { lappend stubs $r $net $cx }
        }
        set x $x2
    }
    lappend placed $row

    # level 2r is the rail of row r, 2r+1 its channel
    dict lappend levels $rail [expr {2 * $r}]
}
foreach {r net x} $stubs {
    dict lappend levels $net [expr {2 * $r + 1}]
    set key [list $r $net]
    dict lappend channel_x $key $x
}
foreach {net x} $pins {
    dict lappend levels $net [expr {2 * $row_count}]
}

# vertical trunks in met3, on slots of the column grid; bitlines and supplies have fixed slots.
# the amplifier's nodes and pd run in met4 instead, a free slot apart, and keep their met3 slot
# empty below them
set trunk {}
set occupied {}
proc slot_free {slot low high} {
    global occupied
    if {![dict exists $occupied $slot]} { return 1 }
    foreach {a b} [dict get $occupied $slot] {
        if {!($b + 1 < $low || $high + 1 < $a)} { return 0 }
    }
    return 1
}
proc take_slot {net slot low high} {
    global occupied trunk slot_pitch
    if {![slot_free $slot $low $high]} { error "slot $slot is taken for $net" }
    dict lappend occupied $slot $low $high
    dict set trunk $net [expr {0.4 + $slot * $slot_pitch}]
}
foreach {net slot} $supply_slot {
    set span [lsort -integer -unique [dict get $levels $net]]
    take_slot $net $slot [lindex $span 0] [lindex $span end]
}
foreach {net x} $pins {
    set span [lsort -integer -unique [dict get $levels $net]]
    take_slot $net [expr {round(($x - 0.4) / $slot_pitch)}] [lindex $span 0] [lindex $span end]
}
foreach {net slot} $upper_slot {
    set span [lsort -integer -unique [dict get $levels $net]]
    take_slot $net $slot [lindex $span 0] [lindex $span end]
}
set wanted {}
dict for {net list} $levels {
    set span [lsort -integer -unique $list]
    if {[dict exists $trunk $net]} continue
    if {[llength $span] < 2 && [lsearch -exact $ports $net] < 0} continue
    lappend wanted [list $net [lindex $span 0] [lindex $span end]]
}
set first {}
set rest {}
foreach item [lsort -command {apply {{a b} {
        expr {([lindex $b 2] - [lindex $b 1]) - ([lindex $a 2] - [lindex $a 1])}}}} $wanted] {
    if {[lsearch -exact $sensitive [lindex $item 0]] >= 0} { lappend first $item } else { lappend rest $item }
}
foreach item [concat $first $rest] {
    lassign $item net low high
    set xs {}
    foreach {r n x} $stubs { if {$n eq $net} { lappend xs $x } }
    set mean [mean $xs]
    set best ""
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {![slot_free $slot $low $high]} continue
        set distance [expr {abs(0.4 + $slot * $slot_pitch - $mean)}]
        foreach neighbour [list [expr {$slot - 1}] [expr {$slot + 1}]] {
            if {![slot_free $neighbour $low $high]} { set distance [expr {$distance + $crowding}] }
        }
        if {$best eq "" || $distance < $best_distance} { set best $slot; set best_distance $distance }
    }
    if {$best eq ""} { error "no slot left for $net" }
    take_slot $net $best $low $high
}

# horizontal tracks in met2, packed in each channel
proc track_free {used track left right quiet} {
    foreach t [list [expr {$track - 1}] $track [expr {$track + 1}]] {
        if {$t < 0 || ![dict exists $used $t]} continue
        foreach other [dict get $used $t] {
            lassign $other a b other_quiet
            if {$t != $track && $quiet && $other_quiet} continue
            if {!($b + 0.3 < $left || $right + 0.3 < $a)} { return 0 }
        }
    }
    return 1
}
for {set r 0} {$r < $row_count} {incr r} {
    set spans {}
    dict for {key xs} $channel_x {
        lassign $key row net
        if {$row != $r} continue
        if {[dict exists $trunk $net]} { lappend xs [dict get $trunk $net] }
        lappend spans [list $net [expr {[lowest $xs] - 0.22}] \
                [expr {[highest $xs] + 0.22}]]
    }
    set used {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set quiet [expr {[lsearch -exact $sensitive $net] < 0}]
        set track 0
        while {![track_free $used $track $left $right $quiet]} { incr track }
        dict lappend used $track [list $left $right $quiet]
        dict set track_of $r $net $track
        dict set track_span $r $net [list $left $right]
    }
    set count 0
    dict for {track list} $used { set count [expr {max($count, $track + 1)}] }
    dict set track_count $r $count
}

load slice
drc off
box values 0 0 0 0

# rows, rails and channels, bottom up
set y 0.0
set via_y {}
for {set r 0} {$r < $row_count} {incr r} {
    set rail [lindex $rows $r 0]
    set pwell [expr {![string match vdd* $rail]}]
    set diffusion [expr {$pwell ? "ndiff" : "pdiff"}]
    set contact [expr {$pwell ? "ndc" : "pdc"}]

    # rail over its tap strip
    rect [expr {$pwell ? "psd" : "nsd"}] 0.3 [expr {$y + 0.035}] [expr {$width - 0.3}] [expr {$y + 0.445}]
    rect [expr {$pwell ? "psc" : "nsc"}] 0.4 [expr {$y + 0.155}] [expr {$width - 0.4}] [expr {$y + 0.325}]
    rect li 0.3 [expr {$y + 0.155}] [expr {$width - 0.3}] [expr {$y + 0.325}]
    rect mcon 0.4 [expr {$y + 0.155}] [expr {$width - 0.4}] [expr {$y + 0.325}]
    rect m1 0.0 $y $width [expr {$y + 0.48}]
    dict lappend via_y $rail [expr {$y + 0.24}]
    dict set rail_y $r [expr {$y + 0.24}]

    # islands
    set yd [expr {$y + 0.83}]
    set wmax 0.0
    set row_stubs {}
    foreach device [lindex $placed $r] {
        lassign $device x model w l drain gate source
        set wmax [expr {max($wmax, $w)}]
        set x2 [expr {$x + 2 * $diffusion_end + $l}]
        set gx [expr {$x + $diffusion_end + $l / 2.0}]
        rect $diffusion $x $yd $x2 [expr {$yd + $w}]
        rect poly [expr {$gx - $l / 2.0}] [expr {$yd - 0.13}] [expr {$gx + $l / 2.0}] [expr {$yd + $w + 0.25}]
        if {$model eq "pfet_lvt"} {
            rect pfetlvt [expr {$gx - $l / 2.0}] $yd [expr {$gx + $l / 2.0}] [expr {$yd + $w}]
        }

        # gate contact above the island
        set py [expr {$yd + $w + 0.25}]
        rect poly [expr {$gx - 0.135}] [expr {$py - 0.08}] [expr {$gx + 0.135}] [expr {$py + 0.25}]
        rect pc [expr {$gx - 0.085}] $py [expr {$gx + 0.085}] [expr {$py + 0.17}]
        rect li [expr {$gx - 0.115}] [expr {$py - 0.08}] [expr {$gx + 0.115}] [expr {$py + 0.25}]
        rect mcon [expr {$gx - 0.085}] $py [expr {$gx + 0.085}] [expr {$py + 0.17}]
        lappend row_stubs $gate $gx [expr {$py - 0.06}]

        # source and drain, on the rail or up to the channel
        foreach net [list $source $drain] cx [list [expr {$x + 0.145}] [expr {$x2 - 0.145}]] {
            set my [expr {$yd + $w / 2.0}]
            rect $contact [expr {$cx - 0.085}] [expr {$yd + 0.06}] [expr {$cx + 0.085}] [expr {$yd + $w - 0.06}]
            rect li [expr {$cx - 0.165}] [expr {$yd + 0.06}] [expr {$cx + 0.165}] [expr {$yd + $w - 0.06}]
            rect mcon [expr {$cx - 0.085}] [expr {$my - 0.085}] [expr {$cx + 0.085}] [expr {$my + 0.085}]
            if {$net eq $rail} {
                rect m1 [expr {$cx - 0.13}] [expr {$y + 0.3}] [expr {$cx + 0.13}] [expr {$my + 0.145}]
            } else {
                lappend row_stubs $net $cx [expr {$my - 0.145}]
            }
        }
    }
    if {!$pwell} {
        rect nwell 0.0 [expr {$y - 0.2}] $width [expr {$yd + $wmax + 0.2}]
    }

    # channel: stubs up to their tracks, tracks across to the trunks
    set base [expr {$yd + $wmax + 0.75}]
    foreach {net x bottom} $row_stubs {
        set ty [expr {$base + [dict get $track_of $r $net] * $track_pitch}]
        rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$ty + 0.16}]
        via1 $x $ty
    }
    if {[dict exists $track_span $r]} {
        dict for {net span} [dict get $track_span $r] {
            set ty [expr {$base + [dict get $track_of $r $net] * $track_pitch}]
            lassign $span left right
            rect m2 $left [expr {$ty - 0.16}] $right [expr {$ty + 0.16}]
            dict lappend via_y $net $ty
            dict set label_at $net [list m2 [expr {$left + 0.22}] $ty]
        }
    }
    set top [expr {$base + ([dict get $track_count $r] - 1) * $track_pitch + 0.16}]
    set y [expr {max($top + 0.4, $yd + $wmax + 1.9)}]
}
set height [expr {$y - 0.2}]

# trunks with their vias; supplies drop onto every rail of their own
dict for {net x} $trunk {
    set layer [expr {[dict exists $upper_slot $net] ? "m4" : "m3"}]
    set ys [dict get $via_y $net]
    foreach vy $ys {
        if {[string match vdd* $net] || $net eq "vss"} {
            set on_rail 0
            dict for {r ry} $rail_y { if {abs($ry - $vy) < 0.01} { set on_rail 1 } }
            if {$on_rail} {
                via1 $x $vy
                rect m2 [expr {$x - 0.19}] [expr {$vy - 0.16}] [expr {$x + 0.19}] [expr {$vy + 0.16}]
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
        dict for {r ry} $rail_y {
            if {[lindex $rows $r 0] eq $net} { set where [list m1 [expr {$width / 2.0}] $ry] }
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
