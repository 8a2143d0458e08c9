# =============================================================================
# lef.tcl             size and pins of a macro from its LEF
# =============================================================================

namespace eval gigota::lef {
    variable heading {pin direction use layer side x1 y1 x2 y2}

    # a rectangle within this of the boundary touches it (LEF has 3 decimals)
    variable tolerance 0.0005
}

# -----------------------------------------------------------------------------
# Tokens
# -----------------------------------------------------------------------------

proc gigota::lef::Tokens {text} {
    set tokens {}
    foreach line [split $text "\n"] {
        regsub {#.*$} $line "" line
        regsub -all {;} $line " ; " line
        lappend tokens {*}[regexp -all -inline {\S+} $line]
    }
    return $tokens
}

# the words of one statement up to its semicolon, which is dropped
proc gigota::lef::Statement {tokens indexVar path} {
    upvar 1 $indexVar index
    set words {}
    while {$index < [llength $tokens]} {
        set token [lindex $tokens $index]
        incr index
        if {$token eq ";"} {
            return $words
        }
        lappend words $token
    }
    error "$path ends inside the statement '[join $words { }]'"
}

# skips a block up to "END NAME"
proc gigota::lef::Skip {tokens indexVar name path} {
    upvar 1 $indexVar index
    while {$index < [llength $tokens] - 1} {
        if {[lindex $tokens $index] eq "END" && [lindex $tokens $index+1] eq $name} {
            incr index 2
            return
        }
        incr index
    }
    error "$path has no END $name"
}

proc gigota::lef::Numbers {path words count} {
    if {[llength $words] != $count} {
        error "$path: '[join $words { }]' needs $count numbers"
    }
    foreach word $words {
        if {![string is double -strict $word]} {
            error "$path: '$word' in '[join $words { }]' is not a number"
        }
    }
    return $words
}

# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

# Returns the macro (the only one, or the one named MACRO) as a dict of
# name, width, height and pins. Each pin holds name, direction, use and
# rects, each rect a dict of layer, x1, y1, x2, y2 and sides, with the
# coordinates from the macro's lower left corner.
proc gigota::lef::read {path {macro ""}} {
    if {![file isfile $path]} {
        error "LEF $path is missing"
    }
    set channel [open $path]
    set tokens [Tokens [::read $channel]]
    close $channel

    set macros {}
    set index 0
    while {$index < [llength $tokens]} {
        set token [lindex $tokens $index]
        switch -- $token {
            MACRO {
                incr index
                lappend macros [Macro $tokens index $path]
            }
            END {
                if {[lindex $tokens $index+1] ne "LIBRARY"} {
                    error "$path: END [lindex $tokens $index+1] outside any block"
                }
                break
            }
            UNITS - PROPERTYDEFINITIONS {
                incr index
                Skip $tokens index $token $path
            }
            SITE {
                incr index 2
                Skip $tokens index [lindex $tokens $index-1] $path
            }
            default {
                Statement $tokens index $path
            }
        }
    }

    if {$macro ne ""} {
        set macros [lmap found $macros {
            if {[dict get $found name] ne $macro} continue
            set found
        }]
    }
    if {[llength $macros] != 1} {
        set what [expr {$macro eq "" ? "macros" : "macros named $macro"}]
        error "$path holds [llength $macros] $what, not 1"
    }
    return [lindex $macros 0]
}

# Whether the tokens at INDEX close the block KIND NAME with "END NAME", in
# which case INDEX passes them; a file that ends first, or another END name,
# fails.
proc gigota::lef::Closed {tokens indexVar path kind name} {
    upvar 1 $indexVar index
    if {$index >= [llength $tokens]} {
        error "$path ends inside $kind $name"
    }
    if {[lindex $tokens $index] ne "END"} {
        return 0
    }
    if {[lindex $tokens $index+1] ne $name} {
        error "$path: $kind $name is closed by END [lindex $tokens $index+1]"
    }
    incr index 2
    return 1
}

proc gigota::lef::Macro {tokens indexVar path} {
    upvar 1 $indexVar index
    set name [lindex $tokens $index]
    incr index
    set origin {0 0}
    set size {}
    set pins {}
    set placed {}
    while {![Closed $tokens index $path MACRO $name]} {
        set token [lindex $tokens $index]
        if {$token eq "PIN"} {
            incr index
            lappend pins [Pin $tokens index $path]
        } elseif {$token eq "OBS"} {
            incr index
            while {$index < [llength $tokens] && [lindex $tokens $index] ne "END"} {
                Statement $tokens index $path
            }
            incr index
        } else {
            set words [Statement $tokens index $path]
            switch -- [lindex $words 0] {
                ORIGIN {
                    set origin [Numbers $path [lrange $words 1 end] 2]
                }
                SIZE {
                    if {[lindex $words 2] ne "BY"} {
                        error "$path: '[join $words { }]' is not SIZE W BY H"
                    }
                    set size [Numbers $path [lreplace [lrange $words 1 end] 1 1] 2]
                }
            }
        }
    }
    if {![llength $size]} {
        error "$path: MACRO $name has no SIZE"
    }
    if {![llength $pins]} {
        error "$path: MACRO $name has no PIN"
    }

    # LEF places the boundary's lower left corner at minus ORIGIN
    lassign $origin dx dy
    lassign $size width height
    foreach pin $pins {
        set rects {}
        foreach rect [dict get $pin rects] {
            foreach key {x1 x2} {
                dict set rect $key [expr {[dict get $rect $key] + $dx}]
            }
            foreach key {y1 y2} {
                dict set rect $key [expr {[dict get $rect $key] + $dy}]
            }
            dict set rect sides [sides $rect $width $height]
            lappend rects $rect
        }
        dict set pin rects $rects
        lappend placed $pin
    }
    return [dict create name $name width $width height $height pins $placed]
}

proc gigota::lef::Pin {tokens indexVar path} {
    upvar 1 $indexVar index
    set name [lindex $tokens $index]
    incr index
    set pin [dict create name $name direction "" use "" rects {}]
    while {![Closed $tokens index $path PIN $name]} {
        if {[lindex $tokens $index] eq "PORT"} {
            incr index
            dict lappend pin rects {*}[Port $tokens index $path $name]
            continue
        }
        set words [Statement $tokens index $path]
        switch -- [lindex $words 0] {
            DIRECTION { dict set pin direction [string tolower [lindex $words 1]] }
            USE       { dict set pin use [string tolower [lindex $words 1]] }
        }
    }
    if {![llength [dict get $pin rects]]} {
        error "$path: PIN $name has no PORT rectangle"
    }
    return $pin
}

proc gigota::lef::Port {tokens indexVar path pin} {
    upvar 1 $indexVar index
    set layer ""
    set rects {}
    while 1 {
        if {$index >= [llength $tokens]} {
            error "$path ends inside a PORT of PIN $pin"
        }
        if {[lindex $tokens $index] eq "END"} {
            incr index
            return $rects
        }
        set words [Statement $tokens index $path]
        switch -- [lindex $words 0] {
            LAYER {
                set layer [lindex $words 1]
            }
            RECT - POLYGON {
                if {$layer eq ""} {
                    error "$path: PIN $pin has a [lindex $words 0] before any LAYER"
                }
                set numbers [lrange $words 1 end]
                if {[lindex $numbers 0] eq "MASK"} {
                    set numbers [lrange $numbers 2 end]
                }
                if {[lindex $words 0] eq "RECT"} {
                    lassign [Numbers $path $numbers 4] x1 y1 x2 y2
                } else {
                    # a polygon counts by its bounding box
                    set count [llength $numbers]
                    if {$count < 6 || $count % 2} {
                        error "$path: PIN $pin has a POLYGON of $count numbers"
                    }
                    Numbers $path $numbers $count
                    set xs [lmap {x y} $numbers {set x}]
                    set ys [lmap {x y} $numbers {set y}]
                    lassign [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] x1 y1 x2 y2
                }
                lappend rects [dict create layer $layer x1 [expr {min($x1, $x2)}] \
                    y1 [expr {min($y1, $y2)}] x2 [expr {max($x1, $x2)}] y2 [expr {max($y1, $y2)}]]
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Sides
# -----------------------------------------------------------------------------

# The sides of the boundary that a rectangle touches, in the order north,
# south, east, west, or "inside" for none
proc gigota::lef::sides {rect width height} {
    variable tolerance
    set touched {}
    if {[dict get $rect y2] >= $height - $tolerance} { lappend touched north }
    if {[dict get $rect y1] <= $tolerance}           { lappend touched south }
    if {[dict get $rect x2] >= $width - $tolerance}  { lappend touched east }
    if {[dict get $rect x1] <= $tolerance}           { lappend touched west }
    if {![llength $touched]} {
        return inside
    }
    return $touched
}

# one CSV line for every rectangle of every pin, heading first
proc gigota::lef::rows {macro} {
    variable heading
    set lines [list [join $heading ,]]
    foreach pin [dict get $macro pins] {
        foreach rect [dict get $pin rects] {
            set corners [lmap key {x1 y1 x2 y2} {format %.3f [dict get $rect $key]}]
            lappend lines [join [list [dict get $pin name] [dict get $pin direction] \
                [dict get $pin use] [dict get $rect layer] [join [dict get $rect sides] " "] \
                {*}$corners] ,]
        }
    }
    return $lines
}
