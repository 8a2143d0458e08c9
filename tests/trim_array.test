# =============================================================================
# trim_array.test          trim array margins and search on known curves
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim_array.tcl]

# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

# gmT = k I^-beta from 40 to 120 uA in 2 uA steps
proc power {beta {k 1e-5}} {
    set currents {}
    set gms {}
    for {set k2 20} {$k2 <= 60} {incr k2} {
        set current [expr {2e-6 * $k2}]
        lappend currents $current
        lappend gms [expr {$k * $current ** -$beta}]
    }
    return [list $currents $gms]
}

proc near {a b {tolerance 1e-3}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

test trimarray-1.1 {a square-law curve gives the spans and first step of the ratios} -body {
    set figures [gigota::trimarray::margins {*}[power 0.5] 34 12 1.5e-6]
    list [near [dict get $figures up] [expr {(sqrt(46.0 / 34) - 1) * 100}]] \
        [near [dict get $figures down] [expr {(sqrt(46.0 / 65) - 1) * 100}]] \
        [near [dict get $figures step] [expr {(1 - sqrt(34.0 / 35)) * 100}]] \
        [near [dict get $figures margin] [expr {1.499 - (1 - sqrt(34.0 / 35)) * 100}]]
} -result {1 1 1 1}

test trimarray-1.2 {a flatter exponent narrows both spans and the margin goes to the low span} -body {
    set figures [gigota::trimarray::margins {*}[power 0.45] 34 12 1.5e-6]
    list [near [dict get $figures down] [expr {((46.0 / 65) ** 0.45 - 1) * 100}]] \
        [near [dict get $figures margin] [expr {-15 - ((46.0 / 65) ** 0.45 - 1) * 100}]]
} -result {1 1}

test trimarray-1.3 {an array beyond the curve fails} -body {
    gigota::trimarray::margins {*}[power 0.5] 34 12 2e-6
} -returnCodes error -match glob -result {*outside the curve*}

test trimarray-1.4 {a non-positive gmT fails} -body {
    lassign [power 0.5] currents gms
    gigota::trimarray::margins $currents [lreplace $gms 3 3 0] 34 12 1.5e-6
} -returnCodes error -match glob -result {*not a pair of positive numbers*}

test trimarray-1.5 {curves of unequal length fail} -body {
    lassign [power 0.5] currents gms
    gigota::trimarray::margins $currents [lrange $gms 1 end] 34 12 1.5e-6
} -returnCodes error -match glob -result {*as many gmT values*}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

test trimarray-2.1 {the search ranks by the worst curve, in either order of curves} -body {
    set curves [dict create steep [power 0.55] flat [power 0.45]]
    set ranked [gigota::trimarray::search $curves {30 34 38} {12} 1.5e-6]
    set reversed [gigota::trimarray::search [dict create flat [power 0.45] steep [power 0.55]] \
        {38 34 30} {12} 1.5e-6]
    list [lrange [lindex $ranked 0] 1 3] [lrange [lindex $reversed 0] 1 3] \
        [near [lindex $ranked 0 0] [expr {1.499 - (1 - (30.0 / 31) ** 0.55) * 100}]] \
        [expr {[lindex $ranked 0 0] == [lindex $reversed 0 0]}] \
        [expr {[lindex $ranked 0 0] > [lindex $ranked 1 0]}]
} -result {{30 12 steep} {30 12 steep} 1 1 1}

test trimarray-2.2 {the worst curve is named} -body {
    set curves [dict create square [power 0.5] flat [power 0.45]]
    lindex [gigota::trimarray::search $curves {34} {12} 1.5e-6] 0 3
} -result flat

test trimarray-2.3 {arrays that a curve cannot reach are left out} -body {
    llength [gigota::trimarray::search [dict create square [power 0.5]] {34 60} {12} 1.5e-6]
} -result 1

cleanupTests
