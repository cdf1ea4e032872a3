#!/usr/bin/env tclsh
# Core-seconds of every bench run that signoff left under build/signoff.

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build signoff]

proc fail {message} {
    puts stderr "ledger: $message"
    exit 1
}

# RUN FOLDERS
# Each run is one ngspice, Icarus or flow process on one thread, so the time
# from its first file to its last is its core time on an unloaded machine.
proc run_seconds {folder} {
    set times {}
    foreach path [glob -nocomplain -type f -directory $folder *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] < 2} {
        fail "$folder holds fewer than two files"
    }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

# Runs of one configuration's spec folder, as bench -> {runs seconds}
proc spec_ledger {spec prefix} {
    set rows {}
    foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec *]] {
        set runs 0
        set seconds 0
        foreach run_folder [glob -nocomplain -type d -directory $bench_folder *] {
            incr runs
            incr seconds [run_seconds $run_folder]
        }
        if {$runs} {
            dict set rows "$prefix[file tail $bench_folder]" [list $runs $seconds]
        }
    }
    return $rows
}

set configurations [lsort [glob -nocomplain -type d -directory $build *]]
set rows {}
foreach configuration $configurations {
    set name [file tail $configuration]
    if {![file exists [file join $configuration report.json]]} continue
    set rows [dict merge $rows [spec_ledger [file join $configuration spec] "$name "]]
    foreach fault [lsort [glob -nocomplain -type d -directory [file join $configuration faults] *]] {
        set rows [dict merge $rows [spec_ledger [file join $fault run spec] "$name fault [file tail $fault] "]]
    }
}
if {![dict size $rows]} {
    fail "no signoff run with a report.json under $build"
}

# TABLE
puts "| Configuration and bench | Runs | Core-seconds | Core-minutes |"
puts "|---|---|---|---|"
set total 0
dict for {name row} $rows {
    lassign $row runs seconds
    puts [format "| %s | %d | %d | %.1f |" $name $runs $seconds [expr {$seconds / 60.0}]]
    incr total $seconds
}
puts [format "| total | | %d | %.1f |" $total [expr {$total / 60.0}]]
