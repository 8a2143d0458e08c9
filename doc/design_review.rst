==============================================================================
Design review of the gigota plan
==============================================================================

1 Findings
==========

The plan was reviewed before design work by reviewers with no part in it, who
worked failing cases through it by hand. The table below keeps each finding
with the bench, row or pending item that now covers it. Rows named here are
rows of signoff/gigota.toml, run at the three locked corners by
``signoff run``. Cases R10 and R11 came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 200 mVpp and I_BE = 100 uA the output peak equals OTA3's tail of
       I_BE and OTA2 runs out of current, so THD reaches -27 dB cold.
     - blocker
     - OTA3 runs from 2 I_BE and I_B2 is near 80 uA, so the peak output is
       half of OTA3's tail and OTA1's peak current half of I_B2.
     - thd bench: rows thd, thd_mismatch and thd_output_headroom (peak
       output over 2 I_BE, at most 0.6). OTA2's peak current share needs a
       device probe, so make sim prints it from the headroom deck on the
       schematic only.
   * - R2
     - With pfet_01v8 loads a load gate must sit at 0.28 V at ss, -40 C, out
       of reach of an NMOS-input amplifier.
     - blocker
     - Every PMOS is pfet_01v8_lvt.
     - The headroom deck (make sim, schematic only, because the extracted
       core renumbers its devices) prints the smallest vds - vdsat of the CM
       amplifiers, loads, pairs, tails and bias mirror at 10 and 100 uA.
       Listed in signoff/pending as cm_headroom_extracted.
   * - R3
     - Moderate inversion bends gmT against I_BE by about 15 %.
     - major
     - Pair lengths and densities chosen from the device bench so that
       alpha1 + alpha3 is near 1, and a fixed 2 to 4 uA added to OTA1's and
       OTA3's tails flattens the low end.
     - benches/device_gm.sp (make device) and the sweep bench: rows
       linearity and linearity_wide.
   * - R4
     - The conductance on L is missing from gmT, the model and the trim.
     - major
     - OTA1's drains are cascoded, the PMOS loads on L have L = 2 um, and the
       trim ratio was set from the exponent measured on the whole macro.
     - trim bench: rows trim_span_up and trim_span_down. The model bench
       (row model_agreement, five I_BE points at every locked corner) fits
       G_L from OTA1's and OTA2's cells and computes
       Gm1 Gm3 / (Gm2 + G_L), and the planted fault
       model_trim_bits_swapped on that row.
   * - R5
     - Trim legs matched to 10 % break the step row.
     - major
     - Each unit is a cascoded 6/6 nfet_01v8 source, and the base leg uses
       the same unit. A run of 40 seeds on one unit pair while sizing, outside
       CI, gave a sigma(I)/I of 0.92 % at tt and 1.09 % at ss, -40 C.
     - trim bench: rows trim_step and trim_step_corners, 20 mismatch
       samples, and the 200-sample run outside CI (runs/trim_samples.txt,
       make trim-samples), where the step misses 1.499 % in 13 samples.
   * - R6
     - Both CM loops are unstable as budgeted.
     - major
     - Each amplifier is slow and compensated from its output, the CMFB by
       Miller capacitors to both outputs and the L loop by capacitors to its
       sense node, with feedforward capacitors across the sense resistors.
     - cm bench: rows cmfb_phase_margin and local_cm_phase_margin, by Tian's
       method at the loop's own operating point.
   * - R7
     - The CM loops' phase margin moves with I_BE.
     - major
     - Both amplifiers run from fixed currents derived from I_REF.
     - cm and startup rows at ibe = 10 and 100 uA.
   * - R8
     - A start-up bench with the outputs held by sources cannot fail.
     - major
     - The startup bench uses the cm bench's load and no output source.
     - startup bench: row startup, and the planted fault
       cmfb_pair_swapped_layout on rows output_cm and startup.
   * - R9
     - The IBE pin has no DC path early in the supply ramp.
     - minor
     - The tail cascodes take their gate from the IBE pin itself through a
       resistor, and the IREF branch works the same way, so both pins have a
       passive path to VSS.
     - startup bench: figures ibe_peak_v and iref_peak_v (at most 1 V).
   * - R10
     - A dominant pole at the CM amplifier outputs needs hundreds of pF.
     - major
     - Miller capacitors from the CMFB output to both outputs, with a low
       amplifier gm. The L loop's capacitors first ran to L as well and cut
       the extracted bandwidth to 109 MHz, so they now run to the sense node
       LCMS, which carries only the common mode.
     - cm bench phase margins, and the ac bench (row bandwidth), which sees
       the Miller capacitance on L.
   * - R11
     - A supply bench with sources on the outputs lets them feed OTA3, so the
       supply current reads low.
     - major
     - The supply bench uses the cm bench's load and no output source, so
       VDD supplies all of OTA3's tail.
     - supply bench: row supply_current.

Both later cases were first shown on the built circuit at tt with the cm
and supply decks. With the CMFB's Miller capacitors replaced by a capacitor
from its output to VDD, the output loop at 10 uA had -24 degrees of phase
margin with 0.5 pF and 6.6 degrees with 32 pF, against 67 degrees with the
Miller capacitors of 0.51 pF. With sources at VCM on the outputs, the supply
bench read 510 uA at I_BE = 100 uA, against 657 uA with the next-stage load.

2 Findings on the first build
=============================

The first build was then read as a designer would read it at a design
review, with cases of gm-C use that no row covers run on its netlists, and
the plan revised for these findings was read again by a reviewer with no part
in the design. The table keeps each finding with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The integrator DC gain gmT R_out is about 20 dB at 10 uA, so a
       second-order section of Q = 5 is off by about 100 %.
     - major
     - OTA3's drains are cascoded, its loads are 168/4, and the output sense
       resistors are 2 MOhm.
     - gain bench: own rows dc_gain_low (at least 34 dB at 10 uA) and
       dc_gain_high (at least 40 dB at 100 uA), on the extracted core.
       make sim prints R_out and C_out per side.
   * - R13
     - Longer loads put several pF on PCMFB and leave the CMFB loop under
       55 degrees at 10 uA.
     - major
     - The CMFB amplifier runs at half its tail current with 1.15 pF Miller
       capacitors. The L loop's 72 fF capacitors run from its amplifier
       output to the sense node, so they no longer load L.
     - cm bench: rows cmfb_phase_margin and local_cm_phase_margin at 10 and
       100 uA on the extracted core, and the crossing record.
   * - R14
     - The cm bench measures a copy of the core, not the signed-off one.
     - major
     - The core has the pins LCMS, LCMG, CMS and CMG, gigota joins them, and
       the cm bench opens both loops there through gigota_open. Only
       spice/gigota_core.spice defines gigota_core.
     - cm bench on the extracted core.
   * - R15
     - Device probes in the thd and cm benches cannot run on the extracted
       core.
     - major
     - The benches that locked rows read probe only labelled nets (lp, ln)
       and bench sources. The thd headroom row divides the peak output by
       2 I_BE from the bench. Device margins and OTA2's current share moved
       to the headroom deck, run by make sim on the schematic.
     - every locked row on the extracted core; the schematic-only figures
       are listed in signoff/pending.
   * - R16
     - The crossings were not run, and make sim could not set the resistor
       and capacitor corners.
     - major
     - make sim and make trim take RES and CAP, and make sim prints both
       phase margins and A0 at 10 and 100 uA.
     - runs/crossings.txt; the failing case (A0 at 85 C and 1.62 V) is
       listed in signoff/pending.
   * - R17
     - gmT's exponent in I_B2 falls as the code rises, so the trim span and
       step rows leave no room for the ratio.
     - major
     - Waited until the whole specification was built, then taken up again
       as R19 (section 3).
     - rows trim_span_up, trim_span_down and trim_step, met since the
       redesign of section 3, and runs/trim_samples.txt.
   * - R18
     - gmT moves 2.2 % over the supply range and about -2300 ppm/C.
     - minor
     - No change; the datasheet states both.
     - make characterise (runs/characterise/gmt_supply.csv and
       gmt_temperature.csv) and the datasheet's sections 4.4 and 4.5. On the
       extracted core at tt and 50 uA, gmT moves from 0.4615 to 0.4726 mS
       over the supply and drifts -2289 ppm/C.

3 Findings on the drawn build
=============================

The drawn build was read again with the extracted core, a device bench and a
trial of OTA2's length on a copy of the netlist, and the revised plan was read
by a reviewer with no part in it. R22, R23 and R28 were mended once the whole
macro was drawn (the bias and trim cells and the top cell, with a LEF
abstract, and a datasheet writer that reads sign-off's report).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - With OTA2's 3.2/1 pair gmT falls as I_B2 to the power 0.47 at code 0
       and 0.43 at code 31, so no trim array meets trim_span_up,
       trim_span_down and trim_step together.
     - major
     - OTA2's pair is 6.2/2.5, the shortest length whose exponent is flat
       enough (doc/failures.rst, section 2, attempts 4 to 6), with a trim
       unit of 8/16 and a base leg of 34 units.
     - the four trim rows at every corner and 20 samples on the extracted
       core; make trim prints beta at codes 0 to 7 and 24 to 31
       (trim_table.test); make device (runs/ota2_device.txt);
       runs/trim_samples.txt.
   * - R20
     - A longer OTA2 adds gate capacitance on L, and extraction had already
       halved the bandwidth.
     - major
     - The L net is drawn short, OTA2's pair beside OTA1's cascodes and
       OTA3's units; the feed-forward capacitors on L are removed
       (doc/failures.rst, section 1.16).
     - the bandwidth row; make sim prints C_L per side from a current
       injected into L (benches/lnode.sp; sim.test); runs/crossings.txt.
   * - R21
     - make sim printed schematic figures by default, and make trim three
       untitled lines.
     - minor
     - make sim, make trim and make trim-samples default to the extracted
       core, and make trim prints a titled table.
     - sim.test, trim_table.test and trim_samples.test (defaults, views and
       title lines).
   * - R22
     - The datasheet writer is the largest file, with its own TOML and
       README readers.
     - minor
     - A writer that reads sign-off's report.json and a prose template.
     - make signoff-record keeps each configuration's report in
       runs/signoff; tcl/datasheet.tcl reads it with tcllib's json package
       and fills doc/datasheet_template.rst, with no TOML or README reader
       (datasheet.test, lef.test). make datasheet gave the same figures and
       plots before and after the rewrite, also on a clean clone. The writer
       is 946 lines, down from 1,618 but over the 600 that the fix aimed at.
   * - R23
     - The bias and trim cells are not drawn, so gigota cannot be placed as
       a hard macro.
     - major
     - Draw both cells and the top cell, with pins on metal and a LEF
       abstract.
     - layout/gigota_bias.tcl, gigota_trim.tcl and gigota.tcl; make layout
       drc lvs pex on every cell. gigota_bias.toml (row tail_ratio),
       gigota_trim.toml (rows ib2_code_12 and ib2_code_31, and the planted
       layout fault trim_bit3_unit_on_bit2, which LVS catches) and
       gigota_macro.toml (DRC, LVS, the lef check and row macro_gmt on the
       whole macro extracted flat). Every row of gigota.toml simulates the
       three leaves extracted, and its fault trim_pads_swapped is a slip in
       the trim array's layout script. runs/trim_samples.txt on the extracted
       array.
   * - R24
     - One trim array must serve every corner and sample at once, which the
       per-corner budget did not check.
     - major
     - The base leg and untrimmed code are chosen by one search over the
       three corners and 20 samples, with a whole-unit base.
     - make trim-array (tcl/trim_array.tcl, trim_array.test;
       runs/trim_array.txt), the trim rows, and make trim-unit for the LSB
       unit's sigma (runs/trim_unit.txt).
   * - R25
     - The capacitance budget of L summed to more than its total.
     - major
     - C_L is budgeted at 249 fF per side with every part counted.
     - make sim prints C_L per side (245 fF at tt on the extracted core,
       runs/sim_corners.txt); the slow corner (254 fF) and the two ss
       crossings (runs/crossings.txt) exceed the budget, listed in
       signoff/pending (doc/failures.rst, section 1.17).
   * - R26
     - A part trimmed up loses the same share of its L pole, and the
       bandwidth row runs only at the untrimmed code.
     - major
     - The ac bench takes the code, and an own row holds the -3 dB frequency
       at code 0.
     - own row bandwidth_code0 at every locked corner on the extracted
       core; make sim prints the code-0 figure; runs/crossings.txt.
   * - R27
     - A long OTA2 cannot share OTA3's unit device without loading L.
     - major
     - OTA2 is its own common-centroid pair (layout group ota2_m2) beside
       OTA3's unit array.
     - rows thd and thd_mismatch at every corner and sample, THD at the
       crossings (runs/crossings.txt); doc/failures.rst, section 1.18.
   * - R28
     - The top cell's LVS and the wires between the cells were not planned.
     - major
     - One hand-written gigota, with its estimate instances left out for
       the top cell's LVS, and estimates taken from its extraction.
     - make netlist writes build/netlist/gigota.spice without the xw...
       instances, which the LVS of gigota_macro.toml reads; wires.test holds
       each estimate within 20 % or 1 fF of the top cell's flat extraction
       less its leaves'; the cm and startup rows run on the three extracted
       leaves with those estimates.
   * - R38
     - Linearity read 6.45 to 6.86 % at 85 C and 1.62 V.
     - major
     - PLOAD at half density, 0.25 I_BE fed below OTA1's cascodes, MR
       resized.
     - row linearity_hot_low_supply; runs/crossings.txt.

4 Findings on the filter plan
============================

The plan of the filter mode was read by three reviewers with no part in it,
for ordinary operation, for limits and mode changes, and for the budgets.
Its first draft, a continuous master-slave loop with a switched capacitor on
the reference string, failed R29 to R31 whatever its sizing, so the
calibration was redrawn as a successive-approximation search over a chopped
integration window. The rows named below are rows of signoff/gigota_lpf.toml,
run at the three locked corners by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - A switched capacitor charged from a 10 uA string reached only 44 to
       82 % of dVS, so f0 locked 9 to 47 % low.
     - blocker
     - No charge is drawn from the string. GM integrates onto CH and the
       comparator compares CH with the dVS tap, so both taps drive gates.
     - rows lpf_cal_gm at 16, 32 and 48 MHz and lpf_f0_range.
   * - R30
     - Chopping the master at f0 / 4 modulated every slave's gm by 3 to
       11 %, with sidebands that THD and the spur row could not see.
     - blocker
     - Each decision's window is chopped at its middle, and the code is
       frozen with the logic's clock stopped once DONE rises.
     - rows lpf_f0, lpf_f0_samples, lpf_thd and lpf_spur, and lpf_cal_gm;
       cal_bench checks that nothing toggles after DONE.
   * - R31
     - The continuous loop took 8 to 17 us to lock and rang at the ends of
       the clock range.
     - major
     - A fixed sequence of ten decisions of 26 periods, with an 8-period
       settle interval measured on the lpf_cal bench (runs/lpf_cal.txt).
     - row lpf_cal_time at 16, 32 and 48 MHz at every corner.
   * - R32
     - The hold ripple biased the charge comparison 3 to 4.5 % low.
     - major
     - The integration window's own terms (leak, sharing at the swap,
       chop edges) were measured and taken into k CH.
     - rows lpf_cal_gm and lpf_f0 at the three corners, lpf_f0_range;
       runs/lpf_cal.txt.
   * - R33
     - The rows needed 200 to 250 CPU-minutes of whole-filter transients.
     - major
     - One whole-filter deck per run measures f0, Q, gain, THD and the
       clock tone after one calibration, the clock stops while the sines
       run, and the CM and noise benches load or keep a code.
     - the CI time recorded in the README.
   * - R34
     - Three CMFB amplifiers on X1 fought, and one cell carried three times
       its load current.
     - major
     - gigota has the pin PCMFB, and G1 to G3 join it.
     - rows lpf_cm, lpf_cm_samples and lpf_cm_share (bench lpf_cm, the
       code loaded through the serial port) and lpf_cm_margin (bench
       lpf_margin, code 400).
   * - R35
     - THD at a 16 MHz clock, where I_BE is lowest, was not judged.
     - major
     - THD is judged at 16 and 32 MHz.
     - rows lpf_thd and lpf_thd_low; make lpf-sim prints both.
   * - R36
     - The noise budget left out flicker noise.
     - major
     - The row is 130 uV rms from gigota's measured spectrum.
     - row lpf_noise at every corner.
   * - R37
     - Q read from the magnitude took f0's error.
     - minor
     - f0 and Q are solved together from the complex response with the DC
       gain (tcl/lpf.tcl).
     - tests/lpf.test: a response with a known answer, one with f0 2.5 %
       high, one with f0 and Q both low, and missing or garbled records.
   * - R39
     - Found after the review: filter f0 is a 200 mVpp figure; at small
       signal it reads +3.92 % at slow.
     - minor
     - README states both; trim supply and serial frame written down.
     - runs/lpf_f0_small_signal.txt.

In the whole ``signoff run signoff/gigota_lpf.toml`` that the README's
section 6 reports, lpf_function_typ, lpf_f0 and its samples (R30), lpf_q
and its samples, lpf_spur, lpf_cal_time, lpf_cm and its samples, share and
margin, lpf_noise, cal_bench and cal_reset are met; lpf_thd and lpf_thd_low
(R35), lpf_f0_range (R29, R32), and lpf_cal_gm and lpf_cal_gm_range, whose
target does not yet follow the corner's capacitance, are missed and stand
in signoff/pending with their figures.

5 Checked and found sound
=========================

The review also checked the gmT formula and its sign convention, the DC
levels with L and the outputs at 1.2 V, the tail headroom at the slow corner,
the L and input poles, the binary search with one non-monotonic step, and the
CI time budget. These need no test of their own beyond the rows above. The
review of the first build also found two macros on one I_BE tracking within
2 %, a supply step and a trim code step that settle without latching, and
room for OTA3's drain cascodes at 1.62 V.
