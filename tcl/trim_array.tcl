# =============================================================================
# trim_array.tcl      base leg and untrimmed code from gmT against I_B2
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trimsearch.tcl]

namespace eval gigota::trimarray {
    namespace export margins search

    # limits of the trim rows
    variable spanLimit 15.0
    variable stepLimit 1.499
    variable codes     32
}

# -----------------------------------------------------------------------------
# Margins of one array on one curve
# -----------------------------------------------------------------------------

# gmT at CURRENT from the curve (CURRENTS rising, GMS), linear in the
# logarithms of both
proc gigota::trimarray::Interpolate {currents gms current} {
    set last [expr {[llength $currents] - 1}]
    if {$current < [lindex $currents 0] || $current > [lindex $currents $last]} {
        error [format "I_B2 of %.3f uA lies outside the curve (%.3f to %.3f uA)" \
            [expr {$current * 1e6}] [expr {[lindex $currents 0] * 1e6}] \
            [expr {[lindex $currents $last] * 1e6}]]
    }
    for {set k 1} {$k < $last && [lindex $currents $k] < $current} {incr k} {}
    set x0 [expr {log([lindex $currents [expr {$k - 1}]])}]
    set x1 [expr {log([lindex $currents $k])}]
    set y0 [expr {log([lindex $gms [expr {$k - 1}]])}]
    set y1 [expr {log([lindex $gms $k])}]
    return [expr {exp($y0 + ($y1 - $y0) * (log($current) - $x0) / ($x1 - $x0))}]
}

# Spans, largest step and joint margin (percentage points) of an array of
# BASE units of UNIT amperes with UNTRIMMED as its untrimmed code
proc gigota::trimarray::margins {currents gms base untrimmed unit} {
    variable spanLimit
    variable stepLimit
    variable codes
    if {[llength $currents] != [llength $gms] || [llength $currents] < 2} {
        error "a curve needs as many gmT values as currents, two at least"
    }
    foreach current $currents gm $gms {
        if {![string is double -strict $current] || $current <= 0
                || ![string is double -strict $gm] || $gm <= 0} {
            error "curve point ($current, $gm) is not a pair of positive numbers"
        }
    }
    set table {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend table [Interpolate $currents $gms [expr {$unit * ($base + $code)}]]
    }
    set reference [lindex $table $untrimmed]
    set up   [expr {([lindex $table 0] / $reference - 1.0) * 100.0}]
    set down [expr {([lindex $table end] / $reference - 1.0) * 100.0}]
    set step [lindex [gigota::trim::step_max $table] 0]
    set margin [expr {min($up - $spanLimit, -$spanLimit - $down, $stepLimit - $step)}]
    return [dict create up $up down $down step $step margin $margin gm $reference]
}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

# Joint margin of every array (base leg in BASES, untrimmed code in CODES)
# over every curve of CURVES (a dict of name to {currents gms}). Arrays that
# some curve cannot reach are left out. Returns {margin base code worst}
# items, best first.
proc gigota::trimarray::search {curves bases untrimmedCodes unit} {
    set results {}
    foreach base $bases {
        foreach untrimmed $untrimmedCodes {
            set joint {}
            set worst ""
            dict for {name curve} $curves {
                if {[catch {margins {*}$curve $base $untrimmed $unit} figures]} {
                    set joint ""
                    break
                }
                set margin [dict get $figures margin]
                if {$joint eq "" || $margin < $joint} {
                    set joint $margin
                    set worst $name
                }
            }
            if {$joint ne ""} {
                lappend results [list $joint $base $untrimmed $worst]
            }
        }
    }
    return [lsort -real -decreasing -index 0 $results]
}

# -----------------------------------------------------------------------------
# Curves of the macro
# -----------------------------------------------------------------------------

if {[info script] eq $::argv0} {
    source [file join $root tcl header.tcl]
    source [file join $root tcl bench.tcl]

    if {[llength $argv]} {
        puts stderr "usage: tclsh tcl/trim_array.tcl"
        exit 1
    }

    # The curve's I_B2 is the built base leg at its nominal unit (I_REF / 6)
    # plus the added current; a corner's own unit current moves every point
    # alike, so the spans barely notice it.
    set unit [expr {10e-6 / 6}]
    set netlist [file join $root build netlist gigota_trim.spice]
    if {[catch {open $netlist} channel]} {
        puts stderr "trim_array: $netlist is missing (make netlist)"
        exit 1
    }
    set built [regexp -all -line {^XMSBASE} [read $channel]]
    close $channel
    set added {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend added [expr {2e-6 * $k}]
    }

    # the trim rows' conditions: 27 C at each process corner, and samples at tt
    set runs {}
    foreach {process temp vdd} $gigota::header::corners {
        lappend runs $process $process $vdd 0
    }
    for {set seed 1} {$seed <= 20} {incr seed} {
        lappend runs "tt sample $seed" tt 1.8 $seed
    }

    set curves [dict create]
    foreach {name process vdd seed} $runs {
        set folder [file join $root build trim_array [string map {" " _} $name]]
        if {[catch {
            set figures [gigota::bench::run trim_curve $folder \
                [gigota::header::text $process 27 $vdd $seed] [list "vdd = $vdd"] extracted]
            set currents {}
            set gms {}
            for {set k 0} {$k <= 32} {incr k} {
                lappend currents [expr {$unit * $built + [lindex $added $k]}]
                lappend gms [dict get $figures gmt_$k]
            }
        } message]} {
            puts stderr "trim_array: $name: $message"
            exit 1
        }
        dict set curves $name [list $currents $gms]
    }

    puts [format "trim array search, 27 C, I_BE = 50 uA, extracted layout, %d curves, built base leg %d units" \
        [dict size $curves] $built]
    puts [format "  %-16s %8s %8s %8s %8s %10s" curve "span up" "down" "step" margin "gmT (mS)"]
    dict for {name curve} $curves {
        set figures [gigota::trimarray::margins {*}$curve $built 12 $unit]
        puts [format "  %-16s %8.3f %8.3f %8.4f %8.4f %10.4f" $name \
            [dict get $figures up] [dict get $figures down] [dict get $figures step] \
            [dict get $figures margin] [expr {[dict get $figures gm] * 1e3}]]
    }
    puts "  best arrays, joint margin over every curve (percentage points):"
    foreach item [lrange [gigota::trimarray::search $curves \
            {28 29 30 31 32 33 34 35 36 37 38 39 40} \
            {8 9 10 11 12 13 14 15 16} $unit] 0 7] {
        lassign $item margin base untrimmed worst
        set figures [gigota::trimarray::margins {*}[dict get $curves tt] $base $untrimmed $unit]
        puts [format "    base %2d units, untrimmed code %2d: margin %7.4f (worst %s), gmT at tt %.4f mS" \
            $base $untrimmed $margin $worst [expr {[dict get $figures gm] * 1e3}]]
    }
}
