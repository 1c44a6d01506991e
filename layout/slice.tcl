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
        M6 nfet 0.42 0.15 foot_a pd_buf vss
        M11 nfet 2 0.5 mirrorb dlb tail_b
        M12 nfet 2 0.5 sa_outb dl tail_b
        M13 pfet_lvt 4 1 mirrorb mirrorb vdd
        M14 pfet_lvt 4 1 sa_outb mirrorb vdd
        M15 nfet 0.42 1 tail_b se foot_b
        M16 nfet 0.42 0.15 foot_b pd_buf vss
        M21 pfet 0.42 0.15 sa_out se vdd
        M22 pfet 0.42 0.15 sa_out pd_buf vdd
        M23 pfet 0.42 0.15 sa_outb se vdd
        M24 pfet 0.42 0.15 sa_outb pd_buf vdd
        M25 pfet 0.42 0.15 mirror pd_buf vdd
        M26 pfet 0.42 0.15 mirrorb pd_buf vdd
        M27 pfet 0.42 0.15 tail_a se vdd
        M28 pfet 0.42 0.15 tail_a pd_buf vdd
        M29 pfet 0.42 0.15 tail_b se vdd
        M30 pfet 0.42 0.15 tail_b pd_buf vdd
        M31 nfet 0.42 0.15 pd_inv pd vss
        M32 pfet 0.84 0.15 pd_inv pd vdd
        M33 nfet 1.26 0.15 pd_buf pd_inv vss
        M34 pfet 1.26 0.15 pd_buf pd_inv vdd
    }
    schmitt_upper {
        M1 pfet_lvt 0.42 1 x mirror vdd
        M2 pfet 0.42 0.15 x en vdd
        M3 nfet 0.42 0.15 x en y
        M4 nfet 0.42 1.5 y ref in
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
        M8 pfet 0.42 0.15 up_en up_enb vdd
        M9 nfet 0.42 0.15 lo_enb se lo_s
        M10 nfet 0.42 0.15 lo_s vhl_selb lo_t
        M17 nfet 0.42 0.15 lo_t pd vss
        M18 pfet 0.42 0.15 lo_enb pd vdd
        M11 pfet 0.42 0.15 lo_enb se vdd
        M12 pfet 0.42 0.15 lo_enb vhl_selb vdd
        M13 nfet 0.42 0.15 lo_en lo_enb vss
        M14 pfet 0.42 0.15 lo_en lo_enb vdd
        M41 nfet 0.42 0.15 arm_b se arm_s
        M42 nfet 0.42 0.15 arm_s pd vss
        M43 pfet 0.42 0.15 arm_b se vdd
        M44 pfet 0.42 0.15 arm_b pd vdd
        M45 nfet 0.42 0.15 arm arm_b vss
        M46 pfet 0.42 0.15 arm arm_b vdd
        M21 pfet 0.42 0.15 fire up_out vdd
        M22 pfet 0.42 0.15 fire up_outb vdd
        M23 pfet 0.42 0.15 fire lo_out vdd
        M24 pfet 0.42 0.15 fire lo_outb vdd
        M25 nfet 0.42 0.15 fire up_out n1
        M26 nfet 0.42 0.15 n1 up_outb n2
        M27 nfet 0.42 0.15 n2 lo_out n3
        M28 nfet 0.42 0.15 n3 lo_outb vss
        M31 pfet 0.42 0.15 pd se vdd
        M32 nfet 1.26 0.15 pd fire eval
        M33 nfet 1.26 0.15 eval se vss
        M34 nfet 0.42 0.15 pd_b pd vss
        M35 pfet 0.42 0.15 pd_b pd vdd
        M36 nfet 0.42 1 pd pd_b eval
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

# tiers from the top, each an upper row drawn upside down over a lower row, the two facing
# one routing channel; a row is its rail net and devices left to right. DEVICE/N is one of N
# fingers, dummy/DEVICE/N a finger-sized dummy with every terminal on the rail, and ~DEVICE
# has its drain on the left
set tiers {
    {{vdd {mux0.Mcsel_invert_p mux0.Mpass_p_bl mux0.Mpass_p_blb
           mux1.Mcsel_invert_p mux1.Mpass_p_bl mux1.Mpass_p_blb}}
     {vss {mux0.Mcsel_invert_n mux0.Mpass_n_bl mux0.Mpass_n_blb
           mux1.Mcsel_invert_n mux1.Mpass_n_bl mux1.Mpass_n_blb}}}
    {{vdd {mux2.Mcsel_invert_p mux2.Mpass_p_bl mux2.Mpass_p_blb
           mux3.Mcsel_invert_p mux3.Mpass_p_bl mux3.Mpass_p_blb}}
     {vss {mux2.Mcsel_invert_n mux2.Mpass_n_bl mux2.Mpass_n_blb
           mux3.Mcsel_invert_n mux3.Mpass_n_bl mux3.Mpass_n_blb}}}
    {{vdd_sense {amp.M25 up.M1 up.M2 up.M5 up.M6 up.M9 up.M11 up.M12}}
     {vss {up.M8 up.M7 up.M3 up.M10 up.M13 up.M14}}}
    {{vdd_sense {lo.M1 lo.M2 lo.M5 lo.M6 lo.M9 lo.M11 lo.M12}}
     {vss {lo.M8 lo.M7 lo.M3 lo.M10 lo.M13 lo.M14 amp.M6}}}
    {{vdd_sense {dummy/amp.M3/2 amp.M3/2 amp.M4/2 ~amp.M4/2 ~amp.M3/2 dummy/amp.M3/2}}
     {vss {dummy/amp.M1/2 ~amp.M1/2 amp.M2/2 ~amp.M2/2 amp.M1/2 dummy/amp.M1/2 ~amp.M5}}}
    {{vdd_sense {amp.M27 amp.M28 amp.M22 amp.M21 amp.M23 amp.M24 amp.M30 amp.M29}}
     {vss {up.M4 lo.M4 ~upb.M4 ~lob.M4}}}
    {{vss {dummy/amp.M11/2 ~amp.M11/2 amp.M12/2 ~amp.M12/2 amp.M11/2 dummy/amp.M11/2 ~amp.M15}}
     {vdd_sense {dummy/amp.M13/2 amp.M13/2 amp.M14/2 ~amp.M14/2 ~amp.M13/2 dummy/amp.M13/2}}}
    {{vdd_sense {upb.M1 upb.M2 upb.M5 upb.M6 upb.M9 upb.M11 upb.M12 amp.M32 amp.M34}}
     {vss {amp.M16 amp.M31 amp.M33 upb.M8 upb.M7 upb.M3 upb.M10 upb.M13 upb.M14}}}
    {{vdd_sense {amp.M26 lob.M1 lob.M2 lob.M5 lob.M6 lob.M9 lob.M11 lob.M12}}
     {vss {lob.M8 lob.M7 lob.M3 lob.M10 lob.M13 lob.M14}}}
    {{vdd_sense {det.M2 det.M16 det.M5 det.M6 det.M8 det.M18 det.M11 det.M12 det.M14}}
     {vss {det.M1 det.M3 det.M4 det.M15 det.M7 det.M9 det.M10 det.M17 det.M13 det.M34}}}
    {{vdd_sense {det.M43 det.M44 det.M46 det.M21 det.M22 det.M23 det.M24 det.M31 det.M35 det.M37}}
     {vss {det.M41 det.M42 det.M45 det.M25 det.M26 det.M27 det.M28 det.M32 det.M33 det.M36}}}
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
set island_space 0.3
set lvt_space 0.8
set track_pitch 0.5
set slot_pitch 0.8

# vertical trunks on the slots of the column grid (x = 0.4 + 0.8 slot): net, layer, slot.
# The amplifier outputs and mirrors run in met4 three slots apart with no met3 trunk under
# them, and the long se, pd and up_out trunks in met4 at the other side
set trunks {
    vss m3 0            vdd m3 19           vdd_sense m3 19
    bl0 m3 1            blb0 m3 3           bl1 m3 6            blb1 m3 8
    bl2 m3 11           blb2 m3 13          bl3 m3 16           blb3 m3 18
    dl m3 12            dlb m3 15
    mirror m4 3         mirrorb m4 3        sa_out m4 6         sa_outb m4 9
    amp.tail_a m3 4     amp.tail_b m3 14    amp.foot_a m3 10    amp.foot_b m3 2
    amp.pd_buf m3 5     pd m4 13            se m4 16
    up.y m3 2           lo.y m3 13          upb.y m3 7          lob.y m3 10
    up_en m3 11         lo_en m3 8          det.pd_b m3 6
    up_out m4 18        up_outb m3 12       lo_out m3 17        lo_outb m3 15
}

# channels in the order of the tiers: how far the upper row is shifted off centre, then the
# tracks from the lower row up; nets in one brace share a track
# a mirror takes the track next to the row that holds most of its stubs
set channels {
    {-0.5 {{csel0 csel1} dl dlb {mux0.csel_b mux1.csel_b} bl0 blb0 bl1 blb1}}
    {-0.5 {{csel2 csel3} dl dlb {mux2.csel_b mux3.csel_b} bl2 blb2 bl3 blb3}}
    {0.0 {{up.y vdd_sense} {up.n_mid up_out} {up.stack amp.pd_buf} up.x_b up_en up.x up.p_mid vss mirror}}
    {0.0 {{lo.n_mid lo_out} amp.pd_buf lo.y lo.x vdd_sense amp.foot_a lo.stack lo.x_b lo_en {mirror lo.p_mid} vss}}
    {0.5 {{vss se} amp.tail_a dl dlb sa_out amp.foot_a vdd_sense mirror}}
    {-0.6 {{up.y upb.y} lo.y sa_out lob.y sa_outb amp.pd_buf {amp.tail_a amp.tail_b} se}}
    {0.8 {mirrorb sa_outb vdd_sense dl amp.tail_b dlb amp.foot_b {vss se}}}
    {0.0 {{amp.foot_b upb.y vdd_sense} amp.pd_buf upb.n_mid {upb.x upb.stack} upb.x_b amp.pd_inv up_en up_outb pd vss {mirrorb upb.p_mid}}}
    {0.0 {{lob.n_mid lo_outb} {lob.y lob.stack} {vdd_sense amp.pd_buf} lob.x_b lo_en lob.x lob.p_mid vss mirrorb}}
    {0.2 {{det.up_s det.lo_s} {vhl_sel det.lo_t} se det.vhl_selb {det.up_t up_en} det.pd_b pd {det.up_enb det.lo_enb} lo_en}}
    {0.2 {{det.arm_s det.n1 det.eval} {arm det.n2} {det.arm_b up_outb} det.n3 lo_out lo_outb pd se det.pd_b det.fire up_out}}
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

# fingers and their x; rows bottom up, each with its tier and side (0 lower, 1 upper)
proc place {rail items offset} {
    global width island_space lvt_space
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
        set total [expr {$total + $space + 2 * [overhang [lindex $f 2]] + [lindex $f 2]}]
        lappend fingers $space $f
        set previous $model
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

# terminals that leave a row for its channel: net and x
proc terminals {rail row} {
    set out {}
    foreach device $row {
        lassign $device x model w l drain gate source
        set x2 [expr {$x + 2 * [overhang $l] + $l}]
        lappend out $gate [expr {$x + [overhang $l] + $l / 2.0}]
        if {$source ne $rail} { lappend out $source [expr {$x + 0.145}] }
        if {$drain ne $rail} { lappend out $drain [expr {$x2 - 0.145}] }
    }
    return $out
}


# rows of each tier and the track of every net in its channel, bottom up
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
    lassign [lindex $channels $t] offset tracks
    lappend rows $lower $upper
    lappend placed [place {*}$lower 0.0] [expr {$upper eq "" ? {} : [place {*}$upper $offset]}]
    set track 0
    foreach nets $tracks {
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
    global width origin direction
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
    foreach device $row {
        lassign $device x model w l drain gate source
        set wmax [expr {max($wmax, $w)}]
        set x2 [expr {$x + 2 * [overhang $l] + $l}]
        set gx [expr {$x + [overhang $l] + $l / 2.0}]
        urect $diffusion $x $ud $x2 [expr {$ud + $w}]
        urect poly [expr {$gx - $l / 2.0}] [expr {$ud - 0.13}] [expr {$gx + $l / 2.0}] [expr {$ud + $w + 0.25}]
        if {$model eq "pfet_lvt"} {
            urect pfetlvt [expr {$gx - $l / 2.0}] $ud [expr {$gx + $l / 2.0}] [expr {$ud + $w}]
        }

        # gate contact beyond the island
        set pu [expr {$ud + $w + 0.25}]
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
set previous_well 0
for {set t 0} {$t < $tier_count} {incr t} {
    set lower [lindex $rows [expr {2 * $t}]]
    set upper [lindex $rows [expr {2 * $t + 1}]]
    set lower_row [lindex $placed [expr {2 * $t}]]
    set upper_row [lindex $placed [expr {2 * $t + 1}]]
    set lower_well [string match vdd* [lindex $lower 0]]
    if {$t > 0} { set y [expr {$y + ($lower_well && $previous_well ? 1.7 : 0.8)}] }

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
        set previous_well [string match vdd* [lindex $upper 0]]
        set y $top
    } else {
        set y [expr {max($last + 0.6, $y + [reach $lower_row] + 0.8)}]
        set previous_well 0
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
