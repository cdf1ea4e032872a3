#!/usr/bin/env tclsh

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools pool.tcl]

# CONDITIONS
# ff_85c_1v62 is ff_cold, with its low resistors, moved to 85 C and 1.62 V.
set conditions {
    tt          {--corner tt}
    ss_hot      {--corner ss_hot}
    ss_cold     {--corner ss_cold}
    ff_cold     {--corner ff_cold}
    ff_85c_1v62 {--corner ff_cold --at temp=85 --at vdd=1.62}
}

# RUNS
# bench, mismatch samples of its rows, conditions, seeds
set runs {
    dac   2 {ss_cold ss_hot ff_85c_1v62}              {3 4 5 6 7}
    opamp 5 {tt ss_hot ss_cold ff_cold ff_85c_1v62}  {3 4}
}

# OPTIONS
set usage "usage: tclsh tools/montecarlo.tcl ?--jobs CORES? ?--only BENCH:CONDITION,...? ?--seeds SEED,...? ?--config FILE?"
set cores 8
set only {}
set seeds {}
set config signoff/dacsteercal.toml
foreach {option value} $argv {
    switch -- $option {
        --jobs {set cores $value}
        --only {set only [split $value ,]}
        --seeds {set seeds [split $value ,]}
        --config {set config $value}
        default {
            puts stderr $usage
            exit 2
        }
    }
}
if {[llength $argv] % 2 || ![string is integer -strict $cores]} {
    puts stderr $usage
    exit 2
}

if {$cores < 2} {
    puts stderr "montecarlo: --jobs must be 2 or more, because signoff sim runs two simulations at once even at -j 1"
    exit 2
}

proc selected {bench condition} {
    global only
    if {![llength $only]} {
        return 1
    }
    foreach choice $only {
        if {$choice in [list $bench $condition $bench:$condition]} {
            return 1
        }
    }
    return 0
}

set outdir [file join $root build montecarlo]
file mkdir $outdir

# JOBS
# One signoff sim for each bench, condition and seed, with its own folder
set queue {}
set sections {}
set used_choices {}
set used_seeds {}
foreach {bench samples bench_conditions bench_seeds} $runs {
    foreach condition $bench_conditions {
        if {![selected $bench $condition]} continue
        lappend used_choices $bench $condition $bench:$condition
        set section_jobs {}
        foreach seed $bench_seeds {
            if {[llength $seeds] && $seed ni $seeds} continue
            lappend used_seeds $seed
            set name ${bench}_${condition}_seed$seed
            set out [file join build montecarlo $name]
            set job_cores [expr {min($samples, $cores)}]
            set command [list signoff sim $config $bench {*}[dict get $conditions $condition] \
                --seed $seed -j $job_cores --out $out]
            set job [dict create key $name cores $job_cores command $command \
                log [file join $outdir $name.log] bench $bench condition $condition \
                seed $seed samples $samples out $out]
            lappend queue $job
            lappend section_jobs $job
        }
        if {[llength $section_jobs]} {
            lappend sections [list $bench $condition $section_jobs]
        }
    }
}
foreach choice $only {
    if {$choice ni $used_choices} {
        puts stderr "montecarlo: --only $choice matches no bench or condition of the runs table"
        exit 2
    }
}
foreach seed $seeds {
    if {$seed ni $used_seeds} {
        puts stderr "montecarlo: seed $seed is not in the runs table for the chosen benches and conditions"
        exit 2
    }
}

foreach job $queue {
    file delete -force [dict get $job out]
}
set results [pool::run $queue $cores montecarlo]

# READING A JOB
# Row figures come from values.csv and verdicts from signoff's row lines. The
# other figures are read from each draw's log, as the bench printed them.
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc draw_of {where} {
    if {[regexp {sample (\d+)$} $where -> draw]} {
        return $draw
    }
    return $where
}

proc read_values {path} {
    set values [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: unparsed line: $line"
        }
        lassign $fields row where value unit
        dict lappend values [draw_of $where] [list $row $value $unit]
    }
    return $values
}

proc printed_figures {out bench draw} {
    set figures [dict create]
    foreach folder [lsort [glob -nocomplain -types d [file join $out spec $bench *_sample_$draw]]] {
        foreach log {command.log run.log post.log} {
            set path [file join $folder $log]
            if {![file exists $path]} continue
            foreach line [split [read_text $path] \n] {
                if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                    dict lappend figures $name $value
                }
            }
        }
    }
    return $figures
}

proc job_report {job status output} {
    global config
    set bench [dict get $job bench]
    set report [dict create state ran reason "" bench_lines {} row_lines {} rows {} \
        values {} draws {} figures {} unmet {}]
    foreach line [split $output \n] {
        if {[string match "row *" $line]} {
            dict lappend report row_lines $line
        } elseif {[string match "$bench *: *" $line]} {
            dict lappend report bench_lines $line
        }
    }

    set values_path [file join [dict get $job out] spec values.csv]
    set error_line [lsearch -inline -glob [split $output \n] "SIGNOFF ERROR*"]
    set run_failure [lsearch -inline -regexp [dict get $report bench_lines] {: \d+ of \d+ runs failed: }]
    if {[regexp "there is no bench $bench\\M" $output]} {
        dict set report state "not run"
        dict set report reason "bench $bench is not in $config ($error_line)"
        return $report
    } elseif {$status ni {0 1}} {
        dict set report state failed
        if {[string is integer -strict $status]} {
            dict set report reason "signoff sim exited with status $status"
        } else {
            dict set report reason "signoff sim $status"
        }
        if {$error_line ne ""} {
            dict append report reason " ($error_line)"
        }
    } elseif {[string match "*Traceback (most recent call last)*" $output]} {
        dict set report state failed
        dict set report reason "signoff sim crashed"
    } elseif {![file exists $values_path]} {
        dict set report state failed
        dict set report reason "signoff sim left no values.csv"
    } elseif {$run_failure ne ""} {
        dict set report state failed
        dict set report reason "signoff reported failed runs: [string range $run_failure [string first ": " $run_failure]+2 end]"
    }

    if {[file exists $values_path] && $status in {0 1}} {
        if {[catch {read_values $values_path} values]} {
            dict set report state failed
            dict set report reason "values.csv could not be read: $values"
            set values {}
        }
        dict set report values $values
    }

    # Rows come in signoff's order, and each unmet row goes to the draws that its line names.
    set draws {}
    for {set sample 1} {$sample <= [dict get $job samples]} {incr sample} {
        lappend draws [expr {[dict get $job seed] * 10000 + $sample}]
    }
    set unmet [dict create]
    foreach line [dict get $report row_lines] {
        if {![regexp {^row ([^,]+), ([^:]+): (.*)$} $line -> row verdict text]} continue
        dict lappend report rows $row
        if {![string match "missed*" $verdict] && ![string match "not measured*" $verdict]} continue
        set named [lmap {- draw} [regexp -all -inline {sample (\d+)\M} $text] {set draw}]
        if {![llength $named]} {
            set named $draws
        }
        foreach draw $named {
            dict lappend unmet $draw $row
            lappend draws $draw
        }
    }
    dict set report unmet $unmet
    dict for {draw -} [dict get $report values] {
        lappend draws $draw
    }
    dict set report draws [lsort -unique -dictionary $draws]
    foreach draw [dict get $report draws] {
        dict set report figures $draw [printed_figures [dict get $job out] $bench $draw]
    }
    return $report
}

# SUMMARY
# Figures are taken out of dictionaries without expr, which would print 1.100 as 1.1.
proc lookup {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return {}
}

proc cell {values} {
    if {![llength $values]} {
        return none
    }
    return [join $values ", "]
}

set summary {}
set commit unknown
if {![catch {exec git rev-parse --short HEAD} hash]} {
    set commit $hash
}
if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
    append commit " (with local changes)"
}
lappend summary "# Mismatch draws" "" \
    "Made by `[string trim "tclsh tools/montecarlo.tcl $argv"]` at commit $commit on $cores cores." \
    "Each job ran `signoff sim $config BENCH ARGUMENTS --seed SEED -j CORES --out build/montecarlo/JOB`, with the condition's arguments given under each heading, and its output is in build/montecarlo/JOB.log." \
    "A draw is the mismatch sample SEED x 10000 + SAMPLE. The row figures come from signoff's values.csv, and the unmet rows of a draw are those whose worst value or failed run signoff placed at that draw. The row lines below each table give the count of values outside a limit." ""

set draw_count 0
set unmet_count 0
set failed_jobs {}
set not_run {}
foreach section $sections {
    lassign $section bench condition jobs
    lappend summary "## $bench at $condition" "" "`[dict get $conditions $condition]`" ""

    set reports {}
    set rows {}
    set units [dict create]
    foreach job $jobs {
        lassign [dict get $results [dict get $job key]] status output
        set report [job_report $job $status $output]
        lappend reports $job $report
        foreach row [dict get $report rows] {
            if {$row ni $rows} {lappend rows $row}
        }
        dict for {draw entries} [dict get $report values] {
            foreach entry $entries {
                lassign $entry row value unit
                if {$row ni $rows} {lappend rows $row}
                dict set units $row $unit
            }
        }
    }

    # One line for each draw
    set header [list Seed Sample Draw]
    foreach row $rows {
        set unit [lookup $units $row]
        lappend header [expr {$unit eq "" ? $row : "$row ($unit)"}]
    }
    lappend header "Unmet rows"
    set table [list "| [join $header " | "] |" "[string repeat "|---" [llength $header]]|"]
    set figure_names {}
    foreach {job report} $reports {
        set seed [dict get $job seed]
        if {[dict get $report state] eq "not run"} {
            lappend not_run "[dict get $job key]: [dict get $report reason]"
            continue
        }
        if {[dict get $report state] eq "failed"} {
            lappend failed_jobs "[dict get $job key]: [dict get $report reason]. signoff's output is in build/montecarlo/[dict get $job key].log."
        }
        foreach draw [dict get $report draws] {
            set line [list $seed]
            if {[string is integer -strict $draw]} {
                lappend line [expr {$draw - $seed * 10000}] $draw
            } else {
                lappend line - $draw
            }
            set entries [lookup $report values $draw]
            if {[llength $entries]} {
                incr draw_count
            }
            foreach row $rows {
                lappend line [cell [lmap entry $entries {
                    if {[lindex $entry 0] ne $row} continue
                    lindex $entry 1
                }]]
            }
            set unmet {}
            foreach row [lookup $report unmet $draw] {
                if {$row ni $unmet} {lappend unmet $row}
            }
            if {[dict get $report state] eq "failed"} {
                set unmet [linsert $unmet 0 "job failed"]
            }
            lappend line [cell $unmet]
            lappend table "| [join $line " | "] |"
            dict for {name -} [dict get $report figures $draw] {
                if {$name ni $figure_names} {lappend figure_names $name}
            }
        }
        foreach row_line [dict get $report row_lines] {
            if {[regexp {^row [^,]+, (missed|not measured)} $row_line]} {
                incr unmet_count
            }
        }
    }
    if {[llength $table] > 2} {
        lappend summary {*}$table ""
    }

    # Every figure that the bench printed, one line for each figure
    if {[llength $figure_names]} {
        set draws {}
        foreach {job report} $reports {
            foreach draw [dict get $report draws] {
                lappend draws $job $report $draw
            }
        }
        lappend summary "Figures as the bench printed them, from each draw's log under build/montecarlo/JOB/spec/$bench:" ""
        set header [list Figure {*}[lmap {job report draw} $draws {set draw}]]
        lappend summary "| [join $header " | "] |" "[string repeat "|---" [llength $header]]|"
        foreach name $figure_names {
            set line [list $name]
            foreach {job report draw} $draws {
                set figures [dict get $report figures $draw]
                lappend line [cell [lookup $figures $name]]
            }
            lappend summary "| [join $line " | "] |"
        }
        lappend summary ""
    }

    # signoff's own lines, and what stopped a job
    foreach {job report} $reports {
        set key [dict get $job key]
        switch -- [dict get $report state] {
            "not run" {lappend summary "Seed [dict get $job seed] was not run: [dict get $report reason]." ""}
            failed {lappend summary "Seed [dict get $job seed] failed: [dict get $report reason]. signoff's output is in build/montecarlo/$key.log." ""}
        }
        set lines [concat [dict get $report bench_lines] [dict get $report row_lines]]
        if {[llength $lines]} {
            lappend summary "Seed [dict get $job seed], as signoff printed it:" ""
            foreach line $lines {
                lappend summary "    $line"
            }
            lappend summary ""
        }
    }
}

# TOTALS
lappend summary "## Totals" "" \
    "| Draws with figures | Unmet rows | Failed jobs | Jobs not run |" "|---|---|---|---|" \
    "| $draw_count | $unmet_count | [llength $failed_jobs] | [llength $not_run] |" ""
foreach line $failed_jobs {
    lappend summary "- failed, $line"
}
foreach line $not_run {
    lappend summary "- not run, $line"
}

set channel [open [file join $outdir summary.md] w]
puts $channel [join $summary \n]
close $channel
puts [join $summary \n]
puts "montecarlo: $draw_count draws, $unmet_count unmet rows, [llength $failed_jobs] failed jobs, [llength $not_run] jobs not run"
exit [expr {[llength $failed_jobs] || [llength $not_run] ? 1 : 0}]
