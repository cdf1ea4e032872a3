#!/usr/bin/env tclsh

namespace eval linearity {
    variable codes 1024
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# READ CODE FILE
# Returns a dict with the file name, the volts of every code in code order
# and the line each code came from.
proc linearity::read {path} {
    variable codes
    variable number

    if {[catch {open $path r} channel]} {
        error "linearity: cannot read $path: $channel"
    }
    set text [::read $channel]
    close $channel
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }

    set volts [lrepeat $codes {}]
    set lines [lrepeat $codes 0]
    set number_line 0
    foreach line [split $text \n] {
        incr number_line
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 [expr {$hash - 1}]]
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "linearity: $path:$number_line: expected 'code volts', got '[string trim $line]'"
        }
        lassign $fields code_text volt_text

        # Both fields are parsed with scan because expr reads a leading zero
        # as octal.
        if {![regexp {^[0-9]+$} $code_text] || [scan $code_text %d code] != 1} {
            error "linearity: $path:$number_line: code '$code_text' is not an integer"
        }
        if {$code >= $codes} {
            error "linearity: $path:$number_line: code $code is outside 0..[expr {$codes - 1}]"
        }
        if {![regexp $number $volt_text]} {
            error "linearity: $path:$number_line: voltage '$volt_text' is not a number"
        }
        set first [lindex $lines $code]
        if {$first != 0} {
            error "linearity: $path:$number_line: code $code repeats line $first"
        }
        scan $volt_text %g volt
        lset volts $code $volt
        lset lines $code $number_line
    }

    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {[lindex $lines $code] == 0} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        set shown [lrange $missing 0 7]
        if {[llength $missing] > 8} {
            lappend shown ...
        }
        error "linearity: $path:$number_line: file ends with [llength $missing] codes missing ([join $shown { }])"
    }

    return [dict create path $path volts $volts lines $lines]
}

# ENDPOINT INL AND DNL
# Returns the LSB in volts, the INL and DNL lists in LSB (the DNL list starts
# at code 1) and the signed worst value of each with its code.
proc linearity::measure {data} {
    set volts [dict get $data volts]
    set lines [dict get $data lines]
    set path [dict get $data path]
    set last [expr {[llength $volts] - 1}]

    set low [lindex $volts 0]
    set lsb [expr {([lindex $volts end] - $low) / $last}]
    if {$lsb <= 0.0} {
        error "linearity: $path:[lindex $lines end]: LSB is $lsb V, code $last is not above code 0 (line [lindex $lines 0])"
    }

    set inl {}
    set code 0
    foreach volt $volts {
        lappend inl [expr {($volt - $low) / $lsb - $code}]
        incr code
    }
    set dnl {}
    for {set code 1} {$code <= $last} {incr code} {
        lappend dnl [expr {([lindex $volts $code] - [lindex $volts $code-1]) / $lsb - 1.0}]
    }

    lassign [worst $inl 0] inl_worst inl_code
    lassign [worst $dnl 1] dnl_worst dnl_code
    return [dict create lsb $lsb inl $inl dnl $dnl \
        inl_worst $inl_worst inl_code $inl_code \
        dnl_worst $dnl_worst dnl_code $dnl_code]
}

# Largest magnitude. Values within 1e-9 LSB count as a tie and keep the
# first code, so rounding does not pick between symmetric errors.
proc linearity::worst {values first_code} {
    set worst 0.0
    set worst_code $first_code
    set code $first_code
    foreach value $values {
        if {abs($value) > abs($worst) + 1e-9} {
            set worst $value
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

# CODE-BY-CODE DIFFERENCE
# Largest difference of two INL lists of the same length, signed, with its code.
proc linearity::difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "linearity: INL lists of [llength $first] and [llength $second] codes cannot be compared"
    }
    set differences {}
    foreach a $first b $second {
        lappend differences [expr {$a - $b}]
    }
    return [worst $differences 0]
}

# FIGURE LINES
proc linearity::report {result {name {}}} {
    set tag [expr {$name eq "" ? "" : "_$name"}]
    set lines {}
    lappend lines [format "inl%s_lsb = %.4f" $tag [expr {abs([dict get $result inl_worst])}]]
    lappend lines [format "dnl%s_lsb = %.4f" $tag [expr {abs([dict get $result dnl_worst])}]]
    lappend lines [format "inl%s_code = %d" $tag [dict get $result inl_code]]
    lappend lines [format "dnl%s_code = %d" $tag [dict get $result dnl_code]]
    return [join $lines \n]
}

proc linearity::main {arguments} {
    set usage "usage: tclsh linearity.tcl FILE \[--prefix NAME\]"
    set name {}
    set path {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -glob -- $argument {
            --prefix {
                if {[llength $arguments] == 0} {
                    puts stderr $usage
                    return 2
                }
                set arguments [lassign $arguments name]
                if {![regexp {^[A-Za-z0-9_]+$} $name]} {
                    puts stderr "linearity: figure name '$name' must be letters, digits or '_'"
                    return 2
                }
            }
            -* {
                puts stderr $usage
                return 2
            }
            default {
                if {$path ne ""} {
                    puts stderr $usage
                    return 2
                }
                set path $argument
            }
        }
    }
    if {$path eq ""} {
        puts stderr $usage
        return 2
    }

    if {[catch {report [measure [read $path]] $name} text]} {
        puts stderr $text
        return 1
    }
    puts $text
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [linearity::main $::argv]
}
