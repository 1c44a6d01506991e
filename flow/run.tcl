# the kit's stock OpenROAD flow on the self-test block, then its violations and slacks
# usage: tclsh flow/run.tcl [FOLDER], from the project's root; FOLDER defaults to SIGNOFF_DIR

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] reports.tcl]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
if {$argc > 0} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "no folder given and SIGNOFF_DIR is not set"
}
set root [pwd]
file mkdir $folder
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$folder]

# the flow's own folders and corners
cd $folder
if {[catch {exec {*}$make -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
                 print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} settings]} {
    fail "the flow's settings cannot be read: $settings"
}
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$name: (\\S+)\$" $settings -> value($name)]} {
        fail "no $name in the flow's settings"
    }
}

# stock flow
if {[catch {exec {*}$make > [file join $folder flow.log] 2>@1} message]} {
    catch {puts [join [lrange [split [flowreport::slurp [file join $folder flow.log]] \n] end-30 end] \n]}
    fail "the flow stopped: $message"
}

# routing and antennas
if {[catch {
    set route_log [flowreport::slurp [file join $value(LOG_DIR) 5_2_route.log]]
    set routing [flowreport::routing $route_log [flowreport::slurp [file join $value(REPORTS_DIR) 5_route_drc.rpt]]]
    lassign [flowreport::antennas $route_log] antenna_nets antenna_pins
} message]} {
    fail $message
}

# timing, one corner at a time with the derate of the constraints
foreach corner {slow fast} {
    set env(RESULTS) $value(RESULTS_DIR)
    set env(LIBERTY) $value([string toupper $corner]_LIB_FILES)
    set env(SDC) [file join $root flow post.sdc]
    set log [file join $folder timing_$corner.log]
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow timing.tcl] > $log 2>@1} message]} {
        fail "timing at $corner did not run: $message"
    }
    if {[catch {flowreport::timing [flowreport::slurp $log]} figures]} {
        fail "timing at $corner: $figures"
    }
    foreach name {setup_slack_ns hold_slack_ns unrouted_nets} {
        set result($corner,$name) [dict get $figures $name]
    }
}

set unrouted $result(slow,unrouted_nets)
puts "routing violations $routing, antenna violations $antenna_nets nets and $antenna_pins pins, unrouted nets $unrouted"
puts "violations = [expr {$routing + $antenna_nets + $antenna_pins + $unrouted}]"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $result($corner,setup_slack_ns)"
    puts "hold_slack_${corner}_ns = $result($corner,hold_slack_ns)"
}
