# =============================================================================
# gigota_core.tcl          layout of the gigota analog core
# =============================================================================

set build build/layout
file mkdir $build
drc off
cellname create gigota_core
load gigota_core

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
    load gigota_core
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
    set order {li m1 m2 m3 m4}
    for {set k [lsearch $order $from]} {$k < [lsearch $order $to]} {incr k} {
        switch [lindex $order $k] {
            li {pad li 0.29 $x $y; pad m1 0.29 $x $y; pad mcon 0.17 $x $y}
            m1 {pad m1 0.32 $x $y; pad m2 0.32 $x $y; pad via1 0.26 $x $y}
            m2 {pad m2 0.37 $x $y; pad m3 0.49 $x $y; pad via2 0.28 $x $y}
            m3 {pad m3 0.49 $x $y; pad m4 0.49 $x $y; pad via3 0.32 $x $y}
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
# Devices
# =============================================================================

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nstd sky130_fd_pr__nfet_01v8
set rpo  sky130_fd_pr__res_high_po_0p35
set mim  sky130_fd_pr__cap_mim_m3_1

# MTC is drawn as twice the schematic's fingers at half their width (20 um
# instead of 40 um), which keeps the lower NMOS row near the height of the
# others.
set ota1_load      [mos $plvt 10   2   4]
set ota1_load_dmy  [mos $plvt 10   2   1]
set ota1_mpr       [mos $plvt 8    2   2]
set ota1_cascode   [mos $nlvt 5    0.5 2]
set cascode_dmy    [mos $nlvt 5    0.5 1]
set ota1_input     [mos $nlvt 2.6  1   1]
set ota1_mr        [mos $nlvt 0.5  2   1]
set ota1_mtc       [mos $nstd 20   0.5 22]
set ota1_mtb       [mos $nstd 5    1   11]
set ota1_mto       [mos $nstd 1    2   1]
set ota2_load      [mos $plvt 6.4  2   4]
set ota2_load_dmy  [mos $plvt 6.4  2   1]
set ota2_mirror    [mos $plvt 2    2   1]
set ota2_amp       [mos $nlvt 0.5  8   1]
set ota2_mat       [mos $nstd 0.7  2   1]
set ota2_pair      [mos $nlvt 3.1  2.5 1]
set unit           [mos $nlvt 1.6  1   1]
set ota3_load      [mos $plvt 21   4   4]
set ota3_load_dmy  [mos $plvt 21   4   1]
set ota3_cascode   [mos $nlvt 5    0.5 6]
set ota3_mtc       [mos $nstd 20   0.5 32]
set ota3_mtb       [mos $nstd 5    1   16]
set ota3_mto       [mos $nstd 1.6  2   1]
set cmfb_mirror    [mos $plvt 4    2   1]
set cmfb_amp       [mos $nlvt 2    4   1]
set cmfb_mat       $ota1_mto

# Snake lengths are set so that the extracted l is 215.01 and 2190.11 um:
# the end contacts take 2.16 um each out of the drawn length, the bends add
# some back.
set res_215        [device $rpo {l 27.195 nx 8  snake 1 guard 0}]
set res_2190       [device $rpo {l 27.3   nx 80 snake 1 guard 0}]
set mim_8          [device $mim {w 8  l 8}]
set mim_7          [device $mim {w 7  l 7}]
set mim_24         [device $mim {w 24 l 24}]

# =============================================================================
# Groups
# =============================================================================

# PMOS row
set ota2_loads [group ota2_mp DABBAD [dict create D [list $ota2_load_dmy VDD VDD VDD] \
    A [list $ota2_load pl lp VDD] B [list $ota2_load pl ln VDD]]]
set ota2_mirrors [group ota2_map DABBAD [dict create D [list $ota2_mirror VDD VDD VDD] \
    A [list $ota2_mirror ad2 ad2 VDD] B [list $ota2_mirror ad2 pl VDD]]]
set ota1_loads [concat [list ota1_mpr $ota1_mpr pload ncas VDD] \
    [group ota1_mp DABBAD [dict create D [list $ota1_load_dmy VDD VDD VDD] \
    A [list $ota1_load pload lp VDD] B [list $ota1_load pload ln VDD]]]]
set ota3_loads [group ota3_mp DABBAD [dict create D [list $ota3_load_dmy VDD VDD VDD] \
    A [list $ota3_load pcmfb outp VDD] B [list $ota3_load pcmfb outn VDD]]]
set cmfb_mirrors [group cmfb_map DABBAD [dict create D [list $cmfb_mirror VDD VDD VDD] \
    A [list $cmfb_mirror adc adc VDD] B [list $cmfb_mirror adc pcmfb VDD]]]

# upper NMOS row

# OTA2's amplifier pair is one 0.5 um finger, too narrow to split into
# halves, so A and B stand side by side between dummies.
set ota2_amps [concat [group ota2_ma DABD [dict create D [list $ota2_amp VSS VSS VSS] \
    A [list $ota2_amp lcmg ad2 as2] B [list $ota2_amp vcm2 pl as2]]] \
    [list ota2_mat $ota2_mat nbias2 as2 VSS]]
set ota1_cascodes [group ota1_mc DABBAD [dict create D [list $cascode_dmy VSS VSS VSS] \
    A [list $ota1_cascode ncas lp xa1] B [list $ota1_cascode ncas ln xb1]]]

# OTA2's diode pair, two fingers a side, between OTA1's cascodes and OTA3's
# units so that L stays short
set ota2_pairs [group ota2_m2 DABBAD [dict create D [list $ota2_pair VSS VSS VSS] \
    A [list $ota2_pair lp lp tail2] B [list $ota2_pair ln ln tail2]]]

# Five units a side have no mirror-symmetric order, so the units sit at
# offsets -5, -2, 1, 2, 4 (a) and -4, -3, -1, 3, 5 (b) about a middle dummy.
set units [group unit DabbabDaababD [dict create D [list $unit VSS VSS VSS] \
    a [list $unit lp xa3 s3] b [list $unit ln xb3 s3]]]
set ota3_cascodes [group ota3_mc DABBAD [dict create D [list $cascode_dmy VSS VSS VSS] \
    A [list $ota3_cascode ncas outp xa3] B [list $ota3_cascode ncas outn xb3]]]
set cmfb_amps [concat [group cmfb_ma DABBAD [dict create D [list $cmfb_amp VSS VSS VSS] \
    A [list $cmfb_amp cmg adc asc] B [list $cmfb_amp vcmc pcmfb asc]]] \
    [list cmfb_mat $cmfb_mat nbiasc asc VSS]]

# lower NMOS row
set ota1_inputs [concat [group ota1_m1 DABBAD [dict create D [list $ota1_input VSS VSS VSS] \
    A [list $ota1_input inp xa1 s1] B [list $ota1_input inn xb1 s1]]] \
    [list ota1_mr $ota1_mr ncasg ncasd s1  ota1_mto $ota1_mto nbias1 s1 VSS]]
set tails [list ota1_mtc $ota1_mtc tailc1 s1 t1  ota1_mtb $ota1_mtb tailg1 t1 VSS \
    ota3_mtb $ota3_mtb tailg3 t3 VSS  ota3_mtc $ota3_mtc tailc3 s3 t3 \
    ota3_mto $ota3_mto nbias3 s3 VSS]

# =============================================================================
# Floorplan
# =============================================================================

# columns, set by the PMOS row
set x_mirror  1.8
set x_ota2    [expr {$x_mirror + [span $ota2_mirrors] + 1.5}]
set x_ota1    [expr {$x_ota2 + [span $ota2_loads] + 1.5}]
set x_ota3    [expr {$x_ota1 + [span $ota1_loads] + 1.5}]
set x_cmfb    [expr {$x_ota3 + [span $ota3_loads] + 1.5}]
set x_right   [expr {$x_cmfb + [span $cmfb_mirrors] + 1.8}]
set x_c1      [expr {$x_ota1 + 2.0}]
set x_amp2    [expr {$x_c1 - 1.5 - [span $ota2_amps]}]
set band_top  30.4

# passives band: OTA2 sense pair, CMFB Miller pair, CMFB sense pair
set y_mid [expr {1.6 + [bound $res_215 3]}]
set x_ra2 [expr {14.5 - [bound $res_215 0]}]
set x_rb2 [expr {$x_ra2 + [bound $res_215 2] - [bound $res_215 0] + 1.2}]
lassign [snake $res_215 ota2_ra $x_ra2 $y_mid] ota2_lcms_a ota2_lp
lassign [snake $res_215 ota2_rb $x_rb2 $y_mid] ota2_ln ota2_lcms_b

# Unrelated metal3 keeps 1.34 um from a MIM (capm.11), so the Miller pair
# leaves a wider gap for the OUTP via.
set cmfb_cca [mim $mim_24 cmfb_cca 29.5 2.2]
set cmfb_ccb [mim $mim_24 cmfb_ccb [expr {[side $cmfb_cca plate 2] + 2.5}] 2.2]
set x_ra [expr {[side $cmfb_ccb plate 2] + 1.5 - [bound $res_2190 0]}]
set x_rb [expr {$x_ra + [bound $res_2190 2] - [bound $res_2190 0] + 1.5}]
set y_mid [expr {1.6 + [bound $res_2190 3]}]
lassign [snake $res_2190 cmfb_ra $x_ra $y_mid] cms_a outp_end
lassign [snake $res_2190 cmfb_rb $x_rb $y_mid] outn_end cms_b
tap_ring p 0 0 [expr {$x_rb + [bound $res_2190 2] + 1.2}] $band_top

# lower NMOS row: OTA1 input pair and tails, OTA3 tails
set items [concat [lay [expr {$x_c1 - 1.0}] $ota1_inputs] [lay [expr {$x_c1 + 22}] $tails]]
set n2_end [expr {[lindex $items end-3] + [bound $ota3_mto 2] + 1.8}]
set n2 [mos_row p [expr {$x_c1 - 2.8}] $n2_end [expr {$band_top - 0.6}] \
    {{inp ncasg nbias1 tailc1 tailg1 tailg3 tailc3 nbias3} {inn}} \
    {{s1 t3} {xa1 t1 s3} {xb1 ncasd}} $items]

# Upper NMOS row: CM amplifiers, cascodes and unit array. lp and ln, and
# outp and outn, are kept a slot apart to cut their coupling.
set n1 [mos_row p [expr {$x_amp2 - 1.8}] $x_right [expr {[at n2 top] - 0.6}] \
    {{vcm2 nbias2 lp vcmc nbiasc} {lcmg ncas cmg} {ln}} \
    {{ad2 lp adc} {as2 xa1 xa3 asc} {pl ln pcmfb} {tail2 outp} {xb1 xb3} {s3 outn}} \
    [concat [lay $x_amp2 $ota2_amps] [lay $x_c1 $ota1_cascodes] \
        [lay [set x_pair [expr {$x_c1 + [span $ota1_cascodes] + 1.5}]] $ota2_pairs] \
        [lay [set x_units [expr {$x_pair + [span $ota2_pairs] + 1.5}]] $units] \
        [lay [expr {$x_units + [span $units] + 1.5}] $ota3_cascodes] \
        [lay [expr {$x_right - 1.8 - [span $cmfb_amps]}] $cmfb_amps]]]

# PMOS row
set p [mos_row n 0 $x_right [expr {[at n1 top] + 1.5}] \
    {{ad2 pload adc} {pl pcmfb}} {{lp outp adc} {ncas ad2} {ln outn pcmfb} {pl}} \
    [concat [lay $x_mirror $ota2_mirrors] [lay $x_ota2 $ota2_loads] \
        [lay $x_ota1 $ota1_loads] [lay $x_ota3 $ota3_loads] [lay $x_cmfb $cmfb_mirrors]]]

# =============================================================================
# OTA1
# =============================================================================

# cascode bias: MPR drain, cascode gates, MR diode
riser [expr {[from n1 g.ncas] + 0.1}] [at n1 g.ncas] [at p ncas]
set x [from n2 g.ncasg]
reach n2 ncasd $x
riser $x [at n2 ncasd] [at n2 g.ncasg] [at n1 g.ncas]

# pair drains to cascode sources
riser [expr {[from n2 xb1] + 1.8}] [at n2 xb1] [at n1 xb1]
riser [expr {[upto n2 xa1] - 0.4}] [at n2 xa1] [at n1 xa1]

# L nets: load drains, cascode drains, unit gates, over OTA2's pair
foreach {net x} [list lp [expr {$x_pair + 6.3}] ln [expr {$x_pair + 8.3}]] {
    reach n1 $net $x
    reach n1 g.$net $x
    reach p $net $x
    riser $x [at n1 $net] [at n1 g.$net] [at p $net]
}

# tail biases on metal4, shared with OTA3
set y_tailc [expr {[at n2 g.inp] - 4.8}]
set y_tailg [expr {[at n2 g.inp] - 4.0}]
foreach {net y} [list tailc1 $y_tailc tailc3 $y_tailc tailg1 $y_tailg tailg3 $y_tailg] {
    riser [from n2 g.$net] [at n2 g.$net] $y
    via_stack [from n2 g.$net] $y m3 m4
}
wire m4 0.3 [from n2 g.tailc1] $y_tailc [from n2 g.tailc3] $y_tailc
wire m4 0.3 [from n2 g.tailg1] $y_tailg [from n2 g.tailg3] $y_tailg

# =============================================================================
# OTA2 and its CM loop
# =============================================================================

# amplifier outputs to the mirror and the load gates
set x [expr {[from p ad2] + 1.2}]
reach n1 ad2 $x
riser $x [at n1 ad2] [at p ad2] [at p g.ad2]
set x [expr {[from p pl] + 0.7}]
reach n1 pl $x
reach p g.pl $x
riser $x [at n1 pl] [at p pl] [at p g.pl]

# compensation capacitors below the upper NMOS row, either side of the L
# risers
set ota2_cca [mim $mim_8 ota2_cca 2.6 32.0]
set ota2_ccb [mim $mim_8 ota2_ccb [expr {[lindex $ota2_ln 0] + 2.0}] 32.0]

# lp and ln: sense ends up to the load drains
foreach {net end} [list lp $ota2_lp ln $ota2_ln] {
    lassign $end x y
    via_stack $x $y m1 m3
    reach p $net $x
    riser $x $y [at p $net]
}

# lcms: both outer sense ends and the bottom plates. The capacitors go to
# the sense node, not to L, so that L carries no compensation load.
set y_lcms 25.0
lassign $ota2_lcms_b xb yb
foreach {x y} [concat $ota2_lcms_a $ota2_lcms_b] {
    via_stack $x $y m1 m3
    via_stack $x $y_lcms m3 m4
    wire m3 0.3 $x $y_lcms $x $y
}
wire m4 0.3 [lindex $ota2_lcms_a 0] $y_lcms $xb $y_lcms
set y_plate [expr {[side $ota2_cca plate 1] + 0.5}]
foreach x [list [lindex $ota2_lcms_a 0] $xb] {
    wire m3 0.3 $x $y_lcms $x $y_plate
}
wire m3 0.3 [lindex $ota2_lcms_a 0] $y_plate [expr {[side $ota2_cca plate 2] - 0.3}] $y_plate

# pl: both Miller top plates
set y_pl 46.0
riser 24.5 [at p g.pl] $y_pl
via_stack 24.5 $y_pl m3 m4
wire m4 0.3 [mid_x $ota2_cca top] $y_pl [mid_x $ota2_ccb top] $y_pl
wire m4 0.3 24.5 $y_pl [mid_x $ota2_ccb top] $y_pl
foreach cap [list $ota2_cca $ota2_ccb] {
    wire m4 0.3 [mid_x $cap top] $y_pl [mid_x $cap top] [expr {[side $cap top 3] - 0.2}]
}

# =============================================================================
# OTA3
# =============================================================================

# unit array sources to the tail cascode
set x [expr {[upto n2 t1] + 1.8}]
reach n2 s3 $x
reach n1 s3 $x
riser $x [at n2 s3] [at n1 s3]

# outputs: sense ends up through both NMOS rows to the loads
set y_outp 25.0
set y_outn 23.4
foreach {net end y} [list outp $outp_end $y_outp outn $outn_end $y_outn] {
    lassign $end x y_end
    reach n1 $net $x
    reach p $net $x
    via_stack $x $y_end m1 m3
    riser $x $y [at n1 $net] [at p $net]
    via_stack $x $y m3 m4
}
set xp [lindex $outp_end 0]
set xn [lindex $outn_end 0]

# =============================================================================
# CMFB
# =============================================================================

# Miller bottom plates: OUTN meets the strip of CCB on metal4, OUTP passes
# under CCB on metal2 to the gap between the plates
wire m4 0.3 [mid_x $cmfb_ccb strip] $y_outn $xn $y_outn
set x [expr {[side $cmfb_ccb plate 2] + 0.8}]
set xg [expr {[side $cmfb_cca plate 2] + 0.2}]
wire m4 0.3 $x $y_outp $xp $y_outp
via_stack $x $y_outp m2 m4
wire m2 0.3 $xg $y_outp $x $y_outp
via_stack $xg $y_outp m2 m3

# sense node: both outer ends
set y_cms 24.2
foreach {x y} [concat $cms_a $cms_b] {
    via_stack $x $y m1 m3
    wire m3 0.3 $x $y_cms $x $y
    via_stack $x $y_cms m3 m4
}
wire m4 0.3 [lindex $cms_a 0] $y_cms [lindex $cms_b 0] $y_cms

# feed-forward capacitors, right of the lower NMOS row
set y_cf [expr {$band_top + 1.9}]
set cmfb_cfa [mim $mim_7 cmfb_cfa [expr {$n2_end + 2.0}] $y_cf]
set cmfb_cfb [mim $mim_7 cmfb_cfb [expr {[side $cmfb_cfa plate 2] + 1.5}] $y_cf]
set y [mid_y $cmfb_cfa plate]
via_stack $xp $y m3 m4
wire m4 0.3 $xp $y [expr {[side $cmfb_cfa top 0] + 0.5}] $y
set y_low [expr {$band_top + 0.8}]
set xt [mid_x $cmfb_cfb top]
via_stack $xn $y_low m3 m4
wire m4 0.3 $xn $y_low $xt $y_low
wire m4 0.3 $xt $y_low $xt [expr {[side $cmfb_cfb top 1] + 0.2}]
set x [expr {[side $cmfb_cfb plate 2] + 1.2}]
wire m3 0.5 [expr {[side $cmfb_cfa plate 2] - 0.2}] $y [expr {[side $cmfb_cfb plate 0] + 0.2}] $y
wire m3 0.3 [expr {[side $cmfb_cfb plate 2] - 0.2}] $y $x $y
wire m3 0.3 $x $y $x $y_cms
via_stack $x $y_cms m3 m4

# error amplifier output: OTA3 load gates, mirror, Miller top plates. The
# CMFB's risers are placed from the CMFB mirror's column.
set x_pc [expr {$x_cmfb + 1.37}]
set y_pc 28.6
reach p g.pcmfb $x_pc
reach p pcmfb $x_pc
riser $x_pc $y_pc [at n1 pcmfb] [at p pcmfb] [at p g.pcmfb]
via_stack $x_pc $y_pc m3 m4
wire m4 0.3 [mid_x $cmfb_cca top] $y_pc $x_pc $y_pc
foreach cap [list $cmfb_cca $cmfb_ccb] {
    wire m4 0.3 [mid_x $cap top] $y_pc [mid_x $cap top] [expr {[side $cap top 3] - 0.2}]
}
riser [expr {$x_cmfb + 5.87}] [at n1 adc] [at p adc] [at p g.adc]

# amplifier reference and bias on metal4, over the upper NMOS row
set y_vcm [expr {[at n1 g.vcm2] - 4.4}]
set y_nbias [expr {[at n1 g.vcm2] - 5.2}]
reach n2 g.nbias3 [expr {[from n2 g.nbias3] + 1.9}]
foreach {row net x y} [list \
    n1 vcm2   [from n1 g.vcm2]                $y_vcm \
    n1 vcmc   [expr {$x_cmfb + 3.67}]         $y_vcm \
    n1 nbias2 [from n1 g.nbias2]              $y_nbias \
    n1 nbiasc [from n1 g.nbiasc]              $y_nbias \
    n2 nbias1 [from n2 g.nbias1]              $y_nbias \
    n2 nbias3 [expr {[from n2 g.nbias3] + 1.9}] $y_nbias] {
    riser $x [at $row g.$net] $y
    via_stack $x $y m3 m4
}
wire m4 0.3 [from n1 g.vcm2] $y_vcm [expr {$x_cmfb + 3.67}] $y_vcm
wire m4 0.3 [from n1 g.nbias2] $y_nbias [from n1 g.nbiasc] $y_nbias

# =============================================================================
# Ports and probed nets
# =============================================================================

set index 1
foreach {name layer x y} [list \
    INP   m2 [from n2 g.inp]         [at n2 g.inp] \
    INN   m2 [from n2 g.inn]         [at n2 g.inn] \
    OUTP  m3 $xp                     [at n1 top] \
    OUTN  m3 $xn                     [at n1 top] \
    VCM   m4 [from n1 g.vcm2]        $y_vcm \
    TAILG m4 [from n2 g.tailg1]      $y_tailg \
    TAILC m4 [from n2 g.tailc1]      $y_tailc \
    PLOAD m2 [from p g.pload]        [at p g.pload] \
    NBIAS m4 [from n2 g.nbias1]      $y_nbias \
    TAIL2 m2 [from n1 tail2]         [at n1 tail2] \
    LCMS  m4 [lindex $ota2_lcms_b 0] $y_lcms \
    LCMG  m2 [from n1 g.lcmg]        [at n1 g.lcmg] \
    CMS   m4 [lindex $cms_b 0]       $y_cms \
    CMG   m2 [from n1 g.cmg]         [at n1 g.cmg] \
    VDD   m1 2.0                     [expr {[at n1 top] + 1.8}] \
    VSS   m1 2.0                     0.3] {
    tag $name $layer $x $y $index
    incr index
}
tag lp    m2 [from p lp]      [at p lp]
tag ln    m2 [from p ln]      [at p ln]
tag pcmfb m3 $x_pc            [expr {[at p pcmfb] + 2.0}]
tag ncas  m2 [from n1 g.ncas] [at n1 g.ncas]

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

select top cell
set here [pwd]
cd $build
save gigota_core
gds write gigota_core.gds
cd $here
clear_stamps $build/gigota_core.gds
quit -noprompt
