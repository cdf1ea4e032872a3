package require tcltest 2.5
namespace import tcltest::test tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools xline.tcl]

# The decks that signoff and the command benches wrote. SIGNOFF_OUT points
# at the folder of another run (signoff sim ... --out FOLDER).
if {[info exists env(SIGNOFF_OUT)]} {
    set run [file normalize $env(SIGNOFF_OUT)]
} else {
    set run [file join $root build signoff dacsteercal]
}

# HELPERS
proc corner_names {} {
    global root
    return [xline::corner_params [file join $root signoff dacsteercal.limits.toml]]
}

proc case {name} {
    global here
    return [file join $here cases $name]
}

# Findings over every file matching the patterns, failing on a pattern that
# matches nothing
proc check_all {patterns} {
    global root
    set names [corner_names]
    set findings {}
    foreach pattern $patterns {
        set decks [glob -nocomplain -types f -directory $root [file join {*}$pattern]]
        if {[llength $decks] == 0} {
            error "no deck matches [file join {*}$pattern]"
        }
        foreach deck [lsort $decks] {
            lappend findings {*}[xline::check $deck $root $names]
        }
    }
    return $findings
}

# Names of the benches that signoff runs as commands
proc command_benches {} {
    global root
    set channel [open [file join $root signoff dacsteercal.toml] r]
    set text [read $channel]
    close $channel
    set names {}
    foreach block [lrange [xline::regsplit {\n\[\[bench\]\]} $text] 1 end] {
        regsub {\n\[.*$} $block "" block
        if {[regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> name]
                && [regexp -line {^\s*command\s*=} $block]} {
            lappend names $name
        }
    }
    return $names
}

proc ngspice_currents {deck} {
    set log [exec ngspice -b $deck 2>@1]
    set currents {}
    foreach name {current_99 current_100} {
        if {![regexp -line "^$name = (\\S+)" $log -> value]} {
            error "ngspice printed no $name for [file tail $deck]"
        }
        lappend currents $value
    }
    return $currents
}

# CASES
test xline-1.1 {the trap case is found at node 100} -body {
    set findings [xline::check [case xline_trap.sp] $root [corner_names]]
    lmap finding $findings {lrange $finding 1 end}
} -result {{xtrap node 100 vdd}}

test xline-1.2 {the same deck with vdd moved to node 99 passes} -body {
    xline::check [case xline_clear.sp] $root [corner_names]
} -result {}

test xline-1.3 {ngspice floats node 100 of the trap case and not node 99} -body {
    lassign [ngspice_currents [case xline_trap.sp]] before at
    list [expr {$before > 1e-3}] [expr {abs($at) < 1e-12}]
} -result {1 1}

test xline-1.4 {ngspice drives node 100 of the case with vdd moved} -body {
    lassign [ngspice_currents [case xline_clear.sp]] before at
    list [expr {$before > 1e-3}] [expr {$at > 1e-3}]
} -result {1 1}

test xline-1.5 {corner parameters come from the limits file, vdd among them} -body {
    set names [corner_names]
    list [expr {"vdd" in $names}] [expr {[llength $names] > 1}]
} -result {1 1}

test xline-1.6 {a missing include is an error} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
        xline-test-[pid]]
    file mkdir $scratch
    set deck [file join $scratch missing.sp]
    set channel [open $deck w]
    puts $channel "missing include\n.include nowhere.spice\n.end"
    close $channel
} -body {
    xline::check $deck $root
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*nowhere.spice, which is not there}

# PROJECT DECKS
test xline-2.1 {no bench deck carries a parameter name at node 100 or later} -body {
    check_all {{benches *.sp}}
} -result {}

test xline-2.2 {no hand-written level, model deck or netlisted leaf does} -body {
    check_all {{spice *.spice} {model *.spice} {build xschem *.spice}}
} -result {}

test xline-2.3 {no deck written in the last sign-off run does} -body {
    set decks [glob -nocomplain -directory $run -types f spec/*/*/*.sp]
    set written 0
    foreach deck $decks {
        if {[lindex [file split $deck] end-2] in [command_benches]} {
            incr written
        }
    }
    if {$written == 0} {
        error "no deck of a command bench ([join [command_benches] {, }]) under $run/spec:\
            run signoff first, or set SIGNOFF_OUT to a run folder"
    }
    set findings {}
    foreach deck [lsort $decks] {
        lappend findings {*}[xline::check $deck $root [corner_names]]
    }
    set findings
} -result {}

cleanupTests
