#!/usr/bin/env tclsh

namespace eval spectrum {}

# POWER SPECTRUM
# Samples of one coherent record, a power of two in length, with no window.
# Returns the power of bins 0 to N/2 by a radix-2 FFT.
proc spectrum::power {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "spectrum: $count samples, expected a power of two of at least 8"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: sample '$value' is not a number"
        }
    }

    # bit-reversed order
    set bits [expr {int(round(log($count) / log(2)))}]
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset real $reversed [expr {double([lindex $samples $index])}]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $real $other]
                set ai [lindex $imaginary $other]
                set tr [expr {$wr * $ar - $wi * $ai}]
                set ti [expr {$wr * $ai + $wi * $ar}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real $other [expr {$ur - $tr}]
                lset imaginary $other [expr {$ui - $ti}]
            }
        }
    }

    set power {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend power [expr {[lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2}]
    }
    return $power
}

# SFDR
# The signal is the bin given, every other bin up to N/2 but DC is a spur.
# Returns the SFDR in dBc and the bin of the largest spur.
proc spectrum::sfdr {samples signal_bin} {
    set power [power $samples]
    if {$signal_bin < 1 || $signal_bin >= [llength $power] - 1} {
        error "spectrum: signal bin $signal_bin is outside 1 to [expr {[llength $power] - 2}]"
    }
    set signal [lindex $power $signal_bin]
    if {$signal <= 0.0} {
        error "spectrum: no power in the signal bin $signal_bin"
    }
    set spur 0.0
    set spur_bin 0
    for {set bin 1} {$bin < [llength $power]} {incr bin} {
        if {$bin == $signal_bin} continue
        if {[lindex $power $bin] > $spur} {
            set spur [lindex $power $bin]
            set spur_bin $bin
        }
    }
    if {$spur <= 0.0} {
        return [list Inf 0]
    }
    return [list [expr {10.0 * log10($signal / $spur)}] $spur_bin]
}
