package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools linearity.tcl]
source $tool

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    linearity-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
set volt_zero 0.6
set volt_step 0.489e-3

# Ideal ramp plus an error in LSB from the command prefix, called with the code
proc ramp {error_command} {
    global volt_zero volt_step
    set volts {}
    for {set code 0} {$code < 1024} {incr code} {
        set error [{*}$error_command $code]
        lappend volts [expr {$volt_zero + ($code + $error) * $volt_step}]
    }
    return $volts
}

proc write_codes {name volts {order forward}} {
    global scratch
    set path [file join $scratch $name]
    set codes {}
    for {set code 0} {$code < [llength $volts]} {incr code} {
        lappend codes $code
    }
    if {$order eq "reverse"} {
        set codes [lreverse $codes]
    }
    set channel [open $path w]
    puts $channel "# code volts"
    foreach code $codes {
        puts $channel [format "%d %.15e" $code [lindex $volts $code]]
    }
    close $channel
    return $path
}

proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc measure_file {path} {
    return [linearity::measure [linearity::read $path]]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc bow {peak code} {
    return [expr {4.0 * $peak * $code * (1023 - $code) / (1023.0 * 1023.0)}]
}

proc step {size code} {
    return [expr {$code >= 512 ? $size : 0.0}]
}

proc bumps {first_code first_size second_code second_size code} {
    if {$code == $first_code} {
        return $first_size
    }
    if {$code == $second_code} {
        return $second_size
    }
    return 0.0
}

proc zero {code} {
    return 0.0
}

# CLEAN RAMP
test linearity-1.1 {ideal ramp has no error and the true LSB} -body {
    set result [measure_file [write_codes ideal.txt [ramp zero]]]
    list [near [dict get $result lsb] $volt_step 1e-12] \
        [near [dict get $result inl_worst] 0.0] [near [dict get $result dnl_worst] 0.0]
} -result {1 1 1}

# KNOWN BOW
# A parabola through both endpoints leaves the LSB unchanged. Its peak sits
# between codes 511 and 512, so both carry 0.8 * (1 - 1/1023^2) and the first
# one is reported. The DNL is 4 * 0.8 * (1024 - 2k) / 1023^2, equal and opposite
# at codes 1 and 1023, so code 1 is reported with a positive sign.
test linearity-2.1 {positive bow gives its peak as INL} -body {
    set result [measure_file [write_codes bow.txt [ramp {bow 0.8}]]]
    list [near [dict get $result inl_worst] [expr {0.8 * (1.0 - 1.0 / (1023.0 * 1023.0))}]] \
        [dict get $result inl_code] \
        [near [dict get $result dnl_worst] [expr {3.2 * 1022.0 / (1023.0 * 1023.0)}] 1e-9] \
        [dict get $result dnl_code] \
        [near [dict get $result lsb] $volt_step 1e-12]
} -result {1 511 1 1 1}

test linearity-2.2 {negative bow keeps its sign} -body {
    set result [measure_file [write_codes bow_negative.txt [ramp {bow -0.6}]]]
    list [near [dict get $result inl_worst] [expr {-0.6 * (1.0 - 1.0 / (1023.0 * 1023.0))}]] \
        [dict get $result inl_code] \
        [near [dict get $result dnl_worst] [expr {-2.4 * 1022.0 / (1023.0 * 1023.0)}] 1e-9]
} -result {1 511 1}

test linearity-2.3 {bow at code 256 follows the parabola} -body {
    set result [measure_file [write_codes bow_256.txt [ramp {bow 0.8}]]]
    near [lindex [dict get $result inl] 256] [bow 0.8 256]
} -result 1

# STEP OF KNOWN SIGN AT CODE 512
# A step of S LSB raises the endpoint LSB by S/1023, so INL is
# -511 S / (1023 + S) at code 511, +511 S / (1023 + S) at code 512 and the
# DNL at code 512 is 1022 S / (1023 + S).
test linearity-3.1 {positive step gives positive DNL at 512} -body {
    set size 0.5
    set result [measure_file [write_codes step_up.txt [ramp [list step $size]]]]
    set inl [dict get $result inl]
    list [near [dict get $result dnl_worst] [expr {1022.0 * $size / (1023.0 + $size)}]] \
        [dict get $result dnl_code] \
        [near [lindex $inl 511] [expr {-511.0 * $size / (1023.0 + $size)}]] \
        [near [lindex $inl 512] [expr {511.0 * $size / (1023.0 + $size)}]] \
        [near [lindex [dict get $result dnl] 511] [expr {1022.0 * $size / (1023.0 + $size)}]]
} -result {1 512 1 1 1}

test linearity-3.2 {negative step gives negative DNL at 512} -body {
    set size -0.5
    set result [measure_file [write_codes step_down.txt [ramp [list step $size]]]]
    set inl [dict get $result inl]
    list [near [dict get $result dnl_worst] [expr {1022.0 * $size / (1023.0 + $size)}]] \
        [dict get $result dnl_code] \
        [near [lindex $inl 512] [expr {511.0 * $size / (1023.0 + $size)}]]
} -result {1 512 1}

# UNEQUAL ERRORS IN BOTH ORDERS
# Each bump moves one code, so the INL is the bump and the DNL pair around it
# is +size then -size of equal magnitude, and the first code is reported. The larger bump is negative to catch a signed maximum.
test linearity-4.1 {small error first, large error second} -body {
    set result [measure_file [write_codes small_large.txt [ramp {bumps 200 0.3 800 -0.7}]]]
    list [near [dict get $result inl_worst] -0.7] [dict get $result inl_code] \
        [near [dict get $result dnl_worst] -0.7] [dict get $result dnl_code]
} -result {1 800 1 800}

test linearity-4.2 {large error first, small error second} -body {
    set result [measure_file [write_codes large_small.txt [ramp {bumps 200 -0.7 800 0.3}]]]
    list [near [dict get $result inl_worst] -0.7] [dict get $result inl_code] \
        [near [dict get $result dnl_worst] -0.7] [dict get $result dnl_code]
} -result {1 200 1 200}

test linearity-4.3 {line order in the file does not matter} -body {
    set forward [measure_file [write_codes order_forward.txt [ramp {bow 0.8}]]]
    set reverse [measure_file [write_codes order_reverse.txt [ramp {bow 0.8}] reverse]]
    expr {[dict get $forward inl] eq [dict get $reverse inl]}
} -result 1

# BAD INPUT
test linearity-5.1 {missing file is an error naming it} -body {
    linearity::read [file join $scratch absent.txt]
} -returnCodes error -match glob -result "*absent.txt*"

test linearity-5.2 {missing code is an error naming file and code} -body {
    set volts [ramp zero]
    set text ""
    for {set code 0} {$code < 1024} {incr code} {
        if {$code != 700} {
            append text "$code [lindex $volts $code]\n"
        }
    }
    linearity::read [write_text short.txt $text]
} -returnCodes error -match glob -result "*short.txt:1023:*1 codes missing (700)*"

test linearity-5.3 {non-numeric voltage is an error naming the line} -body {
    set path [write_codes garbled_volts.txt [ramp zero]]
    set text [split [string trimright [read [set channel [open $path]]]] \n]
    close $channel
    lset text 11 "10 0.6o5"
    linearity::read [write_text garbled_volts.txt [join $text \n]]
} -returnCodes error -match glob -result "*garbled_volts.txt:12: voltage '0.6o5' is not a number"

test linearity-5.4 {wrong field count is an error naming the line} -body {
    set text "# header\n0 0.6\n1 0.6005 extra\n"
    linearity::read [write_text garbled_fields.txt $text]
} -returnCodes error -match glob -result "*garbled_fields.txt:3: expected 'code volts'*"

test linearity-5.5 {non-integer code is an error} -body {
    linearity::read [write_text garbled_code.txt "0 0.6\n1.5 0.6005\n"]
} -returnCodes error -match glob -result "*garbled_code.txt:2: code '1.5' is not an integer"

test linearity-5.6 {duplicate code is an error naming both lines} -body {
    linearity::read [write_text duplicate.txt "# header\n0 0.6\n1 0.6005\n0 0.6\n"]
} -returnCodes error -match glob -result "*duplicate.txt:4: code 0 repeats line 2"

test linearity-5.7 {code above 1023 is an error} -body {
    linearity::read [write_text high_code.txt "1024 0.6\n"]
} -returnCodes error -match glob -result "*high_code.txt:1: code 1024 is outside 0..1023"

test linearity-5.8 {falling ramp has no positive LSB} -body {
    set volts [lreverse [ramp zero]]
    measure_file [write_codes falling.txt $volts]
} -returnCodes error -match glob -result "*falling.txt:*LSB is -*"

test linearity-5.9 {flat ramp has no positive LSB} -body {
    measure_file [write_codes flat.txt [lrepeat 1024 0.6]]
} -returnCodes error -match glob -result "*flat.txt:*LSB is 0.0 V*"

test linearity-5.10 {leading zeros are read as decimal} -body {
    set volts [ramp zero]
    set text ""
    for {set code 0} {$code < 1024} {incr code} {
        append text [format "%04d %.15e\n" $code [lindex $volts $code]]
    }
    set result [measure_file [write_text leading_zero.txt $text]]
    near [dict get $result lsb] $volt_step 1e-12
} -result 1

# COMMAND LINE
test linearity-6.1 {command line prints the four figures} -body {
    exec [info nameofexecutable] $tool [write_codes cli_bow.txt [ramp {bow 0.8}]]
} -result "inl_lsb = 0.8000\ndnl_lsb = 0.0031\ninl_code = 511\ndnl_code = 1"

test linearity-6.2 {prefix option renames the figures} -body {
    set path [write_codes cli_prefix.txt [ramp {bumps 200 0.3 800 -0.7}]]
    exec [info nameofexecutable] $tool $path --prefix untrimmed
} -result "inl_untrimmed_lsb = 0.7000\ndnl_untrimmed_lsb = 0.7000\ninl_untrimmed_code = 800\ndnl_untrimmed_code = 800"

test linearity-6.3 {command line exits non-zero on a garbled file} -body {
    set path [write_text cli_garbled.txt "0 zero\n"]
    list [catch {exec [info nameofexecutable] $tool $path} message options] \
        [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [string match "*cli_garbled.txt:1:*" $message]
} -result {1 CHILDSTATUS 1 1}

test linearity-6.4 {command line without a file is a usage error} -body {
    list [catch {exec [info nameofexecutable] $tool} message options] \
        [lindex [dict get $options -errorcode] 2]
} -result {1 2}

# CODE-BY-CODE DIFFERENCE
# A bow of 0.3 LSB against the same ramp with a bump of -0.5 LSB at code 700
# differs most at code 700, by 0.3 x 4 x 700 x 323 / 1023^2 + 0.5.
test linearity-7.1 {difference of two INLs is the largest gap, signed, at its code} -body {
    set bowed [measure_file [write_codes difference_bow.txt [ramp {bow 0.3}]]]
    set bumped [measure_file [write_codes difference_bump.txt [ramp {bumps 700 -0.5 900 0.0}]]]
    lassign [linearity::difference [dict get $bowed inl] [dict get $bumped inl]] gap code
    list [near $gap [expr {[bow 0.3 700] + 0.5}]] $code
} -result {1 700}

test linearity-7.2 {difference keeps its sign in the other order} -body {
    set bowed [measure_file [write_codes difference_bow.txt [ramp {bow 0.3}]]]
    set bumped [measure_file [write_codes difference_bump.txt [ramp {bumps 700 -0.5 900 0.0}]]]
    lassign [linearity::difference [dict get $bumped inl] [dict get $bowed inl]] gap code
    list [near $gap [expr {-[bow 0.3 700] - 0.5}]] $code
} -result {1 700}

test linearity-7.3 {unequal gaps in both orders give the larger one} -body {
    set first [measure_file [write_codes gaps_first.txt [ramp {bumps 200 0.2 800 -0.6}]]]
    set second [measure_file [write_codes gaps_second.txt [ramp {bumps 200 -0.6 800 0.2}]]]
    set ideal [measure_file [write_codes gaps_ideal.txt [ramp zero]]]
    lassign [linearity::difference [dict get $first inl] [dict get $ideal inl]] gap_first code_first
    lassign [linearity::difference [dict get $second inl] [dict get $ideal inl]] gap_second code_second
    list [near $gap_first -0.6] $code_first [near $gap_second -0.6] $code_second
} -result {1 800 1 200}

test linearity-7.4 {lists of different length cannot be compared} -body {
    linearity::difference {0.0 0.1 0.2} {0.0 0.1}
} -returnCodes error -match glob -result {*3 and 2 codes*}

file delete -force $scratch
cleanupTests
