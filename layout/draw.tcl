# =============================================================================
# draw.tcl                 drawing procedures shared by the layout scripts
# =============================================================================

# Starts the cell NAME; its device cells and its own .mag go to build/layout.
proc begin {name} {
    global build top
    set build build/layout
    set top $name
    file mkdir $build
    drc off
    cellname create $name
    load $name
}

# =============================================================================
# Device cells
# =============================================================================

proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# Each parameter set is generated once and saved, since the pin readers below
# parse the .mag files. save with a path would rename the cell, so the build
# folder is entered instead.
proc device {type params} {
    global build made size
    set key "$type $params"
    if {[info exists made($key)]} {return $made($key)}
    set full [sky130::${type}_check [dict merge [sky130::${type}_defaults] $params]]
    set name [magic::gencell_makecell sky130::$type {*}$full]
    load $name
    select top cell
    set size($name) [lmap v [box values] {expr {$v * 0.005}}]
    set here [pwd]
    cd $build
    save $name
    cd $here
    load $::top
    set made($key) $name
    return $name
}

proc mos {type w l nf} {
    return [device $type [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
}

# Connected pieces of one layer of a saved cell, in um, sorted by x. A cell
# saved without "magscale 1 2" is in units of 0.01 um, not 0.005 um.
proc pieces {cell layer} {
    global build
    set fh [open [file join $build $cell.mag]]
    set text [read $fh]
    close $fh
    set unit [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set inside 0
    set boxes {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            set inside [expr {$section eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lassign [lmap v [list $a $b $c $d] {expr {$v * $unit}}] a b c d
            set keep {}
            foreach old $boxes {
                lassign $old p q r s
                if {$p <= $c && $a <= $r && $q <= $d && $b <= $s} {
                    lassign [list [expr {min($a,$p)}] [expr {min($b,$q)}] \
                        [expr {max($c,$r)}] [expr {max($d,$s)}]] a b c d
                } else {
                    lappend keep $old
                }
            }
            set boxes [linsert $keep end [list $a $b $c $d]]
        }
    }
    return [lsort -real -index 0 $boxes]
}

# Port labels of a saved cell as a dict of name to the centres of its
# labels, in um
proc ports {cell} {
    global build
    set fh [open [file join $build $cell.mag]]
    set text [read $fh]
    close $fh
    set unit [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set found [dict create]
    foreach {-> a b c d name} [regexp -all -inline -line \
            {^rlabel \S+ (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $text] {
        dict lappend found $name [list [expr {($a + $c) * $unit / 2}] [expr {($b + $d) * $unit / 2}]]
    }
    return $found
}

# Metal1 pins of a MOS cell: diffusion columns, which read d s d s ... from
# the left, and the gate strips above them
proc mos_pins {cell} {
    set pins [dict create d {} s {} gate {}]
    set k 0
    foreach piece [pieces $cell metal1] {
        if {[lindex $piece 1] < 0} {
            dict lappend pins [expr {$k % 2 ? "s" : "d"}] $piece
            incr k
        } else {
            dict lappend pins gate $piece
        }
    }
    return $pins
}

# =============================================================================
# Drawing
# =============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

proc pad {layer size x y} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Square pads that meet every surround rule on all four sides
proc via_stack {x y from to} {
    set order {li m1 m2 m3 m4 m5}
    for {set k [lsearch $order $from]} {$k < [lsearch $order $to]} {incr k} {
        switch [lindex $order $k] {
            li {pad li 0.29 $x $y; pad m1 0.29 $x $y; pad mcon 0.17 $x $y}
            m1 {pad m1 0.32 $x $y; pad m2 0.32 $x $y; pad via1 0.26 $x $y}
            m2 {pad m2 0.37 $x $y; pad m3 0.49 $x $y; pad via2 0.28 $x $y}
            m3 {pad m3 0.49 $x $y; pad m4 0.49 $x $y; pad via3 0.32 $x $y}
            m4 {pad m4 1.18 $x $y; pad m5 1.6 $x $y; pad via4 1.18 $x $y}
        }
    }
}

# metal3 riser joining metal2 tracks
proc riser {x args} {
    set ys [lsort -real $args]
    foreach y $ys {via_stack $x $y m2 m3}
    wire m3 0.3 $x [lindex $ys 0] $x [lindex $ys end]
}

proc place {cell inst x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [on_grid $x]um [on_grid $y]um
    identify $inst
}

proc tag {name layer x y {index 0}} {
    box values [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um \
        [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$index > 0} {port make $index}
}

# Port on a metal4 pad of SIZE um, on which the top cell lands a via4 from
# metal5
proc port_pad {name index x y {size 2.0}} {
    pad m4 $size $x $y
    tag $name m4 $x $y $index
}

# Tap ring 0.6 um wide, p (psd) or n (nsd, in an n-well), with li and metal1.
# Contacts stop 0.4 um short of the corners so that each strip is one box.
proc tap_ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}]  $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2  [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect li [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect m1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    set c1 [expr {$x1 + 0.215}]
    set c2 [expr {$x2 - 0.215}]
    set r1 [expr {$y1 + 0.215}]
    set r2 [expr {$y2 - 0.215}]
    foreach layer [list $cont mcon] {
        rect $layer [expr {$c1 + 0.4}] $r1 [expr {$c2 - 0.4}] [expr {$r1 + 0.17}]
        rect $layer [expr {$c1 + 0.4}] [expr {$r2 - 0.17}] [expr {$c2 - 0.4}] $r2
        rect $layer $c1 [expr {$r1 + 0.4}] [expr {$c1 + 0.17}] [expr {$r2 - 0.4}]
        rect $layer [expr {$c2 - 0.17}] [expr {$r1 + 0.4}] $c2 [expr {$r2 - 0.4}]
    }
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
}

# =============================================================================
# MOS rows
# =============================================================================

# Specs {inst cell gate drain source} of a matched group; each letter of the
# pattern names one cell and its nets
proc group {prefix pattern roles} {
    set specs {}
    set k 0
    foreach letter [split $pattern ""] {
        lappend specs ${prefix}$k {*}[dict get $roles $letter]
        incr k
    }
    return $specs
}

# Specs packed from x with 0.6 um between cells, as items {inst cell x g d s}
proc lay {x specs} {
    global size
    set items {}
    foreach {inst cell g d s} $specs {
        lassign $size($cell) x1 y1 x2 y2
        lappend items $inst $cell [expr {$x - $x1}] $g $d $s
        set x [expr {$x - $x1 + $x2 + 0.6}]
    }
    return $items
}

proc span {specs} {
    global size
    set w -0.6
    foreach {inst cell g d s} $specs {
        lassign $size($cell) x1 y1 x2 y2
        set w [expr {$w + $x2 - $x1 + 0.6}]
    }
    return $w
}

# One row of MOS cells in a tap ring whose outer bottom edge is y0. Gates go
# up to metal2 tracks above the row, sources and drains down to tracks below
# it, nearest slot first; the nets of one slot share it side by side. The
# ring's own supply is reached on metal1. Returns each track's height (gate
# tracks as g.NET) and extent (x.NET), and the ring's outer top.
proc mos_row {kind x1 x2 y0 gate_slots side_slots items} {
    set supply [expr {$kind eq "p" ? "VSS" : "VDD"}]
    set base [expr {$y0 + 1.2 + 0.8 * [llength $side_slots]}]
    set track [dict create]
    set k 0
    foreach slot $side_slots {
        foreach net $slot {dict set track $net [expr {$base - 0.8 - 0.8 * $k}]}
        incr k
    }

    # cells share the bottom of their diffusion columns
    set top -1e9
    foreach {inst cell x g d s} $items {
        set pins [mos_pins $cell]
        set y [expr {$base - [lindex [dict get $pins d] 0 1]}]
        place $cell $inst $x $y
        set top [expr {max($top, $y + [lindex [dict get $pins gate] 0 3])}]
        lappend placed $inst $cell $x $y $g $d $s
    }
    set k 0
    foreach slot $gate_slots {
        foreach net $slot {dict set track g.$net [expr {$top + 1.0 + 0.8 * $k}]}
        incr k
    }
    set y_top [expr {$top + 1.0 + 0.8 * ($k - 1) + 1.2}]
    tap_ring $kind $x1 $y0 $x2 $y_top

    # stubs: gates from the joined gate strips, every diffusion column
    set reach [dict create]
    foreach {inst cell x y g d s} $placed {
        set pins [mos_pins $cell]
        set gates [dict get $pins gate]
        lassign [lindex $gates 0] gx1 gy1 gx2 gy2
        set gx2 [lindex $gates end 2]
        rect m1 [expr {$x + $gx1}] [expr {$y + $gy1}] [expr {$x + $gx2}] [expr {$y + $gy2}]
        set stubs [list [expr {$x + ($gx1 + $gx2) / 2}] [expr {$y + $gy2}] g.$g [expr {$y_top - 0.3}]]
        foreach role {d s} net [list $d $s] {
            foreach column [dict get $pins $role] {
                lassign $column cx1 cy1 cx2
                lappend stubs [expr {$x + ($cx1 + $cx2) / 2}] [expr {$y + $cy1}] $net [expr {$y0 + 0.3}]
            }
        }
        foreach {sx sy net ring} $stubs {
            if {$net in [list $supply g.$supply]} {
                wire m1 0.23 $sx $sy $sx $ring
                continue
            }
            set ty [dict get $track $net]
            wire m1 0.23 $sx $sy $sx $ty
            via_stack $sx $ty m1 m2
            dict lappend reach $net $sx
        }
    }

    # tracks
    dict for {net xs} $reach {
        set xs [lsort -real $xs]
        set y [dict get $track $net]
        wire m2 0.32 [lindex $xs 0] $y [lindex $xs end] $y
        dict set track x.$net [list [lindex $xs 0] [lindex $xs end]]
    }
    dict set track top $y_top
    return $track
}

proc at {row net} {return [dict get [set ::$row] $net]}
proc from {row net} {return [lindex [dict get [set ::$row] x.$net] 0]}
proc upto {row net} {return [lindex [dict get [set ::$row] x.$net] 1]}

# track extension
proc reach {row net x} {
    set y [at $row $net]
    wire m2 0.32 [expr {min($x, [from $row $net])}] $y [expr {max($x, [upto $row $net])}] $y
}

# =============================================================================
# Passives
# =============================================================================

# Snakes are turned by 180 degrees so that both ends are on top. The
# generator leaves the ends bare on li, so mcon and metal1 are added here.
# Returns the centres of the two ends, left first.
proc snake {cell inst x y} {
    place $cell $inst $x $y 180
    set ends {}
    foreach head [pieces $cell xpolycontact] {
        lassign $head a b c d
        set xc [expr {$x - ($a + $c) / 2}]
        rect mcon [expr {$xc - 0.095}] [expr {$y - $d + 0.09}] [expr {$xc + 0.095}] [expr {$y - $b - 0.085}]
        rect m1 [expr {$xc - 0.125}] [expr {$y - $d + 0.03}] [expr {$xc + 0.125}] [expr {$y - $b - 0.025}]
        lappend ends [list $xc [expr {$y - ($b + $d) / 2}]]
    }
    return [lsort -real -index 0 $ends]
}

# Straight resistor placed at (x, y), upright or turned by 90 degrees. The
# generator contacts both ends on metal1 itself, so unlike snake nothing is
# added. Returns the centres of the two ends, the lower or the left first.
proc resistor {cell inst x y {orient 0}} {
    place $cell $inst $x $y $orient
    set ends {}
    foreach head [pieces $cell xpolycontact] {
        lassign $head a b c d
        set u [expr {($a + $c) / 2}]
        set v [expr {($b + $d) / 2}]
        if {$orient == 90} {
            lappend ends [list [expr {$x + $v}] [expr {$y - $u}]]
        } else {
            lappend ends [list [expr {$x + $u}] [expr {$y + $v}]]
        }
    }
    return [lsort -real -index [expr {$orient == 90 ? 0 : 1}] $ends]
}

# MIM with its lower-left corner at (x, y). Returns the top plate and the
# bottom plate's strip on metal4, and the whole bottom plate on metal3.
proc mim {cell inst x y} {
    global size
    lassign $size($cell) x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    place $cell $inst $dx $dy
    lassign [lmap piece [pieces $cell metal4] {
        lassign $piece a b c d
        list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]
    }] top strip
    return [dict create top $top strip $strip \
        plate [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]]
}

proc bound {cell k} {return [lindex $::size($cell) $k]}
proc side {cap part k} {return [lindex [dict get $cap $part] $k]}
proc mid_x {cap part} {return [expr {([side $cap $part 0] + [side $cap $part 2]) / 2}]}
proc mid_y {cap part} {return [expr {([side $cap $part 1] + [side $cap $part 3]) / 2}]}


# =============================================================================
# Kit devices
# =============================================================================

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nstd sky130_fd_pr__nfet_01v8
set rpo  sky130_fd_pr__res_high_po_0p35
set mim  sky130_fd_pr__cap_mim_m3_1

# =============================================================================
# Output
# =============================================================================

# Magic stamps the library and every cell with the time of writing. The
# stamps are cleared so that every run writes the same file.
proc clear_stamps {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    for {set i 0} {$i < [string length $data]} {incr i $length} {
        binary scan $data @${i}SuSu length type
        if {$length == 0} break
        if {$type == 0x0102 || $type == 0x0502} {
            set data [string replace $data [expr {$i + 4}] [expr {$i + 27}] [binary format x24]]
        }
    }
    set fh [open $path wb]
    puts -nonewline $fh $data
    close $fh
}

# Saves the current cell and writes its GDS into build/layout, and with
# "lef" its abstract, in which all but the pins is obstruction. Then quits.
proc finish {args} {
    global build top
    select top cell
    set here [pwd]
    cd $build
    save $top
    gds write $top.gds
    if {"lef" in $args} {
        lef write -hide
    }
    cd $here
    clear_stamps $build/$top.gds
    quit -noprompt
}
