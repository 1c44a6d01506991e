# waveform reading and crossing measurements on ngspice wrdata files
# (written with wr_singlescale and wr_vecnames, so one time column and one header line)

namespace eval wave {
    variable time {}
    variable data
    array set data {}
}

proc wave::load {path} {
    variable time
    variable data
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set chan [open $path r]
    set header [string trim [gets $chan]]
    set names [lrange $header 1 end]
    if {[llength $names] == 0 || [lindex $header 0] ne "time"} {
        close $chan
        error "waveform file $path has no header of vector names"
    }
    array unset data
    set time {}
    foreach name $names {
        set data($name) {}
    }
    set columns [llength $header]
    set line_number 1
    while {[gets $chan line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $columns} {
            close $chan
            error "waveform file $path, line $line_number: [llength $line] values, expected $columns"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $chan
                error "waveform file $path, line $line_number: '$value' is not a number"
            }
        }
        lappend time [lindex $line 0]
        foreach name $names value [lrange $line 1 end] {
            lappend data($name) $value
        }
    }
    close $chan
    if {[llength $time] < 2} {
        error "waveform file $path holds fewer than two time points"
    }
    return $names
}

# index of the last time point at or before t, by bisection
proc wave::index {t} {
    variable time
    set low 0
    set high [expr {[llength $time] - 1}]
    if {$t <= [lindex $time 0]} {
        return 0
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $time $high] <= $t} {
        return $high
    }
    return $low
}

# a vector by its exact name, as v(NAME), or as the one hierarchical X.NAME or v(X.NAME);
# ngspice writes the current i(SOURCE) as SOURCE#branch
proc wave::signal {name} {
    variable data
    set key [string tolower $name]
    set branch $key
    regexp {^i\((.+)\)$} $key -> branch
    set nested {}
    foreach candidate [array names data] {
        set lower [string tolower $candidate]
        if {$lower eq $key || $lower eq "v($key)" || $lower eq "$branch#branch"} {
            return $data($candidate)
        }
        if {[string match "v(*.$key)" $lower] || [string match "*.$key" $lower]} {
            lappend nested $candidate
        }
    }
    if {[llength $nested] == 1} {
        return $data([lindex $nested 0])
    }
    if {[llength $nested] > 1} {
        error "vector $name is ambiguous: [lsort $nested]"
    }
    error "no vector $name in the waveform file"
}

# first crossing of level in the given direction (rise, fall or either) at or after start
proc wave::cross {name level edge {start 0.0}} {
    variable time
    set values [signal $name]
    if {$edge ni {rise fall either}} {
        error "edge must be rise, fall or either, not $edge"
    }
    set count [llength $time]
    for {set i [expr {max(1, [index $start])}]} {$i < $count} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 < $start} {
            continue
        }
        set t0 [lindex $time [expr {$i - 1}]]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($edge eq "rise" && !$rising) || ($edge eq "fall" && !$falling) || ($edge eq "either" && !$rising && !$falling)} {
            continue
        }
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t >= $start} {
            return $t
        }
    }
    return ""
}

# every crossing of level in the given direction between start and stop
proc wave::crossings {name level edge start stop} {
    set found {}
    set t $start
    while {1} {
        set t [cross $name $level $edge $t]
        if {$t eq "" || $t > $stop} {
            break
        }
        lappend found $t
        set t [expr {$t + 1e-15}]
    }
    return $found
}

proc wave::value {name t} {
    variable time
    set values [signal $name]
    set i [index $t]
    if {$i >= [llength $time] - 1 || $t <= [lindex $time 0]} {
        return [lindex $values $i]
    }
    set t0 [lindex $time $i]
    set t1 [lindex $time [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc wave::extreme {name start stop which} {
    variable time
    set values [signal $name]
    set best [value $name $start]
    set count [llength $time]
    for {set i [index $start]} {$i < $count} {incr i} {
        set t [lindex $time $i]
        if {$t > $stop} {
            break
        }
        if {$t < $start} {
            continue
        }
        set v [lindex $values $i]
        if {($which eq "max" && $v > $best) || ($which eq "min" && $v < $best)} {
            set best $v
        }
    }
    set last [value $name $stop]
    if {($which eq "max" && $last > $best) || ($which eq "min" && $last < $best)} {
        set best $last
    }
    return $best
}

proc wave::max {name start stop} {
    return [extreme $name $start $stop max]
}

proc wave::min {name start stop} {
    return [extreme $name $start $stop min]
}

# time average between start and stop, trapezoidal over the stored points
proc wave::mean {name start stop} {
    variable time
    if {$stop <= $start} {
        error "mean of $name over an empty window"
    }
    set values [signal $name]
    set area 0.0
    set previous_t $start
    set previous_v [value $name $start]
    set count [llength $time]
    for {set i [expr {[index $start] + 1}]} {$i < $count} {incr i} {
        set t [lindex $time $i]
        if {$t >= $stop} {
            break
        }
        set v [lindex $values $i]
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v [value $name $stop]
    set area [expr {$area + 0.5 * ($v + $previous_v) * ($stop - $previous_t)}]
    return [expr {$area / ($stop - $start)}]
}

# delay from a trigger crossing to the first target crossing after it
proc wave::delay {trigger trigger_level trigger_edge target target_level target_edge {start 0.0}} {
    set t0 [cross $trigger $trigger_level $trigger_edge $start]
    if {$t0 eq ""} {
        error "$trigger never crosses [format %.3g $trigger_level] ($trigger_edge) after $start"
    }
    set t1 [cross $target $target_level $target_edge $t0]
    if {$t1 eq ""} {
        error "$target never crosses [format %.3g $target_level] ($target_edge) after $trigger"
    }
    return [expr {$t1 - $t0}]
}

proc wave::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc wave::least {values} {
    if {[llength $values] == 0} {
        error "no value to take the least of"
    }
    set least [lindex $values 0]
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
    }
    return $least
}
