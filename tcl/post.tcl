# self-test logic in Icarus: the bench around the real-number model, then the reset test
# usage: tclsh tcl/post.tcl [FOLDER], from the project's root; FOLDER defaults to SIGNOFF_DIR

source [file join [file dirname [file normalize [info script]]] icarus.tcl]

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

proc errors {name text} {
    foreach line [split $text \n] {
        if {[string match "error*" $line]} {
            puts "  $name $line"
        }
    }
}

if {$argc > 0} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    fail "no folder given and SIGNOFF_DIR is not set"
}
file mkdir $folder

# bench around the model
if {[catch {icarus::compile $folder post_tb {rtl/post.sv model/rutsa.sv benches/post_tb.sv}} image]} {
    fail $image
}
set failures 0
foreach {name plusargs vhl_sel post_fail} $cases {
    if {[catch {
        set text [icarus::simulate $folder $image $name {*}$plusargs +expect_vhl_sel=$vhl_sel +expect_fail=$post_fail]
        lassign [icarus::result $text {^result checks (\d+) failures (\d+)$}] checks failed
    } message]} {
        fail "case $name: $message"
    }
    errors $name $text
    if {$checks == 0} {
        fail "case $name made no checks"
    }
    puts "case $name: $failed of $checks checks failed"
    incr failures $failed
}

# reset test
if {[catch {
    set image [icarus::compile $folder post_reset_tb {rtl/post.sv benches/post_reset_tb.sv}]
    set text [icarus::simulate $folder $image reset]
    lassign [icarus::result $text {^result samples (\d+) unknown (\d+) done ([01xz])$}] samples unknown done
} message]} {
    fail "reset test: $message"
}
errors reset $text
puts "reset test: $unknown output bits unknown over $samples samples"
if {$samples == 0 || $done ne "1"} {
    fail "the reset test did not reach the hand-over after its second reset"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
