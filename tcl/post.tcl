# self-test logic in Icarus: the bench around the real-number model, then the reset test
# usage: tclsh tcl/post.tcl [FOLDER], from the project's root; FOLDER defaults to SIGNOFF_DIR

# a detector faster than t_out plus t_valid (0.83 ns at the model's tt figures) fails the
# read, so 0.5 ns makes a threshold pair fail
set cases {
    good          {}                                              1 0
    upper         {+t_det_upper_ns=0.5}                           0 0
    upper_bit0    {+t_det_upper_ns_bit0=0.5}                      0 0
    upper_bit1    {+t_det_upper_ns_bit1=0.5}                      0 0
    upper_bit2    {+t_det_upper_ns_bit2=0.5}                      0 0
    upper_bit3    {+t_det_upper_ns_bit3=0.5}                      0 0
    lower         {+t_det_lower_ns=0.5}                           1 0
    both          {+t_det_upper_ns=0.5 +t_det_lower_ns=0.5}       0 1
    both_split    {+t_det_upper_ns_bit1=0.5 +t_det_lower_ns_bit2=0.5} 0 1
}

proc fail {message} {
    puts stderr "post: $message"
    exit 1
}

# Icarus prints "sorry" for a construct that it does not fully support and goes on, so
# that is taken as a failed compile
proc compile {folder name sources} {
    set image [file join $folder $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} output]} {
        puts $output
        fail "$name does not compile"
    }
    if {[regexp -line {sorry|error} $output line]} {
        puts $output
        fail "$name: $line"
    }
    return $image
}

proc simulate {folder image name args} {
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $image {*}$args > $log 2>@1} message]} {
        fail "$name did not run: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "error*" $line]} {
            puts "  $name $line"
        }
    }
    set results [regexp -all -inline -line {^result .*$} $text]
    if {[llength $results] != 1} {
        fail "$name printed [llength $results] result lines, see $log"
    }
    return [lindex $results 0]
}

if {$argc > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no folder given and SIGNOFF_DIR is not set"
}
file mkdir $folder
foreach file {rtl/post.sv model/rutsa.sv benches/post_tb.sv benches/post_reset_tb.sv} {
    if {![file readable $file]} {
        fail "$file is missing"
    }
}

# bench around the model
set image [compile $folder post_tb {rtl/post.sv model/rutsa.sv benches/post_tb.sv}]
set failures 0
foreach {name plusargs vhl_sel post_fail} $cases {
    set result [simulate $folder $image $name {*}$plusargs +expect_vhl_sel=$vhl_sel +expect_fail=$post_fail]
    if {![regexp {^result checks (\d+) failures (\d+)$} $result -> checks failed] || $checks == 0} {
        fail "$name: unreadable result line '$result'"
    }
    puts "case $name: $failed of $checks checks failed"
    incr failures $failed
}

# reset test
set image [compile $folder post_reset_tb {rtl/post.sv benches/post_reset_tb.sv}]
set result [simulate $folder $image reset]
if {![regexp {^result samples (\d+) unknown (\d+) done ([01x])$} $result -> samples unknown done] || $samples == 0} {
    fail "reset: unreadable result line '$result'"
}
puts "reset test: $unknown output bits unknown over $samples samples"
if {$done ne "1"} {
    fail "reset: the test never finished after the second reset"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
