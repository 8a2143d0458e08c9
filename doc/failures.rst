==============================================================================
Design failures
===============

Each failure met while building gigota is kept here with its cause and its
fix. Figures are from schematic netlists at the typical corner unless another
corner or the extracted core is named. Sections 1.7 to 1.12 come from the
repairs that followed the review of the first build, and sections 1.16 to
1.20 and attempts 4 to 6 of section 2 from the redesign of OTA2 that
followed the review of the drawn build. Section 5 comes from drawing the bias
cell, the trim array and the top cell.

1 Circuit
=========

1.1 OTA1 pair in triode with the cascode gate on VCM
----------------------------------------------------

The first cut tied OTA1's drain cascodes (nfet_01v8_lvt) to VCM. The
cascodes' VGS of 0.68 V, raised by body effect, left the input pair 0.12 V of
VDS, and gmT came out at 0.22 mS instead of about 0.45 mS. The cascode gate is
now made by a diode-connected device (MR) from the pair's own source node,
fed with I_BE/8 and sized at 16 times the cascode's current density, so the
pair's VDS tracks its overdrive over I_BE and corner.

1.2 Tail cascode gate left floating
-----------------------------------

The bias cell had a TAILC port that nothing inside drove, because the cascode
gate of the self-biased mirror is the IBE pin itself. Every tail cascode sat
at 0 V and OTA1 and OTA3 carried almost no current. The port was removed and
the top level takes TAILC from the IBE net.

1.3 gmT bent against I_BE
-------------------------

With both pairs near an overdrive of 0.3 V the current exponent of gmT was
1.12 from 25 to 50 uA and 0.96 from 50 to 100 uA, so the linearity row read
4.2 % at tt and 5.6 % at the slow corner. Part of the bend was OTA1's PMOS
loads, whose 15 uS of output conductance at L = 1 um grew with I_BE on L.
The loads on L now have L = 2 um, and fixed currents of 2.2 uA and 3.7 uA
from the amplifier bias are added to OTA1's and OTA3's tails, which lowers
the exponent at low I_BE. The row now reads 2.1 to 3.8 % over the corners.
The stretch row from 10 uA is still missed (8 to 14 %).

The pair devices were chosen with the device bench (``make device``, which
runs benches/device_gm.sp with the source at 0.45 V and the drain at VCM).
For the devices as drawn it printed the current exponents below, over I_BE
from 25 to 100 uA (OTA1's device at 0.625 I_BE, OTA3's at I_BE).

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha1 (OTA1, nfet_01v8_lvt 5.2/1)
     - alpha3 (OTA3, nfet_01v8_lvt 8/1)
     - Sum
   * - tt, 27 C
     - 0.516
     - 0.511
     - 1.027
   * - ss, -40 C
     - 0.531
     - 0.526
     - 1.057
   * - ff, 85 C
     - 0.498
     - 0.492
     - 0.990

1.4 Amplifier bias nine times too large
---------------------------------------

The bias cell's copy of I_REF was sized for a 2/4 diode, but NREF comes from
the trim cell's 6/6 unit diode. The copy carried 90 uA instead of 10 uA and
both CM amplifiers ran at four to nine times their current. The copy is now
six units of the trim device.

1.5 L common-mode loop at 30 degrees
------------------------------------

Once the amplifier bias was right, the L loop's amplifier (pair 1/2) had
enough gm to cross over near 14 MHz, where the loop had 150 degrees of lag.
The pair is now 0.5/8 on a 1.7 uA tail with 50 fF Miller capacitors to each
side of L, which gives 57.6 degrees at the fast corner and 10 uA. Larger
amplifier devices for a smaller offset (1/8 or 1/16 pairs, 4/2 or 8/2
mirrors) were tried and lowered the margin to 31 to 51 degrees, because
their capacitance moves the sense and mirror poles down. The L common mode
therefore keeps a spread of 28 mV (one sigma) over mismatch, which no row
bounds. Section 1.20 later halved it with a 4/2 mirror, once the Miller
capacitors had moved to the sense node.

1.6 Output common-mode error at 10 uA
-------------------------------------

The output CM error read 35 mV at the fast corner and 10 uA, with a sigma of
12 mV over mismatch. At low I_BE the OTA3 loads need little VSG, so the CMFB
amplifier's output sits near VDD and its mirror runs at unequal VDS, which
is an input offset. Its 1/4 pair and 2/1 mirror also matched poorly. The
amplifier now has a 4/4 pair, an 8/2 mirror for a low VDSAT, a 4.7 uA tail
and 510 fF Miller capacitors, and the OTA3 loads have L = 1.5 um so that the
mirror stays saturated. The error is now within 10 mV over corners and
mismatch.

1.7 Integrator gain of 20 dB at 10 uA
-------------------------------------

With each output into a large capacitor and no DC load, A0 = gmT R_out was
about 20 dB at 10 uA and 32 dB at 100 uA. R_out per side was set by the
200 kOhm output sense resistors, OTA3's bare NMOS drains and its 1.5 um PMOS
loads. OTA3's drains are now cascoded from OTA1's cascode gate NCAS, the
loads are 168/4, and the sense resistors are 2 MOhm. A scan of the load
length (2, 3 and 4 um at W/L 43) and the sense value (1 and 2 MOhm) with the
gain bench showed that only 4 um with 2 MOhm keeps 34 dB at 10 uA at the slow
corner with margin (36.4 dB, against 34.8 dB at 3 um). The slow corner sets
the 100 uA figure (42.1 dB), because the loads have 0.42 V at 1.62 V.

1.8 gmT lowered by the OTA3 cascodes
------------------------------------

With the drain cascodes in place gmT at 50 uA fell from 0.498 to 0.481 mS,
because OTA3's pair lost VDS and moved toward the edge of saturation. Wider
cascodes (60 um instead of 30 um) give back part of it (0.488 mS). The rest
lies well inside the trim range, and the untrimmed code is unchanged.

1.9 CMFB loop at 48 degrees with the long loads
-----------------------------------------------

The 168/4 loads put about 5 pF on PCMFB, and the CMFB loop's phase margin at
the fast corner and 10 uA fell from 64.7 to 47.9 degrees. A 1/16 amplifier
pair (the same area, 2.5 times less gm) gave 66.7 degrees but raised the
output CM error over 20 mismatch samples to 25.7 mV, because the mirror's
mismatch is referred to the input through the lower gm. The pair is back at
4/4, its tail is halved to 2.4 uA, and the Miller capacitors are 24 x 24 um
(1.15 pF), which gives 63.7 degrees at the fast corner and 10 uA and an
output CM error within 11 mV over mismatch. The Miller capacitors add to the
output capacitance, which is now about 1.4 pF per side.

1.10 L loop under 60 degrees
----------------------------

The L loop had 57.2 degrees at the fast corner and 10 uA. Miller capacitors
of 6 x 6 um (72 fF) instead of 5 x 5 um gave 66.2 degrees there, and a longer
amplifier pair (12 um) alone gave 58.7 degrees. Section 1.13 then moved these
capacitors off L.

1.11 Tail mirror in triode at 10 uA
-----------------------------------

The self-biased cascode mirror holds its bottom devices at I_BE RB plus the
VGS difference of the two devices, which is 30 mV at 10 uA, under their
vdsat of 56 mV. At the fast corner the tails were also in triode at 100 uA
(vds - vdsat of -29 mV). Every tail cascode and the bias cell's input and
load-copy cascodes are now eight times the tail's W/L at L = 0.5 um, so their
VGS in weak inversion is about 50 mV lower, and RB is 3.5 um long. The
mirror and the tails keep 26 mV or more above vdsat at 10 uA and 45 mV or
more at 100 uA over the locked corners (headroom deck, make sim). A cascode
of four times the W/L left only 7 mV at 10 uA; shorter cascodes (0.25 um)
made it worse, because their threshold rises.

1.12 Integrator gain at 85 C and 1.62 V
---------------------------------------

At the crossings that pair the hot corner with the low supply (ff and ss at
85 C and 1.62 V), A0 at 100 uA is 31.5 and 33.8 dB on the schematic, under
the own row's 40 dB, which holds at the locked corners. The OTA3 loads have
0.42 V there and their vdsat rises to 0.32 V at 85 C, so their output
conductance doubles. Loads of W/L 63 to 84 (252/3, 294/3.5 and 336/4) were
tried and gave 36.1 to 37.0 dB at ff, 85 C, 1.62 V, and 336/4 lowered the CMFB
phase margin to 60.7 degrees. The case is listed in signoff/pending with its
figure.

1.13 Bandwidth of 109 MHz on the extracted core
-----------------------------------------------

The first extraction of the drawn core cut the -3 dB frequency at 100 uA from
173 to 113 MHz at tt and to 109 MHz at the fast corner, and at the crossings
with high resistors and capacitors it fell to 91 and 98 MHz. The L pole set
it: the drawn wires add about 76 fF per side to L and 14 fF between LP and
LN, on top of the L loop's Miller capacitors (72 fF per side), which load L
for differential signals because PL is quiet then. The Miller capacitors now
run from PL to the sense node LCMS, which carries only the common mode, so
they act on the loop alone. On the schematic the bandwidth rose from 173 to
262 MHz at tt. Capacitors of 4, 6, 8 and 10 um were tried on the schematic
and gave 34, 61, 76 and 81 degrees at the fast corner and 10 uA; 6 um was
kept, because a 7 um pair does not fit beside the L riser in the layout. The
same change in the CMFB (Miller capacitors to CMS) gave only 8 to 39 degrees
at the fast corner and 10 uA, so the CMFB keeps its capacitors on the
outputs.

1.14 Schematic devices fingered unlike the layout
-------------------------------------------------

The model's cell fits, taken from the schematics, put gmT 1.7 % above the
whole macro with the extracted core at tt and 50 uA (0.4938 against
0.4853 mS, small signal). OTA1's input pair was W = 5.2 um in one finger in
the schematic but is drawn as two fingers of 2.6 um for its common-centroid
layout, and the kit's models bin by finger width, so the two netlists had
different devices. The CMFB pair and loads and OTA2's amplifier loads had
the same slip. Each schematic device now has the layout's finger count
(nf = 2, with the diffusion areas of two fingers), and the schematic and the
extraction agree to 0.04 % at tt. make lvs matched before and after, because
Netgen merges parallel devices.

1.15 Corner threshold shift scaled by the whole width
-----------------------------------------------------

With the fingers matched, the extracted macro still carried 1.4 % more gmT
than the schematic at the fast corner (25 uA) and 1.5 % less at the slow
corner (50 uA), but not at tt. The kit's corner models shift the threshold by
delvto, which scales with the instance's whole width w rather than the
finger width, so a tail of W = 55 um in 11 fingers simulates 1.4 % weaker
at ff than 11 separate fingers of 5 um (checked on one device alone). No
circuit change follows. The model's cells are schematics while model_agreement
compares with the extracted macro, so this spread takes most of the model's
error at the slow and fast corners (1.8 % and 2.0 %).

1.16 L loop at 48 degrees with the longer OTA2
----------------------------------------------

With OTA2's pair at 6.2/2.5 the L loop fell to 47.9 degrees at the fast
corner and 10 uA on the schematic, with the 6 x 6 um Miller capacitors of
section 1.13: the pair's larger gate capacitance lowers the loop's second
pole. Capacitors of 8 x 8 um (128 fF) gave 70 degrees there and 10 x 10 um
79 degrees; 8 um was kept, the largest that fits beside the L risers. The
4 x 4 um feed-forward capacitors from L to LCMS were tried at 4, 2 and 0 um
with the 8 um pair and gave 70.0, 70.1 and 70.2 degrees, so they did nothing
for the loop and, being on L, loaded it for differential signals; they were
removed. On the extracted core the loop keeps 67.0 degrees at the fast
corner and 10 uA with the 4/2 mirror of section 1.20 (signoff run
signoff/gigota.toml at commit 64ef202, runs/signoff).

1.17 C_L over its budget at the slow corner
-------------------------------------------

make sim on the extracted core gives C_L = 245 fF per side at tt and 238 fF
at the fast corner, under the 249 fF of the L node's budget, but 254 fF at
the slow corner (runs/sim_corners.txt) and 252 and 257 fF at the two
crossings with the ss process (runs/crossings.txt), where the gate
capacitance of OTA2's and OTA3's devices is larger. The bandwidth rows hold
there with room (at the slow corner 175.4 MHz at the untrimmed code and
152.2 MHz at code 0, since gm2 + G_L rises more than C_L at -40 C; at the
crossings at least 111.4 MHz at code 0). The largest part left is the L
wiring (63 fF per side in make pex, against 30 fF in the budget), which
would need the OTA2 and OTA1 loads redrawn side by side; that was not done,
and signoff/pending lists the case.

1.18 THD rose by 5 dB with the longer OTA2
------------------------------------------

The worst THD rose from -50.3 dB to -45.4 dB at the slow corner when OTA2
became a 6.2/2.5 pair beside OTA3's 1.6/1 units. The even-order terms of OTA1
and OTA3 cancel only as far as OTA2's and OTA3's device laws match, and a 2.5
um device loses less to mobility degradation and velocity saturation than a 1
um device at the same current, while OTA2 also runs at 1.24 times OTA3's
current density per W/L (section 2). The cause was not separated by a run at
equal density. The row keeps about 5 dB of margin and thd_mismatch about 7
dB, so the pair was kept.

1.19 Peak V(IREF) during the supply ramp rose to 0.94 V
-------------------------------------------------------

The trim unit went from 6/6 to 8/16 for its matching (section 2), which
halves its W/L, so the IREF diode now needs a larger VGS while the supply
ramps, and the own row's peak V(IREF) rose from 0.898 V to 0.944 V at the
slow corner and 10 uA, under its 1 V limit. No change was made.

1.20 L's common-mode offset starved I_B2's sink at code 31
----------------------------------------------------------

The first 200-sample record on the extracted core (commit 2999f9f) missed
trim_span_down's -15 % in 4 of 200 samples, worst -14.957 % at seed 187,
although the row held at the three corners. In those samples beta over codes
24 to 31 fell from about 0.474 to 0.463, and L's common mode sat 60 to 70 mV
below VCM, so that TAIL2 fell to 0.23 V at code 31 and the trim legs'
cascodes (6/1, their sources near 0.22 V) left saturation: a current probe in
TAIL2 gave I_B2 at code 31 0.6 % low against code 12. L's offset came from
the L CM amplifier's 2/1 PMOS mirror. Over seeds 0 to 20 on the schematic at
tt, L sat 9.3 mV below VCM with no mismatch and spread by about 25 mV, and
the mirror's threshold mismatch (35 mV at seed 1) reached L about twice over.
The mirror is now 4/2, the same W/L on four times the area: over the same
seeds L sits 4.0 mV below VCM with no mismatch and at worst 35 mV below, and
over seeds 1 to 40 on the schematic with make trim the low span lies from
-15.07 % to -15.18 % (mean -15.14 %, sigma 0.021 points). The L loop keeps
68.3 degrees at the fast corner and 10 uA on the schematic (signoff sim cm)
and 67.0 degrees on the extracted core, about 2 degrees less than with the
2/1 mirror; the 4/2 mirror that section 1.5 had rejected cost more there
because the Miller capacitors still loaded L. A 6/3 mirror gave a sigma of 0.017
points but 64.3 degrees; an 8/1 mirror (larger area at a higher W/L) moved L
22 mV low and spread the span by 0.037 points; a trim cascode bias 45 mV
lower (R1 of 12.5 um) narrowed the span's sigma to 0.016 points, but the
mirror units keep only 40 mV above vdsat at ff and 85 C with the built R1 of
17 um, so they would leave saturation there. Neither was kept. The drawn
mirror cells grew by 1 um each, which widened the core by 6 um.

1.21 Risers at fixed x cut off by the wider mirror
-------------------------------------------------

Widening the L CM amplifier's mirror cells (section 1.20) moved every group
right of them by 6 um, but five risers and one label in
layout/gigota_core.tcl sat at fixed x positions (the L risers, the CMFB
output, mirror and reference risers), and the output risers from the CMFB
sense resistors had no track extension on the PMOS row. make drc found 12
metal2 spacing errors where the OUTN riser now ended beside its track, and
make lvs failed pin matching. The fixed risers are now placed from their
groups' columns (x_pair, x_cmfb), and the output risers extend the PMOS row's
tracks to themselves; DRC is 0 in both decks and LVS matches.

1.22 Linearity of 6.9 % at 85 C and 1.62 V
------------------------------------------

The linearity row held at the three locked corners, but none of them pairs
heat with the lowest supply. The sweep bench at 85 C and 1.62 V read 6.45 %
at tt, 6.86 % at slow and 6.06 % at fast on the extracted layout, against
4.01 % at tt, 85 C and 1.8 V (signoff sim sweep at commit fd559be, where the
own row linearity_hot_low_supply was added to hold the case). At I_BE =
100 uA the PMOS devices on PLOAD had a vdsat of 0.26 V. OTA1's loads on L
kept 0.42 V, so their output conductance rose from 1.7 to 8.9 uS over 25 to
100 uA against 1.3 to 3.9 uS at 1.8 V. MPR, the source of the cascode bias
diode MR, kept only 0.15 V and left saturation, so NCAS fell from 1.55 V to
1.47 V and both pairs lost Vds at the top of the range. gmT / I_BE fell by
12 % from 37.5 to 100 uA.

Each part alone was measured on the schematic with the sweep bench at
85 C and 1.62 V and the slow corner: OTA1's loads twice as wide, with MPD and
MPR, gave 6.06 %, and an ideal source for MR 5.40 %. A narrower MR alone
traded heat against cold (0.8 um gave 3.13 % hot but 5.79 % at ss, -40 C).
The fix combines four changes. PLOAD runs at half the density (MPD 256/2),
so its devices have a vdsat of 0.19 V. OTA1's loads on L carry 0.375 I_BE,
and new sources MSA and MSB feed 0.25 I_BE into the pair drains below the
cascodes, where they have about 0.75 V. OTA1's cascodes are 30 um wide,
which lowers their VGS. MR and MPR place NCAS where MPR keeps its current
and the pairs' Vds comes near vdsat at low I_BE when hot, which lowers gmT
there and flattens gmT / I_BE at 85 C.

A first cut with MR at 0.68/2 and MPR at 32/2 (commit aaff74b) met the row
at 4.13 % but left 4.72 % at ff, -40 C, 1.62 V, and the cells' untrimmed
gmT spread with a sigma of 1.38 % over 200 tt samples, against 0.95 %
before, because with the pairs near vdsat each mV on NCAS moves gmT about
2.5 times as much: 5 mV on MR's gate moved gmT by -0.59 % and on MPR's by
-1.39 %, against -0.27 % and -0.50 % (schematic, tt, 50 uA). The built MR
is 1.1/3 and MPR 64/4, with more area at nearly the same W/L; the longer MPR
also keeps more of its current at -40 C. Over 200 tt samples the untrimmed
sigma is 1.32 % (runs/trim_samples.txt). The row now reads 3.19 to 3.88 %
(runs/crossings.txt), and the largest linearity error over the sweep at
tt, ss and ff, -40 to 85 C and 1.62 to 1.98 V is 4.26 % at ff, -40 C on
the schematic. The costs are about 0.5 points at the slow corner (3.64 %),
6 % less untrimmed gmT at tt (0.470 mS), which the trim takes up, a low
trim span 0.05 points inside its limit at the fast corner, and about 14 fF
more on L from the wider loads and cascodes, so the -3 dB frequency at
code 0 falls to 110.5 MHz at the fast corner and 101.6 MHz at ss, 85 C,
1.62 V. The filter's whole sign-off run on the mended cell meets
lpf_f0_samples (-1.99 % at worst, against -3.07 % before) and leaves the
same five rows missed, with the figures of README section 6.3.

2 Trim range and step
=====================

gmT falls as I_B2 to a power beta, which the plan took as 0.5. With OTA2's
first pair of 3.2/1 devices, beta on the whole macro was 0.46 at the low codes
and 0.44 at the high codes, because of the conductance on L and the
inversion level of OTA2. Both span rows (at least 15 % each way) and the step
row (under 1.5 %) then left almost no room for the ratio r = I_LSB / I_base.
The attempts are recorded below. Attempts 1 to 3 and 6 are whole-macro trim
bench runs at the three locked corners; attempt 4 is a device bench and
attempt 5 a search over the whole macro's curves.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Span up
     - Span down
     - Largest step
   * - 1
     - base leg of 36 units (r = 0.0278), untrimmed code 12, as planned
     - 13.8 %
     - -13.4 %
     - 1.25 %
   * - 2
     - base leg of 31 units (r = 0.0323)
     - 16.1 %
     - -14.77 % (fast), -15.13 % (slow)
     - 1.490 % at the corners, 1.507 % in one of 20 samples
   * - 3
     - attempt 2 with OTA2 and OTA3 units 1.5 times wider, to raise beta
     - 17.6 %
     - -15.6 %
     - 1.62 %, and the linearity row rose to 6.1 % at the slow corner
   * - 4
     - device bench of OTA2's diode at lengths of 1 to 3 um
       (runs/ota2_device.txt)
     - -
     - -
     - -
   * - 5
     - search of the base leg and untrimmed code over the whole macro at
       eleven OTA2 pair sizes
     - -
     - -
     - -
   * - 6
     - OTA2 pair 6.2/2.5, trim unit 8/16, base leg of 34 units, untrimmed
       code 12 (built)
     - 15.53 % (fast)
     - -15.09 % (fast)
     - 1.403 % at the corners (slow), 1.399 % in 20 samples

Attempt 3 was undone, and attempt 2 was built until attempt 6. With beta_lo
at the low codes and beta_hi at the high codes, the three rows hold only while
beta_hi >= 0.1625 / ln((1 + 31 r) / (1 + 12 r)) and
beta_lo <= 0.0149 / ln(1 + r), so the ratio beta_lo / beta_hi must stay under
1.08 at r = 0.028 and under 1.05 at r = 0.030. A scan of the OTA2 width at
the typical corner (3.2, 4.8, 6.4 and 9.6 um at L = 1 um) gave ratios of
1.045 to 1.09 with beta rising from 0.44 to 0.59, and no width met all three
rows with the margin that mismatch needs. Doubling the L sense resistors
raised beta by about 1.5 % and moved both rows to within 0.03 % of their
limits, and was not kept.

Attempt 4 ran one nfet_01v8_lvt diode (`make device`, benches/ota2_device.sp,
at 27 C and each locked corner's supply, 26 to 52 uA, the range of each side
of OTA2 over the trim). At OTA2's first density (W/L = 3.2) the exponent
falls from beta_lo to beta_hi as below; a lower density (W/L = 4.8 and 4.27)
raises beta but not its flatness.

.. list-table::
   :header-rows: 1

   * - Device
     - beta_lo to beta_hi, tt
     - ratio, tt / ss / ff
     - Gate capacitance at 36 uA, tt
   * - 3.2/1
     - 0.482 to 0.437
     - 1.103 / 1.102 / 1.105
     - 12.1 fF
   * - 4.8/1.5
     - 0.491 to 0.448
     - 1.097 / 1.096 / 1.098
     - 26.5 fF
   * - 6.4/2
     - 0.496 to 0.455
     - 1.091 / 1.091 / 1.091
     - 46.4 fF
   * - 8/2.5
     - 0.517 to 0.493
     - 1.049 / 1.048 / 1.049
     - 73.2 fF
   * - 9.6/3
     - 0.516 to 0.492
     - 1.049 / 1.050 / 1.049
     - 106.0 fF
   * - 12.8/3
     - 0.533 to 0.498
     - 1.070 / 1.071 / 1.070
     - 141.2 fF

The exponent flattens in one step between 2 and 2.5 um and then changes
little to 3 um, while the gate capacitance grows about as L squared, so the
shortest length past that step was sought. Attempt 5 ran the trim curve of
the whole macro (gmT at code 0 against an added current into OTA2's tail) on
the schematic at tt, ss and ff at 27 C and on 20 mismatch samples at tt, for
each pair in copies of the netlist, and searched the base leg (whole units)
and the untrimmed code for the largest joint margin, the least of the three
rows' margins over every curve. The search was a scratch script kept outside
the project; `make trim-array` (tcl/trim_array.tcl) now runs the same search
on the built design (runs/trim_array.txt).

.. list-table::
   :header-rows: 1

   * - OTA2 pair
     - Joint margin
     - Best base leg, untrimmed code
     - gmT at tt on that code
   * - 3.2/1
     - -0.13 points
     - 31 units, 11
     -
   * - 6.0/2.5
     - +0.080 points
     -
     -
   * - 6.2/2.5
     - +0.098 points
     - 34 units, 12
     - 0.5011 mS
   * - 6.5/2.5
     - +0.092 points
     -
     - 0.4896 mS
   * - 7.4/3
     - +0.060 points
     -
     -
   * - 7.8/3
     - +0.095 points
     - 34 units
     - 0.4983 mS
   * - 9.1/3.5
     - +0.054 points
     -
     -
   * - 9.6/3
     - +0.061 points
     - 34 units
     - 0.4505 mS
   * - 10.4/4
     - +0.055 points
     -
     -

The 9.6/3 pair, which the plan had pointed to, keeps a margin, but on its
best array gmT sits 10 % under 0.5 mS at tt, far outside one step; centring
it would need another unit current and a new search. 6.2/2.5 is the shortest
length that leaves the 0.03 points with gmT centred on 0.5 mS at tt, and was
built (attempt 6). Its density, 38.3 uA per side over W/L = 2.48 at the
untrimmed code, is 1.24 times OTA3's at the THD point (100 uA per side over
W/L = 8), not equal to it: the equal density (about 7.7/2.5) was not in the
search, and the THD rows keep their margin at the higher density
(section 1.18). The LSB unit is 8/16, whose sigma(I) / I is 0.379 % over
40 seeds at tt on the schematic (`make trim-unit`, runs/trim_unit.txt).

On the extracted core the built array meets every trim row at every corner
and sample (signoff run signoff/gigota.toml at commit 64ef202, runs/signoff),
with the least joint margin of 0.0959 points (make trim-array,
runs/trim_array.txt), and the 200-sample record (runs/trim_samples.txt) gives
no miss in 200 samples, with a joint margin of 0.094 points.

3 Benches
=========

3.1 Trim pins left floating in early benches
--------------------------------------------

Early decks wrote the trim levels as node names ("1.8") on the macro's pins,
which left TRIM3 and TRIM2 floating, and every figure came from an unknown
code. Every bench now drives the trim pins from sources at 0 V or {vdd}.

3.2 Noisy gmT from the default tolerance
----------------------------------------

With ngspice's default reltol of 1e-3 the branch currents of about 100 uA
carry errors near 0.1 uA, which moved gmT by 1 % from point to point in the
I_BE sweep. The dc and sweep benches set reltol = 1e-6.

3.3 make pex lighter than sign-off's extraction
-----------------------------------------------

make pex extracted the core with its MIM capacitors as subcells and found
970.6 fF in all, while sign-off, which flattens the layout first, found
1000.2 fF. The characterisation runs then gave a -3 dB frequency near 149 MHz
at 100 uA and tt against sign-off's 159 MHz. layout/extract.tcl now flattens
the core before extracting, and make pex finds the same 1000.2 fF in the same
230 capacitors.

3.4 A figure's line split by ngspice's notes
--------------------------------------------

With the 4/2 L CM mirror, the model's OTA2 fit at the fast corner needs
dynamic gmin stepping at each operating point, and ngspice writes its notes
about it to stderr at once while the figures wait in stdout's buffer. The
bench runs wrote both into one log, and in one CI run on a clean clone a
note landed inside the line "gp2_11 = 0.00022...", so the model row read no
value and failed; the same run had passed in the working tree. The batch
runner now writes stdout and stderr to separate files and keeps the log as
stdout followed by stderr (tests/bench.test).

3.5 make pex's sum short of its pF capacitors
---------------------------------------------

Magic writes a capacitor of 1 pF or more in pF (C214 VDD VSS 0.82236p in the
core), and the sum that make pex prints stripped only an "f", so each such
capacitor counted a thousand times too little. The sums of section 3.3 are
those of the capacitors written in fF alone. make pex now scales the pF
values, and its sums equal the wiring that sign-off reports for each cell
(1829.4 fF for the core, 3789.3 fF for the whole macro).

4 Model
=======

4.1 One power law per pair
--------------------------

A single power law of each pair's gm in its tail current, fitted from 10 to
110 uA, missed the cells by up to 5.5 % at 10 uA and 3.6 % at 110 uA at tt,
and fitted from 25 to 100 uA it still left 1.8 % on each of Gm1 and Gm3 at
25 uA, which add in gmT. The pairs move from moderate toward strong
inversion over the range, where the local exponent falls from about 0.69 to
0.46. The exponent now drifts with the logarithm of the current (one more
parameter per pair), which fits every cell within 0.5 % from 10 to 110 uA.

4.2 OTA3 fitted with its inputs at VCM
--------------------------------------

OTA3 alone with its gates at VCM gave Gm3 0.5 % under its value in the
macro, where OTA2's loop holds L 13 mV below VCM (fast corner, 25 uA). OTA2
is now fitted first, and OTA1 and OTA3 are fitted with L at the common mode
that OTA2's own loop gives at the untrimmed current.


5 Drawn macro
=============

5.1 Resistor ends contacted twice
---------------------------------

The first drawings of the bias cell and the trim array placed their straight
resistors with the procedure that the core uses for its snakes, which adds
contacts and metal1 over the resistor's ends. A straight res_high_po drawn
with snake 0 already carries both, so Magic found 98 errors in the bias cell
and 22 in the trim array (contact spacing, and subcells that overlap without
abutting). The procedure resistor in layout/draw.tcl now only places such a
resistor and returns its ends.

5.2 Multi-finger trim switches unreadable
-----------------------------------------

A probe before drawing showed that the kit's generator, for a W = 1, L = 0.15
device with several fingers, staggers the gate contacts above and below the
fingers, which the row procedure mos_row cannot read as one gate strip. Every
switch of the trim array is drawn as its own one-finger cell, and each leg's
switches stand in a group beside its cascode.

5.3 A tail copy written with nf off by 0.8 % at the outer corners
-----------------------------------------------------------------

The first deck of the bias cell's own row wrote the copy of OTA1's tail as
one device with nf = 11 and gave a tail ratio of 1.418 on the extracted cell
at the slow corner and 10 uA, against 1.375 by W/L. At ss and ff the kit's
models shift a device written with nf by up to 0.8 % in current against the
same fingers written as separate devices, and Magic extracts every finger as
its own device, so the cell's input mirror and the bench's copy moved apart.
The deck now writes the copy as eleven single-finger devices, as the core and
the cell extract. The schematic of the bias cell, where MBI is one device of
eight fingers, keeps the same shift, which leaves its row 0.27 % inside the
3 % limit at the fast corner and 10 uA; the extracted cell, which the row
judges, keeps 1.7 %.

5.4 A schematic fault that sign-off no longer simulates
-------------------------------------------------------

The planted circuit fault trim_bit2_on_trim1 was a patch to the trim cell's
schematic. Once the trim array was drawn and listed with its layout in
signoff/gigota.toml, every row simulates its extraction, so the patched
schematic no longer reached any bench and the fault would have gone
uncaught. It is replaced by trim_pads_swapped, a slip in the array's layout
script that swaps the labels of the TRIM2 and TRIM1 pads, which the row
trim_step_corners catches on the extracted array.

5.5 Netlists that differed from one checkout to the next
--------------------------------------------------------

xschem writes the schematic's absolute path on the first line of each
netlist, so a netlist made in another checkout of the same commit had another
hash, and make signoff-record, which compares every input of a sign-off run
with the tree, refused runs made in a second checkout. make netlist now drops
that line.

5.6 Negative wire capacitance from a hierarchical extraction
------------------------------------------------------------

The top cell's own wire loads were first taken from Magic's extraction of
the top cell with its leaves kept as subcells. Its top-level capacitors are
corrections to the leaves' own, and one of them read -170 fF on nref. The
wire loads are now the capacitance of each net in the flat extraction of the
top cell less that of the leaf ports that it joins (tcl/wires.tcl), which
gives 2.2 to 26.6 fF.

5.7 Figures that lost their trailing zeros
------------------------------------------

The rewritten datasheet writer first printed 0.07050 as 0.0705, because Tcl's
conditional expression turns a formatted number back into a number. Every
choice between formatted texts is now an if, not an expression.

5.8 Sign-off reports that named their checkout
----------------------------------------------

Sign-off writes absolute paths into the items of its report (the faults'
run folders), so a report kept as it was would have named the checkout it
ran in. make signoff-record keeps only the report's verdict, figures, checks
and inputs, with every absolute path into the repository or its build
folder cut to a relative one.

6 Filter mode
=============

6.1 A whole-filter transient held to 0.1 ns steps
-------------------------------------------------

The first calibration runs took 3 to 8 s of CPU a clock period and did not
finish in 30 minutes. ngspice caps its largest step at the print step when no
maximum is given, and the decks asked for ``tran 0.1n``, so every period
took over 300 time points (3149 in 0.3 us). The decks now print every 1 ns,
which leaves the clock edges to the breakpoints and the windows to the
truncation error.

6.2 The logic's transistors outweighed the analog blocks
--------------------------------------------------------

The synthesised logic has 207 cells and 2,432 transistors, against about 530
in each extracted gigota. On the kit's transistors it took 49 ms a time
point alone, so a calibration of 263 periods took about 20 minutes at any
clock and the filter's rows about 60 minutes of CI on 8 cores, against a
plan made with a 4-bit counter. The filter benches therefore run the
synthesised gate netlist in Icarus Verilog through ngspice's d_cosim, on the
kit's Verilog models of the cells (spice/gigota_lpf_cal_cosim.spice), and
signoff/gigota_lpf_cal.toml runs the typed transistor netlist apart at the
three corners with a 48 MHz clock, holding the settle interval, the window,
the swap and the decision to their clock counts.

6.3 KLU stalled in the supply ramp
----------------------------------

With ``.option klu`` the calibration decks crawled at a few picoseconds a
step from about 0.12 us, with VDD near 1.1 V on its ramp, and 0.3 us had
not finished in six minutes. The same deck without KLU ran the ramp in 520
time points. The decks with the d_cosim logic use ngspice's default solver.

6.4 The bias of the calibration took microseconds to start
-----------------------------------------------------------

The first calibration runs read an I_BE of 0.47 uA with RST_N low 0.3 us
after the supply ramp, where code 400 gives 50 uA, and I_BE reached only
46 uA 6 us later. The reference's PMOS input and its seven copies were 80/20
each, 110 pF on their gate node, and the DAC's reference and 63 coarse units
were 16 um long, about 70 pF more; both were charged from the 10 uA of IREF.
A calibration started at that point decides its first bits on a current that
is still rising. The PMOS copies are now 36/9 (0.29 % sigma a copy, inside
the 0.3 % that section 5 of the gigota_lpf architecture asks of the I_BE sources) with
their input at four copies and 40 uA, and the DAC's units 1/4 (the DAC's
unit matching sets only its steps, not the slaves against the master, which
share its output mirror). I_BE now settles to 0.1 % 0.8 us after the start
of the 0.2 us ramp at tt (a probe deck of lpf_cal with RST_N held low), and
the transient benches release RST_N at 1 us.

6.5 A five-finger reference device against two-finger units
-----------------------------------------------------------

With the DAC's units shortened, code 400 gave 60.4 uA instead of 50 uA.
The reference diode was one device of five fingers and each unit one of two,
and the kit's model gives the five-finger device about a sixth less current
than five single fingers at the same gate voltage, while a two-finger device
matches two single fingers. The diode is now five single-finger devices of
the units' own finger, and code 400 gives 50.10 uA.

6.6 The comparator decides on V_H of 7.8 ns before the strobe
-------------------------------------------------------------

Section 5 of the gigota_lpf architecture counts the comparator by its offset alone.
make lpf-terms (runs/lpf_cal.txt, lpf_window at tt on the schematics) finds
its preamplifier's output 7.8 ns behind the window's ramp at every clock, so
that the latch decides on V_H as it was 7.8 ns before the strobe, while GM
still integrates. The window is in effect 7.8 ns short: -0.76 % of V_H at
16 MHz, -1.52 % at 32 MHz and -2.28 % at 48 MHz, a spread of +/-0.76 % over
the clock range where the plan had none. The window's own terms (leak, the
share lost at the swap, the chop edges) total -4.65 %, -4.65 % and -4.92 %
and keep to section 5. Nothing in the comparator was changed in this first
cut: CH is sized so that the calibrated gmT is centred between the ends of
the clock range, and the lag's spread stands in the budget of lpf_cal_gm
and lpf_f0_range. A strobe one period after GM stops integrating would
remove it, which needs a hold state that the logic does not have yet.

6.7 The noise bench ran with every cell off
-------------------------------------------

The first lpf_noise run at tt read 12.8 uV, below the kT/C of the filter's
capacitors and a tenth of the plan's estimate. A probe of the same deck
printed the operating point: every code bit at 0 V, I_BE's node at 86 mV and
a gain of -257 dB at 1 kHz. d_cosim gives its outputs only once Icarus runs,
at the first time step, so at an operating point the logic held the code at
0 and not at its reset code 400. The deck now types the gates as a d_genlut
table of the RTL's reset state (code 400, RST high, the rest low), prints
the code and the DC gain, and stops with no figure unless they read 400 and
0 dB within 1 dB. The same run then reads code 400, -0.04 dB and 108.9 uV.

6.8 The calibration started before the cells' reference nodes
-------------------------------------------------------------

The first lpf_cal runs at tt chose code 1008 at 48 MHz and code 896 at
32 MHz, and a second calibration of the same part chose 683 and 440. A probe
of the 48 MHz deck printed V_H, the tap and the plates at each decision: the
master's outputs sat near 0.2 V instead of VCM for the first six decisions,
below the comparator's input range. Each gigota's IREF node charges from
the 10 uA of its reference copy into the large gates of its trim array, and
reached 0.5 V 1 us after the ramp, where the benches released RST_N; the
CM amplifier's bias, taken from that node, was starved. A deck of the
reference driving one gigota found the node within 0.1 mV of its operating
point 6 us after the start of the ramp at tt, ss and ff, and 4.5 mV low at
4 us. The transient benches now release RST_N at 6 us, and lpf_cm lets the
loops settle until 7 us after the ramp. A user must hold RST_N low for 6 us
after VDD and IREF are up.

6.9 CH was sized for the ideal window
-------------------------------------

With the cells settled, the calibration set gmT 13.7 % high at 32 MHz and
15.4 % high at 48 MHz. CH of twelve 31.5 um units (24.0 pF, 25.6 pF with the
master's output and the switches) gave an ideal V_H of 236.5 mV at the
design's gmT against the 250 mV tap, and the window's terms and the
comparator's lag (runs/lpf_cal.txt) take a further 5.4 % at 16 MHz and 7.2 %
at 48 MHz. The units are now 29.45 um (1.75 pF at tt, 21.0 pF in all), which
puts the design's gmT at the tap with the terms' mean, -6.8 % with the
leak and the swap's share scaled to the smaller CH. One unit is still 8 %
of CH, so the planted fault of one unit short moves gmT as before.

6.10 Comparisons in ngspice's control language wrote files
----------------------------------------------------------

lpf_cm gave no figures: its control section compared with ``>`` and
``<``, which ngspice's control language takes as redirection, so
``let largest = i1 > i2 ? i1 : i2`` wrote a file named i2 and left the
vector undefined. lpf_cm, lpf_tran and lpf_dac now compare with ``gt``,
``lt`` and ``ge``.

6.11 The filter needed more gmT than its capacitors' sum gave
-------------------------------------------------------------

The first whole-filter run at tt and 32 MHz (lpf_tran) read f0 3.06 % low,
just outside lpf_function_typ, with a calibrated gmT 1.08 % above the
15.16 uS/MHz worked out from C1, C2 and the estimated parasitics on X1 and
X2. The filter therefore needs about 4.1 % more gmT than that sum says: the
cells' output and input capacitance and their excess phase are larger than
the estimate. Q read 1.3 % high and the DC gain -0.04 dB, both well inside
their rows, so C1 and C2 were kept, the design's gmT was set from the run
to 15.81 uS/MHz (lpf_cal), and CH's units were made 29.95 um (1.81 pF at
tt), which raises the calibrated gmT by 3.2 %.

6.12 The supply row counted the load and the reference current
--------------------------------------------------------------

lpf_tran read 2.82 mA while calibrating and 2.71 mA in use, over the 2.6 mA
of lpf_supply, but its vdd also fed the load gigota on the output (about
0.33 mA), that cell's 60 uA of I_BE and IREF, and the filter's own IREF
source. The load, its bias and IREF now come from a second source, so that
i(vdd) is the filter's supply alone.

6.13 make lpf-sim on a clean clone could not build the logic's image
--------------------------------------------------------------------

On a fresh clone, ``make lpf-sim CORNER=tt TEMP=27 VDD=1.8 FCLK=32`` stopped
in iverilog with "Error opening temporary file 27/...": make puts variables
given on its command line into the recipes' environment, and iverilog takes
TEMP for its folder of temporary files. The Makefile now unexports TEMP,
which stays a temperature for make alone.

6.14 The logic's cell and the margins' AC in sign-off
-----------------------------------------------------

The first whole ``signoff run`` of gigota_lpf judged only the rows at tt
and its samples: every other row stopped with "gigota_lpf_cal has no
schematic", because the logic's d_cosim wrapper was given to sign-off as a
fixed netlist, which serves the typical corner alone. It is now the cell's
schematic netlist, and lpf_noise runs at all three corners (89.7 to
126.8 uV, the highest at fast). lpf_cm's samples gave no value: the
operating point and AC analysis that followed its transient re-ran d_cosim,
which warned of mismatched port counts, and any ngspice warning of that kind
voids a run. The loop margins are now a bench of their own, lpf_margin, with
the logic typed as its reset table as in lpf_noise, so that the DAC itself
gives the cells the 50 uA of code 400 (70.5 degrees at tt, the same as with
ideal sources), and lpf_cm is a transient alone.

6.15 A record a rounding short of its stop
------------------------------------------

make lpf-sim at 16 MHz stopped in lpf_tran's post script with "record ends at
4.975e-05 s, 4.975e-05 s needed": ngspice's last time point lay a rounding
below the stop time that the deck wrote for its quiet segment. tcl/lpf.tcl
now takes a stop within 1 ps after the last point as that point, and
tests/lpf.test holds a record that ends a rounding short (cut at its end)
and one that ends 2 ps short (an error).

6.16 The window one period short on the logic's transistors at slow
-------------------------------------------------------------------

``signoff run signoff/gigota_lpf_cal.toml`` found the window (RST falling to
STROBE rising) 14.999 clock periods long at the slow corner with a 48 MHz
clock, against 15.999 at tt and fast; the settle interval (8.009), the swap
(8.009) and the decision (2.0) kept their counts there. The filter's benches
run the same gates in Icarus with unit delays, which cannot show it, so a
calibration at slow and 48 MHz on the logic's transistors would integrate
one period short and set gmT about 6 % high. The edges of that run put the
trial code at 2.06 periods after the release, RST's fall at 10.06 and the
swap at 18.07, as at tt, but STROBE at 25.06 and the decision at 27.06,
one period early: the phase counter gains a step between the swap and the
strobe, as a hold race between the gated and the free clock would make it.
It has not been traced further in this first cut, and the row stands in
signoff/pending with its figure.

6.17 THD over the row at both clocks
------------------------------------

The whole ``signoff run`` of gigota_lpf read THD at f0 / 4 and 200 mVpp of
-39.1 dB at tt, -36.3 dB at slow and -40.3 dB at fast with a 32 MHz clock
(I_BE near 50 uA), and -34.3, -31.7 and -35.5 dB with a 16 MHz clock (near
25 uA), against -40 dB for both rows. G1 and G3 see the whole 200 mVpp of
the input and the output at their inputs, so each cell's own distortion at
that current adds up; section 5 of the gigota_lpf architecture foresaw
about -41 dB at 16 MHz from OTA1 alone. Nothing was changed in this first
cut; lpf_thd and lpf_thd_low stand in signoff/pending with their figures.
Raising I_BE for a given f0 (a larger C1 and C2) or attenuating the input
at G1 are the ways open, within the DAC's 128 uA and gigota's 100 uA.

6.18 lpf_cal_gm's target does not follow the corner's capacitance
-----------------------------------------------------------------

The same run read lpf_cal_gm +14.2 % at slow and -12.1 % at fast (32 MHz),
with -0.36 % at tt, while lpf_f0 read +1.07 % and -0.19 % at those corners.
The calibration makes gmT proportional to CH, so it follows the MIM
capacitance of the corner (high at slow, low at fast), as it must for f0,
since C1 and C2 move with it. The bench compares gmT with one design value
per MHz of clock, taken at typical capacitance, so the row fails wherever
the capacitors are not typical, and with it the planted fault of one CH
unit short, which sign-off cannot count as caught while the row fails
without it. The bench's target must scale with the corner's C1 and C2
(their MIM part measured in the same run); until then lpf_cal_gm,
lpf_cal_gm_range and the fault stand in signoff/pending.

6.19 Calibrated f0 higher at small signal
-----------------------------------------

lpf_tran solves f0 from a 200 mVpp sine at f_CLK / 16, where the cells'
compression lowers the solved f0, so the calibration centres that
large-signal figure. With the calibrated code held (tt 429, slow 416, fast
427 at 32 MHz) and gigota extracted, the -90 degree point of an AC analysis
reads +2.37 % at tt, +3.92 % at slow and +3.05 % at fast, against -0.34,
+1.24 and -0.10 % at 200 mVpp (runs/lpf_f0_small_signal.txt). Nothing was
changed in this first cut. README section 6.3 marks lpf_f0 as met at
200 mVpp only. Centring the calibration on the small-signal f0, or a row
that measures it, is the way open.
