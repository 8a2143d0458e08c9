# =============================================================================
# lef.test                macro size and pins from a LEF abstract
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl lef.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].lef]
file delete -force $scratch
file mkdir $scratch

proc spill {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# each pin as name, direction, use and its rectangles' layers and sides
proc summary {macro} {
    lmap pin [dict get $macro pins] {
        list [dict get $pin name] [dict get $pin direction] [dict get $pin use] \
            [lmap rect [dict get $pin rects] {list [dict get $rect layer] [dict get $rect sides]}]
    }
}

proc macro {name body} {
    return "VERSION 5.7 ;\nMACRO $name\n  SIZE 10.000 BY 5.000 ;\n$body\nEND $name\nEND LIBRARY\n"
}

set simplePin "  PIN A\n    PORT\n      LAYER met1 ;\n        RECT 1 1 2 2 ;\n    END\n  END A"

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test lef-1.1 {name, size and every pin with its direction and use} -body {
    set macro [gigota::lef::read [file join $cases lef_sides.txt]]
    list [dict get $macro name] [dict get $macro width] [dict get $macro height] \
        [lmap pin [dict get $macro pins] {list [dict get $pin name] [dict get $pin direction] [dict get $pin use]}]
} -result {demo 100.000 50.000 {{TOP input signal} {BOTTOM output signal} {RIGHT inout power} {LEFT {} ground} {MIDDLE {} {}} {CORNER {} {}}}}

test lef-1.2 {a pin on each side, one inside and one in a corner} -body {
    lmap entry [summary [gigota::lef::read [file join $cases lef_sides.txt]]] {
        list [lindex $entry 0] [lindex $entry 3]
    }
} -result {{TOP {{met2 north}}} {BOTTOM {{met2 south}}} {RIGHT {{met3 east} {met4 east}}} {LEFT {{met1 west}}} {MIDDLE {{met1 inside}}} {CORNER {{met3 {north east}}}}}

test lef-1.3 {coordinates count from the boundary's lower left, past ORIGIN} -body {
    set macro [gigota::lef::read [file join $cases lef_sides.txt]]
    set rect [lindex [dict get [lindex [dict get $macro pins] 1] rects] 0]
    lmap key {x1 y1 x2 y2} {format %.3f [dict get $rect $key]}
} -result {21.000 0.000 22.000 1.000}

test lef-1.4 {the pin record has one line per rectangle} -body {
    set lines [gigota::lef::rows [gigota::lef::read [file join $cases lef_sides.txt]]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 3] [lindex $lines end]
} -result {8 pin,direction,use,layer,side,x1,y1,x2,y2 RIGHT,inout,power,met3,east,98.000,12.000,100.000,14.000 {CORNER,,,met3,north east,99.000,49.000,100.000,50.000}}

test lef-1.5 {a rectangle just short of the boundary is inside} -body {
    set one [gigota::lef::sides {x1 1 y1 1 x2 9.999 y2 2} 10 5]
    set two [gigota::lef::sides {x1 0.001 y1 1 x2 2 y2 4.9996} 10 5]
    list $one $two
} -result {inside north}

test lef-1.6 {the named macro is taken from a file of two} -body {
    set text [macro first $simplePin][string map {"VERSION 5.7 ;\n" ""} [macro second $simplePin]]
    set path [spill two.lef [string map {"END LIBRARY\n" ""} $text]END\ LIBRARY\n]
    dict get [gigota::lef::read $path second] name
} -result second

test lef-1.7 {a polygon counts by its bounding box} -body {
    set body "  PIN P\n    PORT\n      LAYER met1 ;\n        POLYGON 0 1 3 1 3 2 0 2 ;\n    END\n  END P"
    summary [gigota::lef::read [spill polygon.lef [macro poly $body]]]
} -result {{P {} {} {{met1 west}}}}

# -----------------------------------------------------------------------------
# Missing or garbled files
# -----------------------------------------------------------------------------

test lef-2.1 {a missing file fails naming it} -body {
    gigota::lef::read [file join $cases no_such.lef]
} -returnCodes error -match glob -result "LEF */tests/cases/no_such.lef is missing"

test lef-2.2 {a garbled rectangle fails} -body {
    gigota::lef::read [file join $cases lef_garbled.txt]
} -returnCodes error -match glob -result "*lef_garbled.txt: '4O.000' in '4O.000 20.000 41.000 21.000' is not a number"

test lef-2.3 {a file cut off inside a port fails} -body {
    gigota::lef::read [file join $cases lef_truncated.txt]
} -returnCodes error -match glob -result "*lef_truncated.txt ends inside a PORT of PIN RIGHT"

test lef-2.4 {a macro without SIZE fails} -body {
    gigota::lef::read [spill nosize.lef [string map {"  SIZE 10.000 BY 5.000 ;\n" ""} [macro bare $simplePin]]]
} -returnCodes error -match glob -result "*nosize.lef: MACRO bare has no SIZE"

test lef-2.5 {a file without the named macro fails} -body {
    gigota::lef::read [spill other.lef [macro other $simplePin]] gigota
} -returnCodes error -match glob -result "*other.lef holds 0 macros named gigota, not 1"

test lef-2.6 {a pin closed by another name fails} -body {
    gigota::lef::read [spill closed.lef [macro closed [string map {"END A" "END B"} $simplePin]]]
} -returnCodes error -match glob -result "*closed.lef: PIN A is closed by END B"

test lef-2.7 {a pin without a rectangle fails} -body {
    gigota::lef::read [spill empty.lef [macro empty "  PIN A\n    DIRECTION INPUT ;\n  END A"]]
} -returnCodes error -match glob -result "*empty.lef: PIN A has no PORT rectangle"

test lef-2.8 {text that is no LEF fails} -body {
    gigota::lef::read [spill text.lef "this is not a LEF file\n"]
} -returnCodes error -match glob -result "*text.lef ends inside the statement 'this is not a LEF file'"

# -----------------------------------------------------------------------------
# Clean-up
# -----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
