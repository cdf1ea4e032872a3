#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
set cells {bias opamp msb_array lsb_legs drivers sampler preamp latch}
if {[llength $argv]} {set cells $argv}

set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {![file exists $rcfile]} {
    puts stderr "netlist: no xschemrc at $rcfile"
    exit 1
}

# xschem exits 1 with no netlist on some runs where HOME has no .xschem folder
file mkdir [file join $::env(HOME) .xschem]

set outdir [file join $root build xschem]
file mkdir $outdir
cd [file join $root xschem]

set failed 0
foreach cell $cells {
    set out [file join $outdir $cell.spice]
    file delete $out
    set status [catch {
        exec xschem --rcfile $rcfile -n -s -q -x \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $outdir -N $cell.spice $cell.sch 2>@1
    } log]
    if {![file exists $out]} {
        puts stderr "netlist: $cell: no netlist written\n$log"
        incr failed
        continue
    }
    set handle [open $out]
    set text [read $handle]
    close $handle

    # an unlabelled pin comes out as a net named net<N>
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $cell: no .subckt $cell in $out"
        incr failed
    } elseif {[regexp {\mnet[0-9]+\M} $text unnamed]} {
        puts stderr "netlist: $cell: unnamed net $unnamed, a pin is not labelled"
        incr failed
    } else {
        puts "netlist: $cell -> [file tail $out]"
    }
}
exit [expr {$failed ? 1 : 0}]
