#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools pool.tcl]

# CROSSINGS
# Process, supply and temperature at the ends of the specification's ranges,
# with the resistors and capacitors against the transistors.
set crossings {
    ss_cold_rc_low    {process ss vdd 1.62 temp -40 res low  cap low}
    ff_hot_low_supply {process ff vdd 1.62 temp 85  res high cap high}
    ff_hot_rc_low     {process ff vdd 1.98 temp 85  res low  cap low}
}

# SHORTEST BENCH OF EACH BLOCK
# configuration, bench, blocks that it stands for
set benches {
    dacsteercal bias       {bias}
    dacsteercal loop       {opamp as output amplifier}
    dacsteercal opamp      {opamp in the DAC's feedback, five mismatch samples}
    dacsteercal buffer     {opamp as DUM buffer}
    dacsteercal comparator {sampler preamp latch}
    dacsteercal trimstep   {drivers lsb_legs, preamp settling}
    dacsteercal calnoise   {comparator and output amplifier noise}
    msb_array   msb        {msb_array}
}
set jobs 6
if {[llength $argv]} {
    set jobs [lindex $argv 0]
}

set outdir [file join $root build crossings]
file delete -force $outdir
file mkdir $outdir

# One configuration for each crossing and project configuration, so that
# every run has its own folder under build/signoff.
proc write_config {config crossing settings} {
    global outdir
    set path [file join $outdir $config-$crossing.toml]
    set channel [open $path w]
    puts $channel "include = \"signoff/$config.toml\""
    puts $channel "name = \"crossings-$config-$crossing\""
    puts $channel ""
    puts $channel {[[corner]]}
    puts $channel "name = \"$crossing\""
    dict for {key value} $settings {
        if {$key in {process res cap}} {
            puts $channel "$key = \"$value\""
        } else {
            puts $channel "$key = $value"
        }
    }
    puts $channel {params = {vcm = 0.6, vref = 0.1}}
    close $channel
    return $path
}

set queue {}
foreach {crossing settings} $crossings {
    foreach {config bench blocks} $benches {
        set path [write_config $config $crossing $settings]
        set key $bench/$crossing
        # The op-amp bench's rows hold five mismatch samples, run side by side.
        set cores [expr {$bench eq "opamp" ? 5 : 1}]
        lappend queue [dict create key $key cores $cores \
            command [list signoff sim $path $bench --corner $crossing -j $cores] \
            log [file join $outdir [string map {/ _} $key].log]]
    }
}

set results [pool::run $queue $jobs crossings]
set failed [dict keys [dict filter $results script {key result} {
    expr {[lindex $result 0] ne 0}
}]]
array set output {}
dict for {key result} $results {
    set output($key) [lindex $result 1]
}

# SUMMARY
# The rows as signoff judged them, and every figure line it printed.
set missed 0
set summary {}
foreach {crossing settings} $crossings {
    lappend summary "## $crossing ($settings)" ""
    foreach {config bench blocks} $benches {
        set key $bench/$crossing
        lappend summary "### $bench ($blocks)" "" \
            "signoff sim build/crossings/$config-$crossing.toml $bench --corner $crossing" ""
        foreach line [split $output($key) \n] {
            if {[string match "row *" $line] || [string match "$bench *: *" $line]} {
                lappend summary "    $line"
            }
            if {[regexp {^row [a-z_]+, (missed|failed)} $line]} {
                incr missed
            }
        }
        if {$key in $failed} {
            lappend summary "    the run failed, see build/crossings/[string map {/ _} $key].log"
        }
        lappend summary ""
    }
}
set channel [open [file join $outdir summary.md] w]
puts $channel [join $summary \n]
close $channel
puts [join $summary \n]
puts "crossings: [llength $failed] runs failed, $missed rows missed"
exit [expr {[llength $failed] || $missed ? 1 : 0}]
