namespace eval xline {
    # ngspice reads a node token of an X line at this index or later as a
    # local node {NAME} when NAME is a .param. The instance name is index 0,
    # so the 100th node is the first one hit (a toy deck whose 110 nodes were
    # all vdd floated nodes 100 to 110 and no other).
    variable limit 100
    variable parsed [dict create]
}

proc xline::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "xline: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# LOGICAL LINES
# Each line of a file with its + continuations joined, comments and control
# blocks dropped, as {number text} pairs.
proc xline::lines {path} {
    set text [xline::read_text $path]

    set result {}
    set number 0
    set control 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".control"} {
            set control 1
        } elseif {$word eq ".endc"} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        regsub {;.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {[llength $result] > 0} {
                lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            }
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Whitespace-separated words, with blanks around = closed up
proc xline::words {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {\S+} $text]
}

# Parameter names defined on a .param line, without the expressions
proc xline::param_names {text} {
    while {[regsub -all {\{[^{}]*\}} $text "" text]} {}
    regsub -all {'[^']*'} $text "" text
    set names {}
    foreach {-> name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} [string range $text 6 end]] {
        lappend names [string tolower $name]
    }
    return $names
}

# The file an .include or .lib line names, from the including file's folder
# or else from the project (ngspice's sourcepath)
proc xline::include_path {word from root} {
    set word [string trim $word {"'}]
    foreach folder [list [file dirname $from] $root] {
        set path [file normalize [file join $folder $word]]
        if {[file isfile $path]} {
            return $path
        }
    }
    error "xline: $from includes $word, which is not there"
}

# PARSE
# X lines, .param names and included files of one file, cached by path
proc xline::parse {path root} {
    variable parsed
    set path [file normalize $path]
    if {[dict exists $parsed $path]} {
        return [dict get $parsed $path]
    }

    set params {}
    set instances {}
    set includes {}
    foreach entry [lines $path] {
        lassign $entry number text
        set words [words $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".param"} {
            lappend params {*}[param_names $text]
        } elseif {$first in {.include .inc} || ($first eq ".lib" && [llength $words] == 3)} {
            lappend includes [include_path [lindex $words 1] $path $root]
        } elseif {[string index $first 0] eq "x"} {
            lappend instances [list $number $words]
        }
    }
    set result [dict create params $params instances $instances includes $includes]
    dict set parsed $path $result
    return $result
}

# Every file a deck reads, the deck first
proc xline::files {path root} {
    set done {}
    set queue [list [file normalize $path]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue file]
        if {$file in $done} {
            continue
        }
        lappend done $file
        lappend queue {*}[dict get [parse $file $root] includes]
    }
    return $done
}

# CORNER PARAMETERS
# vdd and the keys of params in each [[corner]] of a limits file
proc xline::corner_params {path} {
    set text [xline::read_text $path]

    set names {}
    foreach block [lrange [regsplit {\n\[\[corner\]\]} $text] 1 end] {
        regsub {\n\[.*$} $block "" block
        if {[regexp -line {^\s*params\s*=\s*\{(.*)\}\s*$} $block -> pairs]} {
            foreach {-> name} [regexp -all -inline {([A-Za-z_]\w*)\s*=} $pairs] {
                lappend names [string tolower $name]
            }
        }
    }
    if {[llength $names] == 0} {
        error "xline: no corner params in $path"
    }
    return [lsort -unique [linsert $names 0 vdd]]
}

proc xline::regsplit {pattern text} {
    set pieces {}
    set start 0
    foreach range [regexp -all -indices -inline $pattern $text] {
        lassign $range from to
        lappend pieces [string range $text $start [expr {$from - 1}]]
        set start [expr {$to + 1}]
    }
    lappend pieces [string range $text $start end]
    return $pieces
}

# CHECK
# Every node of an X line, in the deck or in a file it reads, that sits at the
# limit or later and carries a parameter name, as "file:line instance node
# position NAME". The names are the deck's own .params, those of the files it
# reads, and the extra names given.
proc xline::check {path root {extra {}}} {
    variable limit
    set files [files $path $root]
    set names $extra
    foreach file $files {
        lappend names {*}[dict get [parse $file $root] params]
    }
    set names [lsort -unique $names]

    set findings {}
    foreach file $files {
        foreach instance [dict get [parse $file $root] instances] {
            lassign $instance number words
            set end [llength $words]
            for {set index 1} {$index < [llength $words]} {incr index} {
                set word [lindex $words $index]
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    set end $index
                    break
                }
            }
            # the last word before any parameter is the subcircuit's name
            for {set index $limit} {$index < $end - 1} {incr index} {
                set node [string tolower [lindex $words $index]]
                if {[lsearch -exact -sorted $names $node] >= 0} {
                    lappend findings "$file:$number [lindex $words 0] node $index $node"
                }
            }
        }
    }
    return $findings
}
