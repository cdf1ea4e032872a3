package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools spectrum.tcl]

# HELPERS
# A coherent sine of the given cycles over count samples, with harmonics
# given as {order amplitude} pairs, all in units of the fundamental.
proc tone {count cycles {harmonics {}}} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2.0 * acos(-1) * $cycles * $index / $count}]
        set value [expr {0.6 + sin($phase)}]
        foreach {order amplitude} $harmonics {
            set value [expr {$value + $amplitude * sin($order * $phase + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# KNOWN SPURS
test spectrum-1.1 {a third harmonic at 1e-3 gives 60 dBc at its bin} -body {
    lassign [spectrum::sfdr [tone 1024 21 {3 1e-3}] 21] sfdr bin
    list [near $sfdr 60.0] $bin
} -result {1 63}

test spectrum-1.2 {an amplitude twice as large gives 6.02 dB less} -body {
    lassign [spectrum::sfdr [tone 1024 21 {3 2e-3}] 21] sfdr bin
    list [near $sfdr [expr {60.0 - 20.0 * log10(2.0)}]] $bin
} -result {1 63}

test spectrum-1.3 {the signal's own bin is never taken for the spur} -body {
    lassign [spectrum::sfdr [tone 256 5 {2 1e-2}] 5] sfdr bin
    list [near $sfdr 40.0] $bin
} -result {1 10}

# UNEQUAL SPURS IN BOTH ORDERS
test spectrum-2.1 {small spur low, large spur high} -body {
    lassign [spectrum::sfdr [tone 1024 21 {2 1e-4 5 1e-3}] 21] sfdr bin
    list [near $sfdr 60.0] $bin
} -result {1 105}

test spectrum-2.2 {large spur low, small spur high} -body {
    lassign [spectrum::sfdr [tone 1024 21 {2 1e-3 5 1e-4}] 21] sfdr bin
    list [near $sfdr 60.0] $bin
} -result {1 42}

test spectrum-2.3 {an alias above Nyquist folds back to its bin} -body {
    lassign [spectrum::sfdr [tone 1024 21 {30 1e-3}] 21] sfdr bin
    list [near $sfdr 60.0] $bin
} -result {1 394}

# BAD INPUT
test spectrum-3.1 {a record that is not a power of two is an error} -body {
    spectrum::sfdr [tone 1000 21] 21
} -returnCodes error -match glob -result {*1000 samples*}

test spectrum-3.2 {a garbled sample is an error naming it} -body {
    spectrum::sfdr [lreplace [tone 64 3] 10 10 volts] 3
} -returnCodes error -match glob -result {*'volts' is not a number*}

test spectrum-3.3 {a signal bin outside the record is an error} -body {
    spectrum::sfdr [tone 64 3] 40
} -returnCodes error -match glob -result {*outside*}

test spectrum-3.4 {a record without the signal is an error} -body {
    spectrum::sfdr [lrepeat 64 0.6] 3
} -returnCodes error -match glob -result {*no power*}

cleanupTests
