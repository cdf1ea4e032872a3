package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -file *.test {*}$argv

# runAllTests clears its totals while it prints them, so they are copied
# from the hook that runs just before.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set file_errors [tcltest::runAllTests]

if {![info exists totals]} {
    puts "tcltest reported no totals"
    puts "0 passed, 1 failed"
    exit 1
}
array set count $totals
set line "$count(Passed) passed, $count(Failed) failed"
if {$count(Skipped) > 0} {
    append line ", $count(Skipped) skipped"
}
puts $line

if {$file_errors || $count(Failed) > 0 || $count(Total) == 0} {
    exit 1
}
exit 0
