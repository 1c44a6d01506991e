# types out a leaf xschem schematic from its device table
# usage: tclsh tcl/schematic.tcl xschem/devices/NAME.txt > xschem/NAME.sch
#
# table lines:
#   pin NAME in|out|inout
#   nfet_01v8|pfet_01v8|nfet_01v8_lvt|pfet_01v8_lvt NAME DRAIN GATE SOURCE BODY W L ?REASON?
#   cap NAME PLUS MINUS VALUE ?REASON?
#   note TEXT

proc junction {width} {
    # one diffusion end of 0.29 um
    set area [expr {$width * 0.29}]
    set perimeter [expr {2.0 * ($width + 0.29)}]
    return [format "ad=%s as=%s pd=%s ps=%s" [trim $area] [trim $area] [trim $perimeter] [trim $perimeter]]
}

proc trim {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc label {x y side net} {
    global label_count
    incr label_count
    return "C {lab_pin.sym} $x $y 0 $side {name=l$label_count lab=$net}"
}

proc text_at {x y text} {
    return "T {$text} $x $y 0 0 0.2 0.2 {}"
}

proc type_out {path} {
    global label_count
    set label_count 0
    set chan [open $path r]
    set rows [split [string trimright [read $chan] \n] \n]
    close $chan

    set out {}
    lappend out "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend out [text_at -400 -480 "typed out by tcl/schematic.tcl from $path, edit the table"]
    set pin_count 0
    set slot 0
    set notes {}
    set line_number 0
    foreach row $rows {
        incr line_number
        if {[string trim $row] eq ""} {
            continue
        }
        if {[catch {llength $row}]} {
            error "$path, line $line_number: not a list"
        }
        set kind [lindex $row 0]
        switch -glob -- $kind {
            pin {
                lassign $row - net direction
                set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
                incr pin_count
                lappend out "C {$symbol} -400 [expr {-420 + 20 * $pin_count}] 0 0 {name=p$pin_count lab=$net}"
            }
            [np]fet_01v8* {
                if {[llength $row] < 8 || [llength $row] > 9} {
                    error "$path, line $line_number: a device needs name, four nets, W and L"
                }
                lassign $row model name drain gate source body width length reason
                set x [expr {300 * ($slot % 6)}]
                set y [expr {200 * ($slot / 6)}]
                incr slot
                lappend out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$length W=$width nf=1 mult=1 [junction $width] nrd=0 nrs=0 sa=0 sb=0 sd=0 model=$model spiceprefix=X}"
                # the symbol's upper pin is the drain of an nfet and the source of a pfet
                if {[string index $model 0] eq "p"} {
                    set upper $source
                    set lower $drain
                } else {
                    set upper $drain
                    set lower $source
                }
                lappend out [label [expr {$x + 20}] [expr {$y - 30}] 1 $upper]
                lappend out [label [expr {$x + 20}] [expr {$y + 30}] 1 $lower]
                lappend out [label [expr {$x + 20}] $y 1 $body]
                lappend out [label [expr {$x - 20}] $y 0 $gate]
                if {$reason ne ""} {
                    lappend out [text_at [expr {$x + 40}] [expr {$y - 50}] $reason]
                }
            }
            cap {
                lassign $row - name plus minus value reason
                set x [expr {300 * ($slot % 6)}]
                set y [expr {200 * ($slot / 6)}]
                incr slot
                lappend out "C {capa.sym} $x $y 0 0 {name=$name m=1 value=$value}"
                lappend out [label $x [expr {$y - 30}] 0 $plus]
                lappend out [label $x [expr {$y + 30}] 0 $minus]
                if {$reason ne ""} {
                    lappend out [text_at [expr {$x + 30}] [expr {$y - 10}] $reason]
                }
            }
            note {
                lappend notes [lindex $row 1]
            }
            default {
                error "$path, line $line_number: unknown kind $kind"
            }
        }
    }
    set y [expr {200 * (($slot + 5) / 6) + 50}]
    foreach note $notes {
        lappend out [text_at 0 $y $note]
        incr y 40
    }
    return [join $out \n]
}

if {$argc != 1} {
    puts stderr "usage: tclsh tcl/schematic.tcl xschem/devices/NAME.txt"
    exit 2
}
if {[catch {type_out [lindex $argv 0]} schematic]} {
    puts stderr "schematic: $schematic"
    exit 1
}
puts $schematic
