namespace eval pool {
    variable waiting {}
    variable busy 0
    variable limit 1
    variable running 0
    variable results {}
    variable label pool
}

# RUN POOL
# Each job is a dict of key, command (a list), cores and log. Jobs start in
# order while their cores fit under the limit. The result is a dict from key
# to {status output}, where status is the exit code, or a sentence when the
# command could not start or was killed.
proc pool::run {jobs cores name} {
    variable waiting $jobs
    variable busy 0
    variable limit $cores
    variable running 0
    variable results [dict create]
    variable label $name
    fill
    if {$running} {
        vwait ::pool::running_done
    }
    return $results
}

proc pool::fill {} {
    variable waiting
    variable busy
    variable limit
    variable running
    while {[llength $waiting]} {
        set job [lindex $waiting 0]
        set cores [expr {min([dict get $job cores], $limit)}]
        if {$running && $busy + $cores > $limit} break
        set waiting [lrange $waiting 1 end]
        start $job $cores
    }
}

proc pool::start {job cores} {
    variable busy
    variable running
    variable output
    set key [dict get $job key]
    set output($key) ""
    if {[catch {open |[concat [dict get $job command] {2>@1}] r} channel]} {
        finish $job "could not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pool::collect $channel $job $cores]
    incr busy $cores
    incr running
}

proc pool::collect {channel job cores} {
    variable busy
    variable running
    variable output
    variable running_done
    set key [dict get $job key]
    append output($key) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status "ended with: $message"}
        }
    }
    incr busy -$cores
    incr running -1
    finish $job $status
    fill
    if {$running == 0} {
        set running_done 1
    }
}

proc pool::finish {job status} {
    variable output
    variable results
    variable label
    set key [dict get $job key]
    set channel [open [dict get $job log] w]
    puts -nonewline $channel $output($key)
    close $channel
    dict set results $key [list $status $output($key)]
    if {$status eq 0} {
        puts "$label: $key finished"
    } elseif {[string is integer -strict $status]} {
        puts "$label: $key finished with exit status $status"
    } else {
        puts "$label: $key $status"
    }
}
