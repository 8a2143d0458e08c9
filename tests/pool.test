# =============================================================================
# pool.test             child processes run a few at a time
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl pool.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].pool]
file delete -force $scratch
file mkdir $scratch

# A child that prints its name, or fails with two lines or none on
# standard error, as its job asks.
set child [file join $root tests cases pool_child.tcl]

# Jobs are {name mode}. Each start and end is logged, so the test can count
# how many ran at once. A job in mode stop leaves a go file that a job in
# mode wait looks for, so the waiting job ends after the stop.
proc prepare {job} {
    lassign $job name mode
    if {$mode eq "unprepared"} {
        error "no folder for $name"
    }
    lappend ::events start
    return [list [list [info nameofexecutable] $::child $name $mode $::scratch] \
        [file join $::scratch $name.err]]
}

proc finish {job text failed last} {
    lassign $job name mode
    if {$mode ne "unprepared"} {
        lappend ::events end
    }
    lappend ::finished [list $name [string trim $text] $failed $last]
    if {$mode eq "stop"} {
        close [open [file join $::scratch go] w]
        return 1
    }
    if {$mode eq "broken"} {
        error "finish of $name broke"
    }
    return 0
}

proc most {events} {
    set now 0
    set most 0
    foreach event $events {
        incr now [expr {$event eq "start" ? 1 : -1}]
        set most [expr {max($most, $now)}]
    }
    return $most
}

proc run {jobs limit} {
    file delete [file join $::scratch go]
    set ::events {}
    set ::finished {}
    gigota::pool::run $jobs $limit prepare finish
    return [lsort -index 0 $::finished]
}

test pool-1.1 {every job runs once and hands back its output} -body {
    run {{a ok} {b ok} {c ok} {d ok} {e ok}} 2
} -result {{a {out a} 0 {}} {b {out b} 0 {}} {c {out c} 0 {}} {d {out d} 0 {}} {e {out e} 0 {}}}

test pool-1.2 {no more than the limit run at once} -body {
    run {{a slow} {b slow} {c slow} {d slow} {e slow}} 2
    list [expr {[most $::events] <= 2}] [llength $::events]
} -result {1 10}

test pool-1.3 {no jobs: returns at once} -body {
    run {} 3
} -result {}

test pool-2.1 {a failed child hands back its last line of standard error} -body {
    run {{a fail}} 1
} -result {{a {} 1 {last words of a}}}

test pool-2.2 {a child that fails silently hands back an empty last line} -body {
    run {{a silent}} 1
} -result {{a {} 1 {}}}

test pool-2.3 {a job that cannot be prepared fails with the reason, and the others run} -body {
    run {{a unprepared} {b ok}} 1
} -result {{a {} 1 {no folder for a}} {b {out b} 0 {}}}

test pool-3.1 {finish returning 1 starts no further job} -body {
    run {{a stop} {b ok} {c ok}} 1
} -result {{a {out a} 0 {}}}

test pool-3.2 {jobs running when the pool stops are let finish} -body {
    run {{a stop} {b wait} {c ok} {d ok}} 2
} -result {{a {out a} 0 {}} {b {out b} 0 {}}}

test pool-3.3 {an error in finish stops the pool and is raised at the end} -body {
    list [catch {run {{a broken} {b ok}} 1} message] $message $::finished
} -result {1 {finish of a broke} {{a {out a} 0 {}}}}

file delete -force $scratch
cleanupTests
