# =============================================================================
# ota2_device_post.tcl    current exponent of OTA2's diode device
# =============================================================================

namespace eval gigota::ota2device {
    # fit of VGS against ln I
    variable fitLow   20e-6
    variable fitHigh  65e-6
    variable order    4

    # ends and centre of one device's share of the trim range
    variable low      26e-6
    variable high     52e-6
    variable centre   36e-6

    # largest allowed gap between the fitted exponent and the AC check
    variable tolerance 0.003
}

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl linefit.tcl]

proc gigota::ota2device::fail {message} {
    puts stderr "ota2_device_post: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Polynomial fit
# -----------------------------------------------------------------------------

# Least-squares coefficients c0 .. cN of y = sum ck x^k, from the normal
# equations by Gauss-Jordan elimination with partial pivoting. The caller
# keeps x near zero so that they stay well conditioned.
proc gigota::ota2device::polyfit {xs ys order} {
    set size [expr {$order + 1}]
    if {[llength $xs] < 2 * $size} {
        error "[llength $xs] points are too few for a fit of order $order"
    }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach x $xs y $ys {
        set powers {}
        set power 1.0
        for {set k 0} {$k < $size} {incr k} {
            lappend powers $power
            set power [expr {$power * $x}]
        }
        for {set row 0} {$row < $size} {incr row} {
            set left [lindex $powers $row]
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $left * [lindex $powers $column]}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $left * $y}]
        }
    }

    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {$matrix($best,$pivot) == 0} {
            error "singular fit of order $order"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }

    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $coefficients
}

# With x = ln(I / centre) and VGS = p(x), gm = I / p'(x), so
# d ln gm / d ln I = 1 - p''(x) / p'(x).
proc gigota::ota2device::exponent {coefficients x} {
    set first 0.0
    set second 0.0
    set k 0
    foreach coefficient $coefficients {
        if {$k >= 1} {
            set first [expr {$first + $k * $coefficient * pow($x, $k - 1)}]
        }
        if {$k >= 2} {
            set second [expr {$second + $k * ($k - 1) * $coefficient * pow($x, $k - 2)}]
        }
        incr k
    }
    if {$first <= 0} {
        error "VGS does not rise with current at x = $x"
    }
    return [expr {1.0 - $second / $first}]
}

# -----------------------------------------------------------------------------
# Run files
# -----------------------------------------------------------------------------

proc gigota::ota2device::number {value what} {
    if {![string is double -strict $value] || $value != $value} {
        error "$what is '$value', not a number"
    }
    return $value
}

# VGS against current from the fit window of deviceK.dat, as ln(I / centre)
# and VGS
proc gigota::ota2device::readSweep {path} {
    variable fitLow
    variable fitHigh
    variable centre
    lassign [gigota::linefit::read_columns $path] currents voltages
    set xs {}
    set ys {}
    foreach current $currents vgs $voltages {
        if {$current >= $fitLow * 0.9999 && $current <= $fitHigh * 1.0001} {
            lappend xs [expr {log($current / $centre)}]
            lappend ys $vgs
        }
    }
    return [list $xs $ys]
}

# The "device" and "check" lines of run.log: per device its name, VGS,
# Cgs + Cgd and node capacitance at the centre, and the AC conductance at
# four currents.
proc gigota::ota2device::readLog {path} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set devices [dict create]
    foreach {- k name vgs gates node} [regexp -all -inline -line \
            {^device (\d+) (\S+) (\S+) (\S+) (\S+)$} $text] {
        dict set devices $k [dict create name $name \
            vgs   [number $vgs "VGS of $name"] \
            gates [number $gates "Cgs + Cgd of $name"] \
            node  [number $node "node capacitance of $name"] \
            checks {}]
    }
    foreach {- k current conductance} [regexp -all -inline -line \
            {^check (\d+) (\S+) (\S+)$} $text] {
        if {![dict exists $devices $k]} {
            error "$path checks device $k, which has no device line"
        }
        dict with devices $k {
            lappend checks [number $current "check current"] [number $conductance "check conductance"]
        }
    }
    if {![dict size $devices]} {
        error "$path holds no device lines"
    }
    return $devices
}

# Exponent from the AC conductance at two currents either side of one point.
# It comes from the model's own derivative, so it checks the fit.
proc gigota::ota2device::checkExponent {checks current} {
    set points {}
    foreach {checkCurrent conductance} $checks {
        if {abs($checkCurrent / $current - 1) < 0.05} {
            lappend points $checkCurrent $conductance
        }
    }
    if {[llength $points] != 4} {
        error "no check pair around [expr {$current * 1e6}] uA"
    }
    lassign $points firstCurrent firstConductance secondCurrent secondConductance
    return [expr {log($secondConductance / $firstConductance) / log($secondCurrent / $firstCurrent)}]
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

proc gigota::ota2device::table {folder} {
    variable order
    variable low
    variable high
    variable centre
    variable tolerance

    set devices [readLog [file join $folder run.log]]
    set lines [list [format "%-8s %8s %8s %8s %6s %8s %12s %12s" \
        device beta_lo beta_mid beta_hi ratio "VGS (V)" "Cgg AC (fF)" "Cgs+Cgd (fF)"]]
    set gap 0.0
    foreach k [lsort -integer [dict keys $devices]] {
        set device [dict get $devices $k]
        lassign [readSweep [file join $folder device$k.dat]] xs ys
        set coefficients [polyfit $xs $ys $order]
        set betaLow    [exponent $coefficients [expr {log($low / $centre)}]]
        set betaMiddle [exponent $coefficients 0.0]
        set betaHigh   [exponent $coefficients [expr {log($high / $centre)}]]

        foreach current [list $low $high] beta [list $betaLow $betaHigh] {
            set check [checkExponent [dict get $device checks] $current]
            set gap [expr {max($gap, abs($beta - $check))}]
            if {abs($beta - $check) > $tolerance} {
                error [format "%s at %.0f uA: fit gives %.4f, AC conductance %.4f" \
                    [dict get $device name] [expr {$current * 1e6}] $beta $check]
            }
        }

        lappend lines [format "%-8s %8.4f %8.4f %8.4f %6.3f %8.4f %12.1f %12.1f" \
            [dict get $device name] $betaLow $betaMiddle $betaHigh [expr {$betaLow / $betaHigh}] \
            [dict get $device vgs] [expr {[dict get $device node] * 1e15}] \
            [expr {[dict get $device gates] * 1e15}]]
    }
    lappend lines [format "fit and AC conductance agree on beta within %.4f" $gap]
    return [join $lines "\n"]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [pwd]}]
    if {[catch {gigota::ota2device::table $folder} result]} {
        gigota::ota2device::fail $result
    }
    puts $result
}
