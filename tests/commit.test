# =============================================================================
# commit.test           the commit that a record of a run names
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl commit.tcl]

# A throw-away checkout with one tracked file. The identity is given on the
# command line so that the test passes with an empty HOME.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].commit]
file delete -force $scratch
file mkdir [file join $scratch checkout] [file join $scratch plain]
set checkout [file join $scratch checkout]

proc git {args} {
    exec git -C $::checkout -c user.name=gigota -c user.email=gigota@localhost \
        -c init.defaultBranch=main {*}$args
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

git init -q
spill [file join $checkout bench.sp] "* first\n"
git add bench.sp
git commit -q -m first
set head [git rev-parse --short HEAD]

test commit-1.1 {a clean checkout gives the short hash of HEAD} -body {
    expr {[gigota::commit::stamp $checkout] eq $head}
} -result 1

test commit-1.2 {an untracked record does not mark the commit} -body {
    spill [file join $checkout record.csv] "a,b\n"
    expr {[gigota::commit::stamp $checkout] eq $head}
} -result 1

test commit-1.3 {an edited tracked file marks the commit +changes} -body {
    spill [file join $checkout bench.sp] "* edited\n"
    expr {[gigota::commit::stamp $checkout] eq "$head+changes"}
} -result 1

test commit-1.4 {an edited record or document alone leaves the commit unmarked} -body {
    spill [file join $checkout bench.sp] "* first\n"
    file mkdir [file join $checkout runs] [file join $checkout doc]
    spill [file join $checkout runs sweep.csv] "a\n"
    spill [file join $checkout doc sheet.rst] "a\n"
    git add runs/sweep.csv doc/sheet.rst
    git commit -q -m records
    set head [git rev-parse --short HEAD]
    spill [file join $checkout runs sweep.csv] "b\n"
    spill [file join $checkout doc sheet.rst] "b\n"
    set records [gigota::commit::stamp $checkout]
    spill [file join $checkout bench.sp] "* edited\n"
    list [expr {$records eq $head}] [expr {[gigota::commit::stamp $checkout] eq "$head+changes"}]
} -result {1 1}

test commit-1.5 {a folder that is no checkout stops the record} -body {
    list [catch {gigota::commit::stamp [file join $scratch plain]} message] \
        [string match "git gave no commit: *" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
