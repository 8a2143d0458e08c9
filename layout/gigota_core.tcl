# =============================================================================
# gigota_core.tcl          layout of the gigota analog core
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]
begin gigota_core

# =============================================================================
# Devices
# =============================================================================

# MTC is drawn as twice the schematic's fingers at half their width (20 um
# instead of 40 um), which keeps the lower NMOS row near the height of the
# others.
set ota1_load      [mos $plvt 12   2   4]
set ota1_load_dmy  [mos $plvt 12   2   1]
set ota1_feed      [mos $plvt 8    2   4]
set ota1_feed_dmy  [mos $plvt 8    2   1]
set ota1_mpr       [mos $plvt 16   4   4]
set ota1_cascode   [mos $nlvt 5    0.5 3]
set cascode_dmy    [mos $nlvt 5    0.5 1]
set ota1_input     [mos $nlvt 2.6  1   1]
set ota1_mr        [mos $nlvt 1.1  3   1]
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
    A [list $ota1_load pload lp VDD] B [list $ota1_load pload ln VDD]]] \
    [group ota1_ms DABBAD [dict create D [list $ota1_feed_dmy VDD VDD VDD] \
    A [list $ota1_feed pload xa1 VDD] B [list $ota1_feed pload xb1 VDD]]]]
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
    {{ad2 pload adc} {pl pcmfb}} {{lp outp adc} {ncas ad2} {ln outn pcmfb} {pl xb1} {xa1}} \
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

# pair drains to cascode sources and their feeds
set x [expr {[from n2 xb1] + 1.8}]
reach n1 xb1 $x
reach p xb1 $x
riser $x [at n2 xb1] [at n1 xb1] [at p xb1]
set x [expr {[upto n2 xa1] - 0.4}]
reach n1 xa1 $x
reach p xa1 $x
riser $x [at n2 xa1] [at n1 xa1] [at p xa1]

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

# Pads reached from below by the top cell's metal5 stand in columns at least
# 4 um apart.
set x_cm [expr {[from n1 g.cmg] + 12.42}]

# ground and supply from the tap rings' left ends
via_stack 2.0 0.3 m1 m4
via_stack 2.0 [expr {[at p top] - 0.3}] m1 m4

# pads on the metal2 tracks
foreach {net row x y} [list \
    inp   n2 [from n2 g.inp] [expr {[at n2 g.inp] - 1.0}] \
    inn   n2 [upto n2 g.inn] [expr {[at n2 g.inn] + 1.0}] \
    tail2 n1 100.0           [expr {[at n1 tail2] - 1.0}] \
    pload p  88.0            [expr {[at p g.pload] - 1.0}] \
    lcmg  n1 [from n1 g.lcmg] [expr {[at n1 g.lcmg] + 1.0}] \
    cmg   n1 $x_cm           [expr {[at n1 g.cmg] + 1.0}]] {
    set track [expr {$net in {inp inn lcmg cmg pload} ? "g.$net" : $net}]
    via_stack $x [at $row $track] m2 m4
}

# outputs from their risers, 1.35 um to each side
set y_pad 40.0
via_stack $xp $y_pad m3 m4
via_stack $xn $y_pad m3 m4
wire m4 0.5 [expr {$xp - 2.5}] $y_pad $xp $y_pad
wire m4 0.5 $xn $y_pad [expr {$xn + 2.5}] $y_pad

# sense node of the output loop, out to the right of the CMFB sense pair
wire m4 0.3 [lindex $cms_b 0] $y_cms $x_cm $y_cms

set index 1
foreach {name x y} [list \
    INP   [from n2 g.inp]              [expr {[at n2 g.inp] - 1.0}] \
    INN   [upto n2 g.inn]              [expr {[at n2 g.inn] + 1.0}] \
    OUTP  [expr {$xp - 2.5}]           $y_pad \
    OUTN  [expr {$xn + 2.5}]           $y_pad \
    VCM   60.0                         [expr {$y_vcm + 1.0}] \
    TAILG 132.0                        [expr {$y_tailg + 1.0}] \
    TAILC 108.4                        [expr {$y_tailc - 1.0}] \
    PLOAD 88.0                         [expr {[at p g.pload] - 1.0}] \
    NBIAS 92.0                         [expr {$y_nbias - 1.0}] \
    TAIL2 100.0                        [expr {[at n1 tail2] - 1.0}] \
    LCMS  [lindex $ota2_lcms_b 0]      [expr {$y_lcms + 1.0}] \
    LCMG  [from n1 g.lcmg]             [expr {[at n1 g.lcmg] + 1.0}] \
    CMS   $x_cm                        [expr {$y_cms + 1.0}] \
    CMG   $x_cm                        [expr {[at n1 g.cmg] + 1.0}] \
    PCMFB $x_pc                        $y_pc \
    VDD   2.0                          [expr {[at p top] - 1.0}] \
    VSS   2.0                          1.3] {
    port_pad $name $index $x $y
    incr index
}
tag lp    m2 [from p lp]      [at p lp]
tag ln    m2 [from p ln]      [at p ln]
tag ncas  m2 [from n1 g.ncas] [at n1 g.ncas]

finish
