# =============================================================================
# sim.test          make sim arguments and failures
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench.tcl]

proc sim {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tcl sim.tcl] {*}$args} output]
    list $status $output
}

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

test sim-1.1 {a kit corner that does not exist stops with no figure} -body {
    lassign [sim nokit 27 1.8] status output
    list $status [string match "*CORNER must be one of*" $output] [string match "*gmT*" $output]
} -result {1 1 0}

test sim-1.2 {a temperature out of range stops with no figure} -body {
    lassign [sim tt 200 1.8] status output
    list $status [string match "*TEMP must be*" $output] [string match "*gmT*" $output]
} -result {1 1 0}

test sim-1.3 {a supply out of range stops with no figure} -body {
    lassign [sim tt 27 2.5] status output
    list $status [string match "*VDD must be*" $output]
} -result {1 1}

test sim-1.4 {a missing argument stops} -body {
    lindex [sim tt 27] 0
} -result 1

test sim-1.5 {a passive corner the kit lacks stops with no figure} -body {
    lassign [sim tt 27 1.8 --res typical --cap nokit] status output
    list $status [string match "*CAP must be one of*" $output] [string match "*gmT*" $output]
} -result {1 1 0}

test sim-1.6 {an unknown view stops with no figure} -body {
    lassign [sim tt 27 1.8 --view nokit] status output
    list $status [string match "*view must be schematic or extracted*" $output] [string match "*gmT*" $output]
} -result {1 1 0}

test sim-1.7 {an unknown option stops} -body {
    lassign [sim tt 27 1.8 --corner ff] status output
    list $status [string match "*unknown option '--corner'*" $output]
} -result {1 1}

test sim-1.8 {the extracted view needs the extraction} -setup {
    set saved $gigota::bench::root
    set gigota::bench::root [file join [tcltest::temporaryDirectory] nokit]
} -body {
    gigota::bench::netlist extracted
} -cleanup {
    set gigota::bench::root $saved
} -returnCodes error -match glob -result {netlist */nokit/build/pex/gigota_core.spice is missing*}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

test sim-2.1 {a figure that a bench did not print is an error, not a zero} -body {
    gigota::bench::figure {gmt_ms 0.5} f3db_mhz ac
} -returnCodes error -result {ac printed no f3db_mhz}

test sim-2.2 {a figure that a bench printed is returned as printed} -body {
    gigota::bench::figure {gmt_ms 0.5 f3db_mhz 184.2} f3db_mhz ac
} -result 184.2

cleanupTests
