# =============================================================================
# trimsearch.test          trim search and step statistics on tables
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trimsearch.tcl]

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

# gmT of the planned trim array, I_B2 = 59.9 uA + code 1.68 uA
proc planned {offset} {
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        lappend table [expr {0.5e-3 * sqrt(80 / (59.9 + 1.68 * $code)) * (1 + $offset)}]
    }
    return $table
}

# measure callback that records the codes it was asked for
proc lookup {table code} {
    lappend ::asked $code
    return [lindex $table $code]
}

proc nearest {table target} {
    set best 0
    for {set code 1} {$code < [llength $table]} {incr code} {
        if {abs([lindex $table $code] - $target) < abs([lindex $table $best] - $target)} {
            set best $code
        }
    }
    return $best
}

proc search {table {target 0.5e-3}} {
    set ::asked {}
    dict get [gigota::trim::search [list lookup $table] $target] code
}

# 100 - 2 code, except code 8, which sits above code 7
set bumpy {}
for {set code 0} {$code < 32} {incr code} {
    lappend bumpy [expr {$code == 8 ? 87.5 : 100.0 - 2 * $code}]
}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

test trimsearch-1.1 {planned array, +3 % offset: code 15} -body {
    search [planned 0.03]
} -result 15

test trimsearch-1.2 {planned array: the nearest code for every offset from -12 % to +12 %} -body {
    set misses {}
    for {set percent -12} {$percent <= 12} {incr percent} {
        set table [planned [expr {$percent / 100.0}]]
        set found [search $table]
        if {$found != [nearest $table 0.5e-3]} {
            lappend misses "$percent %: $found"
        }
    }
    set misses
} -result {}

test trimsearch-1.3 {MSB first; the next code up was measured already} -body {
    search [planned 0.03]
    set ::asked
} -result {16 8 12 14 15}

test trimsearch-1.4 {target above the range: code 0} -body {
    list [search [planned -0.20]] $::asked
} -result {0 {16 8 4 2 1 0}}

test trimsearch-1.5 {target below the range: code 31} -body {
    list [search [planned 0.20]] $::asked
} -result {31 {16 24 28 30 31}}

test trimsearch-1.6 {non-monotonic LSB, target nearest the bump: code 8} -body {
    search $bumpy 87.0
} -result 8

test trimsearch-1.7 {non-monotonic LSB, target nearest code 7: the search stays on 8} -body {
    # The bit of weight 8 holds because gmT(8) is above the target, so code 7
    # is never tried. The miss is bounded by the bump of 1.5.
    list [search $bumpy 85.5] [nearest $bumpy 85.5]
} -result {8 7}

test trimsearch-1.8 {non-monotonic LSB elsewhere has no effect} -body {
    list [search $bumpy 71.2] [nearest $bumpy 71.2]
} -result {14 14}

test trimsearch-1.9 {the last step moves up when the next code is nearer} -body {
    # Code 10 (80) holds, and code 11 (78) lies nearer 78.6 and was
    # measured during the search already.
    list [search [lreplace $bumpy 8 8 84.0] 78.6] $::asked
} -result {11 {16 8 12 10 11}}

test trimsearch-1.10 {a non-positive gmT stops the search} -body {
    gigota::trim::search [list lookup [lreplace [planned 0] 16 16 -1e-4]] 0.5e-3
} -returnCodes error -result {gmT at code 16 is '-1e-4', not a positive number}

test trimsearch-1.11 {an empty answer stops the search} -body {
    gigota::trim::search [list lookup [lrange [planned 0] 0 9]] 0.5e-3
} -returnCodes error -result {gmT at code 16 is '', not a positive number}

# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

test trimsearch-2.1 {signed steps in percent} -body {
    lmap step [gigota::trim::steps {100.0 99.0 99.99 98.99}] {format %.4f $step}
} -result {-1.0000 1.0000 -1.0001}

test trimsearch-2.2 {largest step placed first} -body {
    set table [lmap value [planned 0] {expr {$value * 1e4}}]
    set table [lreplace $table 1 1 [expr {[lindex $table 0] * 0.98}]]
    lassign [gigota::trim::step_max $table] largest at
    list [format %.4f $largest] $at
} -result {2.0000 0}

test trimsearch-2.3 {largest step placed last} -body {
    set table [lmap value [planned 0] {expr {$value * 1e4}}]
    set table [lreplace $table 31 31 [expr {[lindex $table 30] * 0.98}]]
    lassign [gigota::trim::step_max $table] largest at
    list [format %.4f $largest] $at
} -result {2.0000 30}

test trimsearch-2.4 {a rising step counts by its size, larger rise first} -body {
    lassign [gigota::trim::step_max {100.0 103.0 101.0 100.0}] first
    lassign [gigota::trim::step_max {100.0 98.0 101.0 100.0}] second
    list [format %.4f $first] [format %.4f $second]
} -result {3.0000 3.0612}

test trimsearch-2.5 {planned array: largest step 1.37 % at code 0} -body {
    lassign [gigota::trim::step_max [planned 0]] largest at
    list [format %.2f $largest] $at
} -result {1.37 0}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

test trimsearch-3.1 {figures of the planned array with +3 % offset} -body {
    set figures [gigota::trim::figures [planned 0.03] 15 0.5e-3 12]
    list [dict get $figures code] \
        [format %.3f [dict get $figures err_trim_pct]] \
        [format %.3f [dict get $figures err_untrim_pct]] \
        [format %.2f [dict get $figures span_hi_pct]] \
        [format %.2f [dict get $figures span_lo_pct]] \
        [format %.5f [dict get $figures gmt_trim_ms]] \
        [llength [lsearch -all -regexp [dict keys $figures] {^step_[0-9]+$}]] \
        [dict exists $figures step_30] [dict exists $figures step_31]
} -result {15 -0.134 2.961 15.61 -15.45 0.49933 31 1 0}

test trimsearch-3.2 {spans do not depend on the offset} -body {
    set a [gigota::trim::figures [planned 0.1] 0 0.5e-3 12]
    set b [gigota::trim::figures [planned -0.1] 0 0.5e-3 12]
    expr {abs([dict get $a span_hi_pct] - [dict get $b span_hi_pct]) < 1e-9}
} -result 1

test trimsearch-3.3 {code outside the table fails} -body {
    gigota::trim::figures [planned 0] 32 0.5e-3 12
} -returnCodes error -result {code code '32' is outside 0 .. 31}

test trimsearch-3.4 {a missing gmT fails} -body {
    gigota::trim::figures [lreplace [planned 0] 5 5 {}] 15 0.5e-3 12
} -returnCodes error -result {gmT table holds '', not a positive number}

# -----------------------------------------------------------------------------
# Current exponent
# -----------------------------------------------------------------------------

# gmT = 1 mS (base + code)^-exponent, the exponent taken per code
proc power_law {base exponents} {
    set table {}
    set code 0
    foreach exponent $exponents {
        lappend table [expr {1e-3 * ($base + $code) ** -$exponent}]
        incr code
    }
    return $table
}

test trimsearch-4.1 {square-root law: beta 0.5 in both groups} -body {
    set table [power_law 31 [lrepeat 32 0.5]]
    list [expr {abs([gigota::trim::beta $table 31 0 7] - 0.5) < 1e-6}] \
        [expr {abs([gigota::trim::beta $table 31 24 31] - 0.5) < 1e-6}]
} -result {1 1}

test trimsearch-4.2 {each group gives its own exponent} -body {
    set exponents [concat [lrepeat 8 0.46] [lrepeat 16 0.3] [lrepeat 8 0.41]]
    set table [power_law 31 $exponents]
    list [format %.6f [gigota::trim::beta $table 31 0 7]] \
        [format %.6f [gigota::trim::beta $table 31 24 31]]
} -result {0.460000 0.410000}

test trimsearch-4.3 {the base enters the fit} -body {
    set table [power_law 40 [lrepeat 32 0.5]]
    expr {abs([gigota::trim::beta $table 31 0 7] - 0.5) > 0.01}
} -result 1

test trimsearch-4.4 {a missing gmT fails} -body {
    gigota::trim::beta [lrange [power_law 31 [lrepeat 32 0.5]] 0 27] 31 24 31
} -returnCodes error -result {no gmT at code 28}

test trimsearch-4.5 {an empty gmT fails} -body {
    gigota::trim::beta [lreplace [power_law 31 [lrepeat 32 0.5]] 3 3 {}] 31 0 7
} -returnCodes error -result {gmT at code 3 is '', not a positive number}

test trimsearch-4.6 {a zero gmT fails} -body {
    gigota::trim::beta [lreplace [power_law 31 [lrepeat 32 0.5]] 26 26 0.0] 31 24 31
} -returnCodes error -result {gmT at code 26 is '0.0', not a positive number}

test trimsearch-4.7 {a negative gmT fails} -body {
    gigota::trim::beta [lreplace [power_law 31 [lrepeat 32 0.5]] 0 0 -4e-4] 31 0 7
} -returnCodes error -result {gmT at code 0 is '-4e-4', not a positive number}

test trimsearch-4.8 {a base of no units fails} -body {
    gigota::trim::beta [power_law 31 [lrepeat 32 0.5]] 0 0 7
} -returnCodes error -result {base units must be a positive number, got '0'}

test trimsearch-4.9 {a single code is no fit} -body {
    gigota::trim::beta [power_law 31 [lrepeat 32 0.5]] 31 7 7
} -returnCodes error -result {codes 7 to 7 are not a range of two codes or more}

cleanupTests
