# =============================================================================
# bench.test          ngspice batch runs of the bench scripts
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl header.tcl]
source [file join $root tcl bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].bench]
file delete -force $scratch
file mkdir $scratch
file copy [file join $cases batch_notes.sp] [file join $scratch batch_notes.sp]
gigota::bench::spiceinit $scratch
lassign [gigota::bench::batch $scratch batch_notes] status log

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

test bench-1.1 {every figure line comes back whole, with stderr's lines between them} -body {
    regexp -all -line {^(first = 1|second = 2|third = 3)$} $log
} -result 3

test bench-1.2 {ngspice's complaints come after the figures, not inside them} -body {
    set figures [string first "third = 3" $log]
    set complaint [string first "nosuch" $log]
    expr {$figures >= 0 && $complaint > $figures}
} -result 1

test bench-1.3 {the log file holds what the call returned} -body {
    set channel [open [file join $scratch batch_notes.log]]
    set text [read $channel]
    close $channel
    expr {$text eq $log}
} -result 1

test bench-1.4 {the run's exit status is returned} -body {
    set status
} -result 0

file delete -force $scratch
cleanupTests
