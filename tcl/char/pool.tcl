# A pool of ngspice workers, one run folder and one thread a job

namespace eval snmdl::char {
    variable pool [dict create]
}

# Run jobs, a list of {name folder deck}, with at most workers at a time.
# Returns a dict of name and what ngspice printed. Every job runs to its
# end; then the first failure, if any, is raised.
proc snmdl::char::pool {jobs workers {progress stdout}} {
    variable pool
    if {![string is integer -strict $workers] || $workers < 1 || $workers > 64} {
        error "workers must be a whole number from 1 to 64, not '$workers'"
    }
    set names {}
    foreach job $jobs {
        if {[llength $job] != 3} {
            error "a job is {name folder deck}, not '$job'"
        }
        if {[lindex $job 0] in $names} {
            error "job [lindex $job 0] is given twice"
        }
        lappend names [lindex $job 0]
    }
    set pool [dict create waiting $jobs running 0 done 0 total [llength $jobs] \
        results {} failures {} progress $progress]
    while {[dict get $pool running] < $workers && [start_next]} {}
    while {[dict get $pool running] > 0} {
        vwait snmdl::char::pool
        while {[dict get $pool running] < $workers && [start_next]} {}
    }
    set failures [dict get $pool failures]
    set results [dict get $pool results]
    set pool [dict create]
    if {[llength $failures]} {
        error "[llength $failures] of [llength $jobs] ngspice jobs failed, first: [lindex $failures 0]"
    }
    return $results
}

proc snmdl::char::start_next {} {
    variable pool
    set waiting [dict get $pool waiting]
    if {![llength $waiting]} {
        return 0
    }
    lassign [lindex $waiting 0] name folder deck
    dict set pool waiting [lrange $waiting 1 end]
    if {[catch {open |[snmdl::spice::prepare $folder $deck] r} fd]} {
        dict lappend pool failures "$name: $fd"
        job_done
        return 1
    }
    fconfigure $fd -blocking 0
    dict incr pool running
    set ::snmdl::char::output($fd) ""
    fileevent $fd readable [list snmdl::char::readable $fd $name $folder]
    return 1
}

proc snmdl::char::readable {fd name folder} {
    variable pool
    variable output
    append output($fd) [read $fd]
    if {![eof $fd]} {
        return
    }
    fconfigure $fd -blocking 1
    set code [catch {close $fd} message]
    set out $output($fd)
    unset output($fd)
    if {$code} {
        # a failed close also carries ngspice's standard error
        append out \n$message
    }
    if {[catch {snmdl::spice::finish $folder $code $out} result]} {
        dict lappend pool failures "$name: $result"
    } else {
        dict set pool results $name $result
    }
    dict incr pool running -1
    job_done
}

proc snmdl::char::job_done {} {
    variable pool
    dict incr pool done
    set channel [dict get $pool progress]
    if {$channel ne ""} {
        puts $channel "char: [dict get $pool done] of [dict get $pool total] jobs done"
        flush $channel
    }
    # wakes the vwait in pool
    set pool $pool
}
