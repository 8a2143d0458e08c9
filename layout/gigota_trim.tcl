# =============================================================================
# gigota_trim.tcl          layout of the I_B2 trim array
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]
begin gigota_trim

# =============================================================================
# Devices
# =============================================================================

set unit     [mos $nstd 8 16 1]
set switch   [mos $nstd 1 0.15 1]
set res_ref [device $rpo {l 17 nx 1 snake 0 guard 0}]

# cascodes as one multi-finger device a leg
foreach {leg count} {in 6 base 34 4 16 3 8 2 4 1 2 0 1} {
    set cascode($leg) [mos $nstd 6 1 $count]
    set units($leg) $count
}

# =============================================================================
# Mirror array
# =============================================================================

# Seven rows of eleven unit slots between end dummies, the bottom row first.
# I is the input leg, B the base leg, 0 to 4 the bits and D a dummy. Every
# row is the reverse of its mirror row and the middle row is a palindrome,
# so every leg is point-symmetric about bit 0's unit and its centroid falls
# there. The legs were then shuffled by a short search that matches each
# leg's second moments about the centre to the whole array's, so that a
# bowl-shaped gradient moves every leg alike. The six spare slots are
# dummies at the ends of the outer and middle rows.
set patterns {
    DDB34BB2B4BDD
    DB4IBIB44BI3D
    D42BB3B3B4BBD
    DDB14B0B41BDD
    DBB4B3B3BB24D
    D3IB44BIBI4BD
    DDB4B2BB43BDD
}
set roles [dict create D [list $unit VSS VSS VSS] I [list $unit NREF low_in VSS] \
    B [list $unit NREF low_base VSS]]
foreach bit {0 1 2 3 4} {
    dict set roles $bit [list $unit NREF low_bit$bit VSS]
}
set drains {low_base low_bit4 low_in low_bit3 low_bit2 low_bit1 low_bit0}

# =============================================================================
# Cascodes and switches
# =============================================================================

# One group a leg: the cascode, then its switches. The switches are drawn as
# unit cells, because the generator staggers the gate contacts of a
# multi-finger 0.15 um device above and below, which mos_row cannot read.
set legs [dict create in [list mc_in $cascode(in) IREF NREF low_in]]
foreach {leg gate} {base VDD 4 TRIM4 3 TRIM3 2 TRIM2 1 TRIM1 0 TRIM0} {
    set name [expr {$leg eq "base" ? "base" : "bit$leg"}]
    dict set legs $leg [concat [list mc_$name $cascode($leg) IREF high_$name low_$name] \
        [group ms_${name}_ [string repeat S $units($leg)] \
            [dict create S [list $switch $gate TAIL high_$name]]]]
}

# =============================================================================
# Floorplan
# =============================================================================

set x_left   1.8
set x_right  [expr {$x_left + [span [group mm0_ [lindex $patterns 0] $roles]] + 1.8}]
set leg_gap  2.0

# Bottom row: reference resistor, then the legs from the input to bit 0, so
# that the IREF and TRIM pads fall in port order along the bottom edge.
set x [expr {$x_left + [bound $res_ref 3] - [bound $res_ref 1] + 1.5}]
set items {}
foreach leg {in base 4 3 2 1 0} {
    set specs [dict get $legs $leg]
    set items [concat $items [lay $x $specs]]
    set first($leg) $x
    set x [expr {$x + [span $specs] + ($leg eq "in" ? 0.6 : $leg_gap)}]
}
set cascodes [mos_row p 0 $x_right 0 {{IREF} {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} {VDD}} \
    {{low_in low_base low_bit4 low_bit3 low_bit2 low_bit1 low_bit0} \
     {NREF high_base high_bit4 high_bit3 high_bit2 high_bit1 high_bit0} {TAIL}} $items]

set y_res [expr {[at cascodes low_in] + 4.0}]
lassign [resistor $res_ref r1 [expr {$x_left - [bound $res_ref 1]}] $y_res 90] \
    iref_end nref_end

# mirror rows, bottom first, each sharing its lower ring strip
set y [expr {[at cascodes top] - 0.6}]
set rows {}
set k 0
foreach pattern $patterns {
    set row$k [mos_row p 0 $x_right $y {{NREF}} $drains \
        [lay $x_left [group mm${k}_ $pattern $roles]]]
    set y [expr {[at row$k top] - 0.6}]
    lappend rows row$k
    incr k
}
set y_top [at row6 top]

# =============================================================================
# Mirror drains
# =============================================================================

# one riser a leg, in its cascode's span, through every row that holds it
foreach {leg net} {in low_in base low_base 4 low_bit4 3 low_bit3 2 low_bit2 1 low_bit1 0 low_bit0} {
    set x [expr {$first($leg) + ([bound $cascode($leg) 2] - [bound $cascode($leg) 0]) / 2 + 0.4}]
    reach cascodes $net $x
    set ys [list [at cascodes $net]]
    foreach row $rows {
        if {[dict exists [set $row] x.$net]} {
            reach $row $net $x
            lappend ys [at $row $net]
        }
    }
    riser $x {*}$ys
}

# =============================================================================
# Reference
# =============================================================================

# NREF: resistor end, input cascode drains, every mirror gate, top pad
lassign $nref_end x y
via_stack $x $y m1 m3
reach cascodes NREF $x
set ys [list [at cascodes NREF] $y]
foreach row $rows {
    reach $row g.NREF $x
    lappend ys [at $row g.NREF]
}
riser $x {*}$ys
set x_nref $x
wire m3 0.3 $x [at row6 g.NREF] $x [expr {$y_top - 1.2}]

# IREF: resistor end, cascode gates, bottom pad
lassign $iref_end x y
via_stack $x $y m1 m3
reach cascodes g.IREF $x
via_stack $x [at cascodes g.IREF] m2 m3
wire m3 0.3 $x 1.2 $x [at cascodes g.IREF]
set x_iref $x

# =============================================================================
# Switches
# =============================================================================

# TAIL: switch drains up through the array to the top pad, from the middle
# of the base switches
set x_tail [expr {([from cascodes g.VDD] + [upto cascodes g.VDD]) / 2}]
via_stack $x_tail [at cascodes TAIL] m2 m3
wire m3 0.3 $x_tail [at cascodes TAIL] $x_tail [expr {$y_top - 1.2}]

# trim gates down to the bottom pads
foreach bit {4 3 2 1 0} {
    set x [expr {([from cascodes g.TRIM$bit] + [upto cascodes g.TRIM$bit]) / 2}]
    via_stack $x [at cascodes g.TRIM$bit] m2 m3
    wire m3 0.3 $x 1.2 $x [at cascodes g.TRIM$bit]
    set x_trim($bit) $x
}

# base switch gates out to both side pads
set y_vdd [at cascodes g.VDD]
reach cascodes g.VDD 1.2
reach cascodes g.VDD [expr {$x_right - 1.2}]
via_stack 1.2 $y_vdd m2 m3
via_stack [expr {$x_right - 1.2}] $y_vdd m2 m3

# =============================================================================
# Ports
# =============================================================================

# Every pad is 2.4 um square on metal4 for the via4 of the level above.
# The VSS pads sit on the rings' side strips, 3.6 um above the VDD pads.
set y_vss [expr {$y_vdd + 3.6}]
via_stack 0.3 $y_vss m1 m3
via_stack [expr {$x_right - 0.3}] $y_vss m1 m3
wire m3 0.49 0.3 $y_vss 1.2 $y_vss
wire m3 0.49 [expr {$x_right - 1.2}] $y_vss [expr {$x_right - 0.3}] $y_vss

set index 1
foreach {name x y} [list \
    IREF  $x_iref    1.2 \
    TRIM4 $x_trim(4) 1.2 \
    TRIM3 $x_trim(3) 1.2 \
    TRIM2 $x_trim(2) 1.2 \
    TRIM1 $x_trim(1) 1.2 \
    TRIM0 $x_trim(0) 1.2 \
    TAIL  $x_tail    [expr {$y_top - 1.2}] \
    NREF  $x_nref    [expr {$y_top - 1.2}] \
    VDD   1.2        $y_vdd \
    VSS   1.2        $y_vss] {
    via_stack $x $y m3 m4
    port_pad $name $index $x $y 2.4
    incr index
}
foreach {name index y} [list VDD 9 $y_vdd VSS 10 $y_vss] {
    via_stack [expr {$x_right - 1.2}] $y m3 m4
    port_pad $name $index [expr {$x_right - 1.2}] $y 2.4
}

finish
