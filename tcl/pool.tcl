# =============================================================================
# pool.tcl            child processes run a few at a time
# =============================================================================

# One pool runs at a time: make characterise and make trim-samples each
# start their simulations through it.
namespace eval gigota::pool {
    variable queue {}
    variable running 0
    variable limit 1
    variable stopped 0
    variable done 0
    variable fault ""
    variable prepare ""
    variable finish ""
    variable output
}

# Runs the jobs in JOBS, at most LIMIT at once, and returns when none runs.
#
# PREPARE is called with a job and returns the child's command and the file
# that takes its standard error. FINISH is called with the job, the child's
# standard output, whether it failed (exit status not 0, or PREPARE or the
# start failed) and its last line of standard error, or the reason it could
# not start. FINISH returns 1 to start no further job; those running are let
# finish. An error in FINISH stops the pool the same way, and run raises it
# once the children have ended.
proc gigota::pool::run {jobs count prepareCommand finishCommand} {
    variable queue $jobs
    variable running 0
    variable limit $count
    variable stopped 0
    variable done 0
    variable fault ""
    variable prepare $prepareCommand
    variable finish $finishCommand

    Next
    if {!$done} {
        vwait [namespace current]::done
    }
    if {$fault ne ""} {
        error $fault
    }
}

proc gigota::pool::Next {} {
    variable queue
    variable running
    variable limit
    variable stopped
    variable done
    while {!$stopped && $running < $limit && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        Start $job
    }
    if {!$running && ($stopped || ![llength $queue])} {
        set done 1
    }
}

proc gigota::pool::Start {job} {
    variable prepare
    variable running
    variable output
    if {[catch {{*}$prepare $job} prepared]} {
        Report $job "" 1 $prepared
        return
    }
    lassign $prepared command errors
    if {[catch {open |[list {*}$command 2> $errors] r} channel]} {
        Report $job "" 1 "cannot start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list [namespace current]::Collect $job $channel $errors]
    incr running
}

proc gigota::pool::Collect {job channel errors} {
    variable output
    variable running
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    incr running -1
    set text $output($channel)
    unset output($channel)

    set last ""
    if {$failed} {
        set last [LastLine $errors]
    }
    Report $job $text $failed $last
    Next
}

proc gigota::pool::Report {job text failed last} {
    variable finish
    variable stopped
    variable fault
    if {[catch {{*}$finish $job $text $failed $last} stop]} {
        if {$fault eq ""} {
            set fault $stop
        }
        set stopped 1
    } elseif {$stop} {
        set stopped 1
    }
}

# the last line of a child's standard error, empty when it wrote none
proc gigota::pool::LastLine {path} {
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return [lindex $lines end]
}
