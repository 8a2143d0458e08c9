# =============================================================================
# wires.tcl           top-level wire loads, estimated and extracted
# =============================================================================

namespace eval gigota::wires {
    # typical MIM: area capacitance in fF/um2 and the drawn edge's growth in um
    variable mimArea  2.0
    variable mimGrow  0.15
    variable supplies {VDD VSS}
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

proc gigota::wires::Lines {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # continuation lines joined to their card
    return [split [regsub -all {\n\+} $text " "] "\n"]
}

# A value as Magic writes it (in fF or pF, or a bare 0 for a coupling
# under its threshold) in fF, or "" if it reads as neither
proc gigota::wires::Femto {text} {
    if {$text eq "0"} {
        return 0.0
    }
    if {![regexp {^([0-9.eE+-]+)([fp])$} $text -> number unit] || ![string is double -strict $number]} {
        return ""
    }
    return [expr {$unit eq "p" ? $number * 1000.0 : double($number)}]
}

# Capacitance per net of the subcircuit CELL in fF, from an extraction's
# C cards. A capacitor between two signal nets counts on both of them.
proc gigota::wires::extracted {path cell} {
    variable supplies
    set inside 0
    set found 0
    set nets [dict create]
    foreach line [Lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt { set inside [expr {[lindex $words 1] eq $cell}]; incr found $inside }
            .ends   { set inside 0 }
            c* {
                if {!$inside} continue
                set value [Femto [lindex $words 3]]
                if {[llength $words] < 4 || $value eq ""} {
                    error "$path: capacitor card not understood: $line"
                }
                foreach net [lrange $words 1 2] {
                    if {$net ni $supplies} {
                        set sum [expr {[dict exists $nets $net] ? [dict get $nets $net] : 0.0}]
                        dict set nets $net [expr {$sum + $value}]
                    }
                }
            }
        }
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    return $nets
}

# Estimated wire loads of the hand-written levels in fF: the instances
# named xw..., each a typical kit MIM from its net to VSS.
proc gigota::wires::estimates {path} {
    variable mimArea
    variable mimGrow
    set nets [dict create]
    foreach line [Lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase xw* [lindex $words 0]]} continue
        if {[lindex $words 2] ne "VSS" || [lindex $words 3] ne "sky130_fd_pr__cap_mim_m3_1"
                || ![regexp { w=([0-9.]+) l=([0-9.]+)$} $line -> width length]} {
            error "$path: estimate not understood: $line"
        }
        set net [lindex $words 1]
        if {[dict exists $nets $net]} {
            error "$path: two estimates on $net"
        }
        dict set nets $net [expr {$mimArea * ($width + $mimGrow) * ($length + $mimGrow)}]
    }
    if {![dict size $nets]} {
        error "$path has no estimated wire loads"
    }
    return $nets
}

# The top cell's own wiring on each net, in fF: the net's capacitance in the
# flat extraction of the top cell less that of the leaf ports joined to it.
# TOP is a dict of net to fF, LEAVES a dict of leaf to such a dict, and PORTS
# a dict of net to its list of leaf and port pairs.
proc gigota::wires::wiring {top leaves ports} {
    set nets [dict create]
    dict for {net pairs} $ports {
        if {![dict exists $top $net]} {
            error "the top cell's extraction has no net $net"
        }
        set wire [dict get $top $net]
        foreach {leaf port} $pairs {
            if {![dict exists $leaves $leaf $port]} {
                error "the extraction of $leaf has no net $port"
            }
            set wire [expr {$wire - [dict get $leaves $leaf $port]}]
        }
        dict set nets $net $wire
    }
    return $nets
}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

# Rows {net estimate extracted status}, where each estimate must lie within
# SHARE of the extraction or 1 fF of it, and every extracted net of at
# least FLOOR fF must have an estimate.
proc gigota::wires::compare {estimates extracted {share 0.2} {floor 2.0}} {
    set rows {}
    foreach net [lsort [dict keys [dict merge $estimates $extracted]]] {
        set estimate  [expr {[dict exists $estimates $net] ? [dict get $estimates $net] : ""}]
        set extraction [expr {[dict exists $extracted $net] ? [dict get $extracted $net] : ""}]
        if {$estimate eq ""} {
            set status [expr {$extraction < $floor ? "small" : "missing"}]
        } elseif {$extraction eq ""} {
            set status "not extracted"
        } else {
            set error [expr {abs($estimate - $extraction)}]
            set status [expr {$error <= max(1.0, $share * $extraction) ? "ok" : "off"}]
        }
        lappend rows [list $net $estimate $extraction $status]
    }
    return $rows
}
