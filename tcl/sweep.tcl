# table of the model's access time from the runs of the model bench's block mode
# usage: tclsh tcl/sweep.tcl RUNFOLDER > TABLE

set columns {tacc_model_ns t_dec_ns c_bl_ff i_cell_ua t_resolve_ns t_out_ns}

source [file join [file dirname [file normalize [info script]]] files.tcl]

proc point {folder} {
    global columns
    set header [file_text [file join $folder header.spice]]
    if {![regexp -line {^\.temp\s+(\S+)} $header -> temp] || ![regexp -line {^\.param vdd=(\S+)} $header -> vdd]} {
        error "$folder/header.spice gives no temperature or supply"
    }
    set log [file_text [file join $folder command.log]]
    set row [list $vdd $temp]
    foreach name $columns {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            error "$folder/command.log has no number for $name"
        }
        lappend row $value
    }
    return $row
}

if {$argc != 1} {
    puts stderr "usage: tclsh tcl/sweep.tcl RUNFOLDER"
    exit 2
}
set folders [glob -nocomplain -type d [file join [lindex $argv 0] spec model *]]
if {[llength $folders] == 0} {
    puts stderr "sweep: no run of the model bench under [lindex $argv 0]"
    exit 1
}
if {[catch {
    set rows {}
    foreach folder $folders {
        lappend rows [point $folder]
    }
} message]} {
    puts stderr "sweep: $message"
    exit 1
}
puts "vdd temp [join $columns]"
foreach row [lsort -real -index 0 [lsort -real -index 1 $rows]] {
    puts [join $row]
}
