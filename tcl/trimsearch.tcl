# =============================================================================
# trimsearch.tcl          trim code search and step statistics
# =============================================================================

namespace eval gigota::trim {
    namespace export search steps step_max figures beta
}

# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

# Successive approximation, MSB first, for gmT falling as the code rises. A
# bit stays set while gmT at the trial code is still at or above the target,
# so the result is the highest code not below it. The last step compares that
# code with the next one up and keeps whichever lies nearer the target.
#
# measure is a command prefix that is called with a code and returns gmT.
# The result is a dict with code, gm and trials (code and gm pairs in order).
proc gigota::trim::search {measure target {bits 5}} {
    if {![string is double -strict $target] || $target <= 0} {
        error "target must be a positive gmT, got '$target'"
    }
    set top [expr {(1 << $bits) - 1}]
    set trials {}
    set code 0
    set gm {}

    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set value [Measure $measure $trial]
        lappend trials $trial $value
        if {$value >= $target} {
            set code $trial
            set gm $value
        }
    }

    # code 0 is only measured when no bit held
    if {$gm eq ""} {
        set gm [Measure $measure $code]
        lappend trials $code $gm
    }

    if {$code < $top} {
        set next [expr {$code + 1}]
        set value [LookUp $trials $next]
        if {$value eq ""} {
            set value [Measure $measure $next]
            lappend trials $next $value
        }
        if {abs($value - $target) < abs($gm - $target)} {
            set code $next
            set gm $value
        }
    }
    return [dict create code $code gm $gm trials $trials]
}

proc gigota::trim::Measure {measure code} {
    set value [{*}$measure $code]
    if {![string is double -strict $value] || $value != $value || $value <= 0} {
        error "gmT at code $code is '$value', not a positive number"
    }
    return $value
}

proc gigota::trim::LookUp {trials code} {
    foreach {trial value} $trials {
        if {$trial == $code} {
            return $value
        }
    }
    return ""
}

# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

# Signed step from each code to the next, in percent of the lower code's gmT.
proc gigota::trim::steps {gms} {
    if {[llength $gms] < 2} {
        error "need gmT at two codes at least, got [llength $gms]"
    }
    set result {}
    for {set k 0} {$k < [llength $gms] - 1} {incr k} {
        set here [lindex $gms $k]
        set next [lindex $gms [expr {$k + 1}]]
        if {$here <= 0} {
            error "gmT at code $k is $here"
        }
        lappend result [expr {($next - $here) / $here * 100.0}]
    }
    return $result
}

# Largest step magnitude and the code it starts from.
proc gigota::trim::step_max {gms} {
    set largest -1.0
    set at -1
    set k 0
    foreach step [steps $gms] {
        if {abs($step) > $largest} {
            set largest [expr {abs($step)}]
            set at $k
        }
        incr k
    }
    return [list $largest $at]
}

# Every figure of the trim bench from gmT at each code (a list indexed by
# code), the chosen code, the target and the untrimmed code.
proc gigota::trim::figures {gms code target untrimmed} {
    set count [llength $gms]
    foreach index [list $code $untrimmed] name {code untrimmed} {
        if {![string is integer -strict $index] || $index < 0 || $index >= $count} {
            error "$name code '$index' is outside 0 .. [expr {$count - 1}]"
        }
    }
    foreach gm $gms {
        if {![string is double -strict $gm] || $gm <= 0} {
            error "gmT table holds '$gm', not a positive number"
        }
    }

    set trimmed   [lindex $gms $code]
    set reference [lindex $gms $untrimmed]
    set figures [dict create \
        code           $code \
        err_trim_pct   [expr {($trimmed / $target - 1.0) * 100.0}] \
        err_untrim_pct [expr {($reference / $target - 1.0) * 100.0}] \
        span_hi_pct    [expr {([lindex $gms 0] / $reference - 1.0) * 100.0}] \
        span_lo_pct    [expr {([lindex $gms end] / $reference - 1.0) * 100.0}] \
        step_max_pct   [lindex [step_max $gms] 0] \
        gmt_untrim_ms  [expr {$reference * 1e3}] \
        gmt_trim_ms    [expr {$trimmed * 1e3}]]
    set k 0
    foreach step [steps $gms] {
        dict set figures [format step_%02d $k] $step
        incr k
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Current exponent
# -----------------------------------------------------------------------------

# gmT falls as I_B2 to the power beta, with I_B2 = (base + code) units. Returns
# beta as minus the least-squares slope of ln gmT against ln (base + code)
# over the codes FIRST to LAST of GMS (a list indexed by code).
proc gigota::trim::beta {gms base first last} {
    if {![string is double -strict $base] || $base <= 0} {
        error "base units must be a positive number, got '$base'"
    }
    if {![string is integer -strict $first] || ![string is integer -strict $last]
            || $first < 0 || $last <= $first} {
        error "codes $first to $last are not a range of two codes or more"
    }
    set xs {}
    set ys {}
    for {set code $first} {$code <= $last} {incr code} {
        if {$code >= [llength $gms]} {
            error "no gmT at code $code"
        }
        set gm [lindex $gms $code]
        if {![string is double -strict $gm] || $gm != $gm || $gm <= 0} {
            error "gmT at code $code is '$gm', not a positive number"
        }
        lappend xs [expr {log($base + $code)}]
        lappend ys [expr {log($gm)}]
    }

    set count [llength $xs]
    set xMean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set yMean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $xMean) * ($y - $yMean)}]
        set sxx [expr {$sxx + ($x - $xMean) ** 2}]
    }
    return [expr {-$sxy / $sxx}]
}
