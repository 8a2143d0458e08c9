# =============================================================================
# gigota_bias.tcl          layout of the gigota bias cell
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]
begin gigota_bias

# =============================================================================
# Devices
# =============================================================================

# MCI and MCP are drawn in 20 um fingers (nf=16 in the schematic), which
# makes their row about as wide as the rows of MNR's halves.
set cascode        [mos $nstd 20   0.5 1]
set input          [mos $nstd 5    1   1]
set nref_half      [mos $nstd 8    16  3]
set nbias_diode    [mos $nstd 4    2   1]
set load_diode     [mos $plvt 16   2   16]
set mirror         [mos $plvt 2    1   1]
set res_bias       [device sky130_fd_pr__res_high_po_1p41 {l 3.5 nx 1 snake 0 guard 0}]

# =============================================================================
# Groups
# =============================================================================

# Both mirrors are interdigitated finger by finger and mirrored about the
# middle, so that each pair shares its centroid.
set inputs [group mb DABABABABBABABABAD [dict create D [list $input VSS VSS VSS] \
    A [list $input TAILG yi VSS] B [list $input TAILG yp VSS]]]
set cascodes [group mc DABABABABABABABABBABABABABABABABAD [dict create \
    D [list $cascode VSS VSS VSS] \
    A [list $cascode IBE TAILG yi] B [list $cascode IBE PLOAD yp]]]
set mirrors [group mp DABD [dict create D [list $mirror VDD VDD VDD] \
    A [list $mirror pb pb VDD] B [list $mirror pb NBIAS VDD]]]

# MNR is split into two cells of three fingers, one in each lower row.
set nref_a [list mnr_a $nref_half NREF pb VSS]
set nref_b [list mnb $nbias_diode NBIAS NBIAS VSS  mnr_b $nref_half NREF pb VSS]

# =============================================================================
# Floorplan
# =============================================================================

set x_left  1.8
set x_right [expr {$x_left + [span $cascodes] + 1.8}]

# rows from the bottom: MNR halves, input mirror, cascodes, PMOS loads
set n1 [mos_row p 0 $x_right 0 {{NREF}} {{pb}} [lay $x_left $nref_a]]
set n2 [mos_row p 0 $x_right [expr {[at n1 top] - 0.6}] {{NREF NBIAS}} {{pb NBIAS}} \
    [lay $x_left $nref_b]]
set n3 [mos_row p 0 $x_right [expr {[at n2 top] - 0.6}] {{TAILG}} {{yi} {yp}} \
    [lay $x_left $inputs]]
set n4 [mos_row p 0 $x_right [expr {[at n3 top] - 0.6}] {{IBE}} {{yi} {yp} {TAILG} {PLOAD}} \
    [lay $x_left $cascodes]]
set p [mos_row n 0 $x_right [expr {[at n4 top] + 1.5}] {{pb PLOAD}} {{pb PLOAD} {NBIAS}} \
    [concat [lay $x_left $mirrors] [lay [expr {$x_left + [span $mirrors] + 1.5}] \
        [list mpd $load_diode PLOAD PLOAD VDD]]]]

set y_top [at p top]
set y_pad [expr {$y_top - 1.0}]

# =============================================================================
# Input mirror and cascodes
# =============================================================================

# bias resistor right of MNR's lower half, IBE end on top
set x_rb [expr {$x_right - 6.6}]
set y_rb [expr {[at n1 top] / 2}]
lassign [resistor $res_bias rb $x_rb $y_rb] rb_low rb_high

# cascode sources to the mirror drains
foreach {net x} [list yi [expr {$x_left + 9.0}] yp [expr {$x_left + 11.0}]] {
    reach n3 $net $x
    riser $x [at n3 $net] [at n4 $net]
}

# IBE: resistor top end, cascode gates, pad
lassign $rb_high x y
via_stack $x $y m1 m2
riser $x $y [at n4 g.IBE] $y_pad
set x_ibe $x

# TAILG: resistor bottom end, mirror gates, cascode drains, pad
set x_tailg [expr {$x_right - 2.6}]
lassign $rb_low x y
via_stack $x $y m1 m2
wire m2 0.32 $x $y $x_tailg $y
reach n3 g.TAILG $x_tailg
reach n4 TAILG $x_tailg
riser $x_tailg $y [at n3 g.TAILG] [at n4 TAILG] $y_pad

# =============================================================================
# Load and amplifier bias
# =============================================================================

# PLOAD: cascode copy drains, load diode
set x_pload [expr {[from p g.PLOAD] + 4.0}]
reach p PLOAD $x_pload
reach p g.PLOAD $x_pload
riser $x_pload [at n4 PLOAD] [at p PLOAD] [at p g.PLOAD] $y_pad

# NREF: both MNR halves
set x_nref [expr {[from n1 g.NREF] + 1.6}]
reach n1 g.NREF $x_nref
reach n2 g.NREF $x_nref
riser $x_nref [at n1 g.NREF] [at n2 g.NREF] $y_pad

# pb: MNR drains, PMOS mirror
set x_pb [expr {$x_left + 5.2}]
reach p pb $x_pb
riser $x_pb [at n1 pb] [at n2 pb] [at p pb] [at p g.pb]

# NBIAS: diode, mirror output, pad
set x_nbias [expr {$x_left + 1.2}]
reach n2 NBIAS $x_nbias
reach n2 g.NBIAS $x_nbias
reach p NBIAS $x_nbias
riser $x_nbias [at n2 NBIAS] [at n2 g.NBIAS] [at p NBIAS] $y_pad

# =============================================================================
# Ports
# =============================================================================

# Supply pads sit on the tap rings at both ends, VDD on the PMOS ring and
# VSS on the cascode row's.
set x_far   [expr {$x_right - 1.0}]
set y_vdd   [expr {[at p PLOAD] - 0.4}]
set y_vss   [expr {([at n4 top] + [at n3 top]) / 2}]
foreach x [list 0.3 [expr {$x_right - 0.3}]] {
    foreach y [list $y_vdd $y_vss] {
        via_stack $x [expr {$y - 0.5}] m1 m4
        via_stack $x [expr {$y + 0.5}] m1 m4
    }
}
foreach x [list $x_ibe $x_tailg $x_pload $x_nref $x_nbias] {
    via_stack $x $y_pad m3 m4
}

set order {IBE NREF TAILG PLOAD NBIAS VDD VSS}
foreach {name x y} [list \
    IBE   $x_ibe    $y_pad \
    NREF  $x_nref   $y_pad \
    TAILG $x_tailg  $y_pad \
    PLOAD $x_pload  $y_pad \
    NBIAS $x_nbias  $y_pad \
    VDD   1.0       $y_vdd \
    VDD   $x_far    $y_vdd \
    VSS   1.0       $y_vss \
    VSS   $x_far    $y_vss] {
    pad m4 2.0 $x $y
    tag $name m4 $x $y [expr {[lsearch $order $name] + 1}]
}

finish
