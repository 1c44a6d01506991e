package require tcltest
namespace import ::tcltest::*
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rutsa-tests-[pid]]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 {*}$argv

# runAllTests alone does not fail the run on a failed test; the counts are cumulative
set failed_total 0
set passed_total 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_total $numTests(Failed)
    set ::passed_total $numTests(Passed)
}
runAllTests
file delete -force $scratch
puts "tcltest: $passed_total passed, $failed_total failed"
if {$failed_total > 0} {
    exit 1
}
