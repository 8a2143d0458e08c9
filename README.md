# gigota

gigota is a SKY130 hard macro for tunable gm-C filters and gain-control
loops. It is a fully differential transconductor whose transconductance gmT
is proportional to a bias current I_BE, with a slope of 10 S/A (0.1 to 1 mS
for I_BE of 10 to 100 uA). The technique is MOS gm squaring: OTA1 drives the
internal node L, where OTA2 is connected as a differential resistor 1/Gm2,
and OTA3 converts the voltage on L back to current, so that
gmT = Gm1 Gm3 / Gm2. OTA1 runs from I_BE, OTA3 from 2 I_BE and OTA2 from a
fixed current I_B2 that a 5-bit trim array sets, so gmT grows with I_BE and
its slope is trimmed in production.

gigota is drawn whole: the core, the bias cell and the trim array each have
their own Magic script, and the top cell places them with every pin on
metal3 or metal4 at its boundary and a LEF abstract for place and route. The
macro is 307.86 x 274.535 um (84,518 um2), as its LEF and sign-off give it
(runs/signoff/gigota_pins.csv and gigota_macro_report.json).

gigota itself has no logic: the five trim bits are pins, driven to VDD or
VSS by the user's own circuit. Its real-number model is in model/ and runs
in Icarus Verilog. The filter mode gigota_lpf (section 6), four gigota cells
as a low-pass calibrated against a clock, adds the project's only logic, in
rtl/, synthesised with yosys onto the kit's standard cells; it has no
OpenROAD flow yet.

## 1 Block diagram

```
              IBE    IREF   TRIM4..0
               |      |        |
          +---------+ +-----------+
          |  bias   | |   trim    |---- I_B2 ---------+
          +---------+ +-----------+                   |
            | tails, load bias, amplifier bias        |
   INP --+--------+   LP/LN   +--------+   OUTP/OUTN  |
   INN --|  OTA1  |---------->|  OTA3  |------+-----> out
         +--------+     |     +--------+      |
                   +---------+           +---------+
                   |  OTA2   |<- I_B2    |  CMFB   |<- VCM
                   | + L CM  |<- VCM     +---------+
                   +---------+
   core: OTA1, OTA2 with its CM loop, OTA3, CMFB
```

## 2 Pins

The top cell `gigota` has the pins below, in this order. Side and layer are
those of its LEF abstract, as `make signoff-record` keeps them in
runs/signoff/gigota_pins.csv. Every pin is at least 1.2 um wide.

| Pin | Direction | Level | Side | Layer | Function |
|---|---|---|---|---|---|
| INP, INN | input | VCM +/- 50 mV DC, 200 mVpp differential | west | met4 | differential input |
| OUTP, OUTN | output | held at VCM by the CMFB | east | met4 | differential output current |
| VCM | input | 1.2 V, gate load only | west | met4 | common-mode reference of both loops |
| IBE | input | 10 to 100 uA into the pin, under 1 V | west | met4 | tuning current I_BE |
| IREF | input | 10 uA into the pin, under 1 V | south | met3 | trim and amplifier reference |
| TRIM4 .. TRIM0 | input | 0 or VDD | south | met3 | trim code, TRIM4 the MSB, untrimmed code 12 |
| PCMFB | inout | analog, left open on a lone cell | east | met4 | output CM amplifier's output, the gate of OTA3's loads; joined between cells that drive one node |
| VDD | supply | 1.62 to 1.98 V | north | met4 | supply, a strap along the whole top edge |
| VSS | supply | 0 V | south | met4 | ground, a strap along the whole bottom edge |

The LEF gives each pin its direction (INPUT, OUTPUT, or INOUT for the
supplies) and use (SIGNAL, POWER, GROUND). The signal pins on the west and
east edges are their whole metal4 channel tracks, and the trim pins metal3
stubs from the bottom edge up to 5.3 um, under the VSS strap.

## 3 Cells

Each leaf cell is an xschem schematic in xschem/, netlisted by `make
netlist`. The core and top levels are hand-written SPICE in spice/. The
core, the bias cell and the trim array are drawn, each by one Magic script
in layout/ that sources the shared drawing procedures of layout/draw.tcl,
and every sign-off row simulates the three of them as extracted. The table
lists the cells and their ports in subcircuit order.

| Cell | Contents | Ports |
|---|---|---|
| gigota_ota1 | input pair (nfet_01v8_lvt 5.2/1), drain cascodes (30/0.5) with their bias diode, cascoded tail of 1.375 I_BE, PMOS loads on L (0.375 I_BE) and feeds into the pair drains (0.25 I_BE) | INP INN LP LN TAILG TAILC PLOAD NBIAS NCAS VDD VSS |
| gigota_ota2 | diode-connected pair (nfet_01v8_lvt 6.2/2.5 in two fingers a side), PMOS loads, 200 kOhm sense, CM amplifier of L (0.5/8 pair, 4/2 PMOS mirror) with 8 x 8 um Miller capacitors to the sense node | LP LN TAIL VCM LCMS LCMG NBIAS VDD VSS |
| gigota_ota3 | pair of 5 units of 1.6/1 a side, drain cascodes on OTA1's NCAS, cascoded tail of 2 I_BE, 168/4 PMOS loads | LP LN OUTP OUTN TAILG TAILC NCAS PCMFB NBIAS VDD VSS |
| gigota_cmfb | 2 MOhm sense, five-transistor error amplifier with Miller capacitors to the outputs | OUTP OUTN VCM CMS CMG PCMFB NBIAS VDD VSS |
| gigota_bias | IBE input with self-biased cascode mirror, PMOS load bias (a 256/2 diode), amplifier bias from NREF; drawn | IBE NREF TAILG PLOAD NBIAS VDD VSS |
| gigota_trim | IREF input of 6 units (exports NREF), base leg of 34 units and binary legs of 1 to 16 units with switches, each unit a cascoded 8/16 mirror device of 1.667 uA; drawn | IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TAIL NREF VDD VSS |
| gigota_core | ota1, ota2, ota3 and cmfb; drawn | INP INN OUTP OUTN VCM TAILG TAILC PLOAD NBIAS TAIL2 LCMS LCMG CMS CMG PCMFB VDD VSS |
| gigota_open | core, bias and trim with both CM loops open at the core's seam pins, and the top cell's wire loads | INP to TRIM0 of section 2, then LCMS LCMG CMS CMG PCMFB VDD VSS |
| gigota | gigota_open with LCMS joined to LCMG and CMS to CMG; drawn as the top cell | the pins of section 2 |

The IBE pin is the gate of every tail cascode (TAILC), and OTA1's cascode
gate NCAS is made inside OTA1 from its own source node and also biases
OTA3's drain cascodes. Each CM loop has its sense node and its amplifier
gate on separate core pins, which gigota joins, so the cm bench opens each
loop on the signed-off netlist and measures its gain by Tian's method at the
loop's own operating point. Only spice/gigota_core.spice defines gigota_core,
and only spice/gigota.spice defines gigota.

Five choices differ from the first plan, each for a reason that the runs
showed. OTA1's tail is 1.375 I_BE, because its pair needs an overdrive near
0.3 V for a current exponent near 0.5 and still has to give Gm1 = 0.4 mS at
100 uA. Fixed currents of 2.2 uA and 3.7 uA from the amplifier bias are added
to OTA1's and OTA3's tails to straighten gmT at low I_BE. OTA2's pair is
6.2/2.5 and its own common-centroid group, not two of OTA3's units, because a
1 um device makes gmT fall as I_B2 to a power that slides from 0.47 to 0.43
over the trim, and no trim array then meets both span rows and the step row;
the base leg has 34 units, so I_B2 is 46 x 1.667 = 76.7 uA at the untrimmed
code 12 (doc/failures.rst, section 2). OTA2 then runs at 1.24 times OTA3's
current density per W/L at the THD point rather than at the same density, and
the THD rows keep their margin (section 1.18). The tail cascodes are eight
times the tail's W/L, so the mirror stays saturated at I_BE = 10 uA (section
1.11). OTA1's PMOS current is split: its loads on L carry 0.375 I_BE, and
the feeds MSA and MSB put 0.25 I_BE into the pair drains below the
cascodes, where they have about 0.75 V. Every device on PLOAD runs at half
the first density, and the cascode bias diode MR (1.1/3, fed by MPR, 64/4)
sets NCAS so that MPR keeps its current, which holds the linearity row at
85 C and 1.62 V (section 1.22).

### 3.1 The drawn macro

The top cell (layout/gigota.tcl) places the core on top and the bias cell
and the trim array side by side below it, top-aligned, with a 24.5 um
channel between the two rows. Every leaf port is a metal4 pad with its label,
and the leaves hold no metal5. In the channel each net between the cells has
one metal4 track, and metal5 drops from the tracks to the pads, down from
the core and up from the lower row. The seams LCMS to LCMG and CMS to CMG are
joined on metal5 over the core. VDD runs along the top edge and VSS along the
bottom on metal4, fed by a metal5 spine down the east side (VDD, to the bias
cell and the trim array) and one down the west side (VSS, from the core, the
bias cell and the trim array). INP, INN, VCM and IBE leave on their tracks to
the west edge, OUTP, OUTN and PCMFB to the east edge, and IREF and TRIM4 to TRIM0
drop from the trim array's pads to the bottom edge on metal3, under the VSS
strap. `make layout` writes the LEF abstract build/layout/gigota.lef with
Magic's `lef write -hide`, in which everything but the pins is obstruction.

The hand-written gigota keeps the loads of the top cell's own wires as
typical kit MIMs to VSS (instances xw... in spice/gigota.spice), one on each
net, sized from the flat extraction of the top cell less those of its three
leaves (2.2 to 27.2 fF). tests/wires.test holds every estimate within 20 %
or 1 fF of that extraction. `make netlist` writes the top cell's LVS netlist,
build/netlist/gigota.spice, from the leaves and spice/gigota.spice without
the estimates, so one hand-written gigota serves simulation and LVS.

![drawn macro](doc/gigota.png)

### 3.2 The core

The drawn core is 298.8 x 102.8 um (30,726 um2 as sign-off measures it). A
row of PMOS devices in one n-well lies on top (OTA2's mirrors and loads,
then OTA1's cascode bias source, loads and feeds, OTA3's loads and the
CMFB's mirror), then the upper NMOS row with OTA2's CM
amplifier, OTA1's cascodes, OTA2's diode pair, OTA3's units, OTA3's cascodes
and the CMFB amplifier, then the input pair and the tails, and the resistors
and Miller capacitors along the bottom, with OTA2's 8 x 8 um capacitors at
the left above them. OTA1's cascode drains, OTA2's pair and OTA3's gates
stand side by side so that the L net is short. Every matched pair is
common-centroid (dummy A B B A dummy) except OTA2's CM amplifier pair, whose
0.5 um devices are too narrow to split, so it is drawn dummy A B dummy.
OTA3's 10 units lie in one row of 13 equal cells (D a b b a b D a a b a b D),
the units at offsets -5, -2, 1, 2, 4 and -4, -3, -1, 3, 5 about the middle
dummy, so that both sides' centroids fall on it. Each port is a 2 um metal4
pad, placed in columns at least 4 um apart so that the top cell reaches each
from below. The picture below is written by `make picture`
(layout/picture.py).

![drawn core](doc/gigota_core.png)

### 3.3 The trim array and the bias cell

The trim array (layout/gigota_trim.tcl, 226.6 x 131.6 um) holds all 71
mirror units (input 6, base 34, bits 16, 8, 4, 2 and 1) in one array of seven
rows of eleven unit slots between end dummies, 20 dummies in all. Each row is
the reverse of its mirror row and the middle row reads the same both ways,
so every leg is point-symmetric about bit 0's single unit at the centre; the
legs were then spread so that each leg's second moments about the centre
match the whole array's, which makes a bowl-shaped gradient move every leg
alike. Below the array, each leg's cascode (one multi-finger device) stands
beside its switches, the legs in the order of the pads along the bottom
edge.

The bias cell (layout/gigota_bias.tcl, 60.5 x 84.0 um) has four NMOS rows
and a PMOS row. The I_BE input mirror MBI and its copy MBP are interdigitated
finger by finger (D A B A B ... B A B A D), and so are their cascodes MCI and
MCP in 20 um fingers; both rows are mirrored about their middle, so each pair
shares its centroid.

## 4 Results

The table below gives the worst value of each binding row of the
specification and of the own rows over the three locked corners (tt 1.8 V
27 C, slow ss 1.62 V -40 C with resistors and capacitors high, fast ff
1.98 V 85 C with them low) and over the fixed-seed mismatch samples where the
row asks for them. Every figure comes from `signoff run signoff/gigota.toml`
on 2026-12-26 at commit 13e4958, kept by `make signoff-record` in
runs/signoff/gigota_report.json and gigota_values.csv. Sign-off simulates the
core, the bias cell and the trim array as extracted from their layouts by
Magic, joined by spice/gigota.spice with the top cell's wire loads (the
extracted layout in the table). The model row compares the model, fitted at
each corner, with the whole macro on the extracted layout.

| Figure | Limit | Worst value | Where | Netlist | Status |
|---|---|---|---|---|---|
| gmT at 50 uA, code 12, tt | 0.425 to 0.575 mS | 0.470 mS | tt | extracted layout | met |
| gmT at 50 uA, code 12, 27 C | 0.425 to 0.575 mS | 0.455 mS | slow | extracted layout | met |
| gmT after trim at the corner's own supply | +/-2 % | +0.47 % | tt | extracted layout | met |
| gmT after trim, 20 samples | +/-2 % | +0.59 % | tt, sample 20 | extracted layout | met |
| untrimmed gmT, 20 samples | +/-15 % | -8.87 % | tt, sample 8 | extracted layout | met |
| trim span up | at least 15 % | 15.47 % | fast | extracted layout | met |
| trim span down | at most -15 % | -15.05 % | fast | extracted layout | met |
| largest trim step, 20 samples | at most 1.499 % | 1.397 % | tt, sample 13 | extracted layout | met |
| largest trim step, corners | at most 1.499 % | 1.405 % | slow | extracted layout | met |
| linearity, 25 to 100 uA | at most 5 % | 3.64 % | slow | extracted layout | met |
| linearity, 25 to 100 uA, 85 C and 1.62 V (own) | at most 5 % | 3.88 % | slow, 85 C, 1.62 V | extracted layout | met |
| linearity, 10 to 100 uA (stretch) | at most 5 % | 13.98 % | slow | extracted layout | missed, gates nothing |
| -3 dB frequency at 100 uA | at least 100 MHz | 126 MHz | fast | extracted layout | met |
| -3 dB frequency at 100 uA (stretch) | at least 250 MHz | 126 MHz | fast | extracted layout | missed, gates nothing |
| -3 dB frequency at 100 uA, code 0 (own) | at least 100 MHz | 111 MHz | fast | extracted layout | met |
| THD, 200 mVpp, 1 MHz, 100 uA | at most -40 dB | -45.4 dB | slow | extracted layout | met |
| THD, 10 samples | at most -40 dB | -45.4 dB | tt, sample 5 | extracted layout | met |
| output CM error, 10 and 100 uA | +/-30 mV | -3.8 mV | fast, 100 uA | extracted layout | met |
| output CM error, 20 samples | +/-30 mV | -7.9 mV | tt, 100 uA, sample 20 | extracted layout | met |
| CMFB phase margin | at least 55 deg | 62.7 deg | fast, 10 uA | extracted layout | met |
| L CM loop phase margin | at least 55 deg | 65.7 deg | fast, 10 uA | extracted layout | met |
| output CM error after a supply ramp | +/-30 mV | -3.8 mV | fast, 100 uA | extracted layout | met |
| supply current at 100 uA, code 16 | at most 800 uA | 660 uA | tt | extracted layout | met |
| model against transistors | at most 3 % | 1.60 % | fast, 25 uA | model and extracted layout | met |
| peak output over 2 I_BE at the THD point (own) | at most 0.6 | 0.527 | slow | extracted layout | met |
| A0 = gmT R_out at 10 uA (own) | at least 34 dB | 35.6 dB | slow | extracted layout | met |
| A0 = gmT R_out at 100 uA (own) | at least 40 dB | 41.7 dB | slow | extracted layout | met |
| peak V(IBE) during the supply ramp (own) | at most 1 V | 0.892 V | slow, 100 uA | extracted layout | met |
| peak V(IREF) during the supply ramp (own) | at most 1 V | 0.944 V | slow, 10 uA | extracted layout | met |

Each drawn cell also has a configuration of its own, of kind analog, which
checks Magic's full rules and the kit's KLayout deck, LVS with Netgen, the
extraction and a row on that cell alone at the three locked corners. The
table below gives their figures from the same runs (runs/signoff/NAME_report.json).

| Configuration | Cell | Area | Row | Limit | Worst value | Netlist |
|---|---|---|---|---|---|---|
| gigota_core.toml | gigota_core | 30,726 um2 | gmT of the core with the bias and trim schematics | 0.425 to 0.575 mS | 0.536 mS (slow) | extracted core |
| gigota_bias.toml | gigota_bias | 5,085 um2 | tail copy ratio at 10 and 100 uA | 1.334 to 1.416 | 1.391 (fast, 10 uA) | extracted cell |
| gigota_trim.toml | gigota_trim | 29,812 um2 | I_B2 at code 12 | 74.37 to 78.97 uA | 76.63 uA (fast) | extracted cell |
| gigota_trim.toml | gigota_trim | | I_B2 at code 31 | 105.08 to 111.58 uA | 108.28 uA (fast) | extracted cell |
| gigota_macro.toml | gigota | 84,518 um2 | gmT at 50 uA, 27 C, every process corner | 0.425 to 0.575 mS | 0.455 mS (slow) | whole macro extracted flat |

All five configurations gave SIGNOFF PASS, with zero errors in Magic's rules
and in the kit's KLayout deck on every cell, an LVS match on every cell, and
the lef check of the top cell passed (15 pins, 307.86 x 274.535 um, no metal
outside a pin or an obstruction). The planted faults are caught: the CMFB
pair's gates swapped in the core's layout script (output_cm and startup in
gigota.toml, LVS in gigota_core.toml), the TRIM2 and TRIM1 pad labels
swapped in the trim array's script (trim_step_corners), one of bit 3's units
drawn in bit 2's leg (LVS in gigota_trim.toml), and the model's trim bits
swapped (model_agreement). The list signoff/pending holds three cases that
no row judges (the device headroom on the extracted layout, A0 at the hot,
low-supply crossings, and C_L per side at tt and the slow corner, over the L
node's budget), and no row.

On the schematic, `signoff sim signoff/gigota.toml cm --corner C --schematic
--samples 0` at the three locked corners at commit 13e4958 gave at least
63.1 degrees for the CMFB loop and 67.6 degrees for the L loop (both at the
fast corner and 10 uA). The extracted layout takes 0.5 degrees from the
first and 1.9 degrees from the second.

The figures below were printed by `make sim CORNER=tt TEMP=27 VDD=1.8` on
2026-12-26 at commit 13e4958, on the extracted layout from make pex
(runs/sim_corners.txt, which also holds the slow and fast corners). R_out and
C_out are per side with no DC load. C_out includes the CMFB's Miller and
sense capacitors and the top cell's wires on each output, which count in
full for differential signals, so a filter's own capacitor adds to it.

| Figure | 10 uA | 100 uA |
|---|---|---|
| A0 = gmT R_out | 36.4 dB | 46.2 dB |
| R_out per side | 840 kOhm | 221 kOhm |
| C_out per side | | 1.59 pF |
| CMFB phase margin | 66.3 deg | 72.2 deg |
| L loop phase margin | 71.5 deg | 72.0 deg |
| output CM error | -0.3 mV | -3.1 mV |

The same run printed gmT 0.470 mS at 50 uA, a -3 dB frequency of 139 MHz at
100 uA (121 MHz at code 0), THD -47.4 dB, C_L = 260 fF and gm2 + G_L =
230 uS per side of node L (from a current injected into L), input noise
30.6 nV/rtHz at 1 MHz (from .noise, with the two 500 ohm source resistors)
and a supply current of 660 uA.

Outside CI, the four crossings of process, temperature, supply and passives
were run with `make sim` on the extracted layout and the schematic, with
`make trim`, and with the bias cell's and the trim array's own benches on
their extracted cells, with the linearity sweep, at commit 13e4958
(runs/crossings.txt). Every figure holds except A0 at 100 uA at 85 C and
1.62 V (31.7 and 33.8 dB), which is listed in signoff/pending. Linearity
reads at most 3.88 % there (ss, 85 C, 1.62 V) and 4.22 % at ff, -40 C, the
least margin of any crossing run. The trim procedure was run on 200 mismatch
samples at tt on the extracted layout, with every unit of the drawn trim
array carrying its own mismatch, with `make trim-samples`
(runs/trim_samples.txt): no sample misses a trim row, the least joint
margin of the three trim rows is 0.084 points, and the untrimmed gmT has a
mean of -6.2 % and a sigma of 1.32 %. `make trim-array`
(runs/trim_array.txt, at commit 13e4958) leaves the built array 0.062
points over the three corners and 20 samples, and `make trim-unit` gives
the LSB unit a sigma(I) / I of 0.379 % on the schematic
(runs/trim_unit.txt).

The datasheet, doc/datasheet.rst, is written by `make datasheet`
(tcl/datasheet.tcl) from its template doc/datasheet_template.rst and the
records in runs/ only: the sign-off reports and tables (runs/signoff), the
model at the five I_BE points (runs/model-check.csv), the long sweep
(runs/sweep-ibe.csv) and the curves of `make characterise`
(runs/characterise), all made at commit 13e4958 on the extracted layout.
Each of its figures names the run behind it and its netlist. Its two main
curves are below: gmT against I_BE from 10 to 100 uA at the untrimmed code
at the three locked corners, on the extracted layout and on the model, and
gmT against the trim code at the three locked corners on the extracted
layout. In the long sweep every point from 24 uA up lies within 5 % of the
line fitted from 25 to 100 uA at every corner; below that, 6 points at tt, 7
at slow and 4 at fast lie outside it, as the stretch row linearity_wide
records.

![gmT against I_BE](doc/datasheet/gmt_ibe.png)

![gmT against trim code](doc/datasheet/gmt_code.png)

## 5 Use

| Command | Does |
|---|---|
| `make netlist` | netlists the six leaf schematics with xschem into build/netlist, and writes the core's netlist with its leaves and the top cell's LVS netlist (leaves and spice/gigota.spice without its wire estimates) |
| `make sim CORNER=tt TEMP=27 VDD=1.8` | runs the whole macro on the extracted layout (core, bias and trim from make pex, with the top cell's wire loads) and prints, under a title naming corner, temperature, supply, passives and view, gmT, the -3 dB frequency at the untrimmed code and at code 0, THD, CM errors and both loops' phase margins at 10 and 100 uA, A0, R_out and C_out, C_L and gm2 + G_L per side of node L (from a current injected into L), noise and current; RES and CAP (typical, high, low) set the passives, and VIEW=schematic uses the schematic leaves and also prints the device headroom |
| `make trim CORNER=tt SEED=7` | runs the production trim on that sample on the extracted layout and prints a titled table: the code, the untrimmed and the residual error, both spans, the largest step and beta over codes 0 to 7 and 24 to 31; takes RES and CAP too; VIEW=schematic uses the schematic leaves, and VIEW=model runs the same search on the model fitted at that corner |
| `make trim-samples SAMPLES=200` | runs the trim on seeds 1 to SAMPLES on the extracted layout (VIEW=schematic as an option) and writes runs/trim_samples_CORNER.csv (outside CI) |
| `make trim-array` | runs gmT against I_B2 at code 0 at tt, ss and ff and on 20 samples on the extracted layout, and searches the base leg and untrimmed code for the largest joint margin of the three trim rows (outside CI, runs/trim_array.txt) |
| `make trim-unit` | the LSB unit's current I_B2(code 1) - I_B2(code 0) on 40 seeds at tt on the schematic, with its sigma (outside CI, runs/trim_unit.txt) |
| `make layout` | draws the core, the bias cell and the trim array with their scripts in layout/, then the top cell gigota, into build/layout/CELL.gds, and writes the top cell's LEF abstract build/layout/gigota.lef |
| `make drc` | Magic's full rules and the kit's KLayout deck on one thread, on every drawn cell; prints both counts for each and fails on any error |
| `make lvs` | extracts every drawn cell flat with Magic and matches it with Netgen and the kit's setup against build/netlist/CELL.spice; prints each verdict |
| `make pex` | capacitance-only flat extraction of every drawn cell into build/pex/CELL.spice; prints the count and sum of the capacitors of each |
| `make layout drc lvs pex CELL=gigota_trim` | the same for one cell (gigota_core, gigota_bias, gigota_trim or gigota) |
| `make picture` | redraws doc/gigota_core.png and doc/gigota.png from the layouts (KLayout) |
| `make device` | runs the device gm bench and OTA2's diode bench (beta and gate capacitance at eight sizes) at the three corners (runs/ota2_device.txt) |
| `make test` | netlists, draws, checks and extracts every cell, builds the logic's image, runs the tcltest suite and `signoff run` on the seven configurations, and prints signoff/pending |
| `make synth` | synthesises rtl/gigota_lpf_cal.sv with yosys onto sky130_fd_sc_hd (build/synth), builds its Icarus image for d_cosim, and types the gates into spice/gigota_lpf_cal.spice with tcl/gates.tcl |
| `make lpf-sim CORNER=tt TEMP=27 VDD=1.8 FCLK=32` | runs the whole filter (lpf_tran) at FCLK, and at 16 and 32 MHz for THD, and prints under a title with its conditions and view the code, calibration time, f0, Q, DC gain, THD at both clocks, the clock tone, CM errors and supply current; VIEW=schematic uses gigota's schematic leaves, RES and CAP as for make sim; FCLK must lie in 16 to 48 |
| `make lpf-terms` | the calibration window's terms (leak, the share lost at the swap, chop edges, comparator lag, settle interval) at 16, 32 and 48 MHz and the comparator's offset over 20 samples, at tt on schematics, into runs/lpf_cal.txt (outside CI) |
| `make model-check CORNER=tt` | fits the model at that corner, runs it and the whole macro (extracted layout) at 25, 40, 50, 75 and 100 uA, and prints gmT on each, the error, and the trim code that each chooses |
| `make model-record` | the same at the three locked corners, into runs/model-check.csv (outside CI) |
| `make sweep-ibe` | gmT from 10 to 100 uA in 2 uA steps at the three locked corners on the extracted layout and on the model, into runs/sweep-ibe.csv with each point's failure (outside CI) |
| `make characterise` | the datasheet's curves on the extracted layout (frequency response, THD, noise, temperature, supply, trim code, supply current, R_out and C_out) into runs/characterise (outside CI) |
| `make signoff-record` | keeps each configuration's last sign-off report (verdict, figures, checks and inputs), table and commit in runs/signoff, and the top cell's pins from its LEF in runs/signoff/gigota_pins.csv, refusing a partial run or one made from other sources |
| `make datasheet` | writes doc/datasheet.rst and doc/datasheet/*.png from the template doc/datasheet_template.rst and the records in runs/ (needs gnuplot) |

CORNER is a process corner (tt, ss, ff, sf, fs), TEMP lies in -40 to 85 C,
VDD in 1.62 to 1.98 V and SEED is a whole number (0 for no mismatch). RES
and CAP must both be typical or both be high or low. Any other value stops
the command with an error and no figure.

make lvs drops the end dummies (gate, source and drain on one supply) from
the extraction before Netgen, because the schematic has none. Sign-off's own
LVS drops shorted dummies by itself.

The test command is `make test`; `.ci/run` installs what it needs and calls
it. On a clean clone at commit 2ae7ead with an empty HOME, `.ci/run` took
67 min 41 s on 8 cores and passed: SIGNOFF PASS for gigota's five
configurations, SIGNOFF OPEN for gigota_lpf_cal and gigota_lpf (every
failure on signoff/pending), and 387 tcltest cases passed. gigota_lpf alone
took about 52 minutes, against the 25 to 30 that the filter's plan set: one
whole-filter transient costs about 20 to 28 CPU-minutes (six gigotas, most
of their transistors in the trim arrays, and a 6 us start-up with the clock
running), far over the plan's trial. The simulated time cut so far is the
transient step, allowed to grow to 4 ns; no row or sample was cut.

## 6 Filter mode: gigota_lpf

gigota_lpf is a second-order Butterworth gm-C low-pass built from four
gigota cells, with f0 = f_CLK / 16 (1 to 3 MHz for a 16 to 48 MHz clock),
calibrated on chip against the clock. A fifth gigota, the master GM,
integrates its output current on a floating hold capacitor CH for 16 clock
periods with a 50 mV input from a resistor string, chopped at the middle of
the window, and a latched comparator sets V_H against a 250 mV tap of the
same string. A successive-approximation search over a 10-bit I_BE DAC
(six coarse bits of 2 uA, four fine bits of 0.125 uA) makes ten such
decisions, about 263 clock periods, and freezes the code. The code holds
until the next release of RST_N, rising edge of CAL or serial load, so f0
follows gmT's drift with temperature (datasheet section 4.5), and the filter
is calibrated again after a change of temperature. The DAC's five matched
PMOS sources give the same I_BE to GM and to the four filter cells,
so f0 rests on a ratio of resistors, a ratio of capacitors and a count of
clock periods. G1, G2 and G3 share one CM amplifier through gigota's PCMFB
pin. The logic is synthesisable SystemVerilog, synthesised onto
sky130_fd_sc_hd with yosys. Every block is a first cut, sized at tt on
schematics; none is drawn yet.

```
        IREF                      CLK RST_N CAL   SEN SDI SDO
          |                        |    |    |     |   |   |
   +-------------+  RST CHOP    +-------------------------------+
   |     ref     |  STROBE <----|  cal: sequence, SAR register, |--- DONE
   | IREF copies,|              |  serial port, clock gate      |
   |   string    |              +-------------------------------+
   +-------------+                 ^ CMP        | CODE9..0
     |dVM   |dVS         +-----------+          v
     |      +----------->| comparator|    +-----------+
     v                   +-----------+    | DAC and   |
   +----+ chop +--------+     ^ HP HN     | five I_BE |
   | GM |----->| CH,    |-----+           | sources   |
   +----+      | reset  |                 +-----------+
     ^         +--------+                   | I_BE x5
     +--------------------------------------+ to GM and G1 to G4
  INP --+------+  X1  +------+  X2
  INN --|  G1  |--+-->|  G4  |--+------------------------> OUTP OUTN
        +------+  |   +------+  |
             C1 ==+             +== C2
        +------+  |   +------+  |
        |  G2  |<-+---|  G3  |<-+
        +------+      +------+
    PCMFB of G1, G2, G3 joined
```

### 6.1 Pins

The subcircuit gigota_lpf in spice/gigota_lpf.spice has these pins, in this
order. It is not drawn, so it has no sides or layers yet.

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | VCM +/- 100 mV, 200 mVpp differential | filter input |
| OUTP, OUTN | output | VCM, 200 mVpp differential | filter output (X2), for a high-impedance load |
| VCM | input | 1.2 V | common-mode reference, and the string's midpoint |
| IREF | input | 10 uA into the pin, under 1 V | reference for the five cells, the DAC, the string and the comparator |
| CLK | input | 16 to 48 MHz, 0 or VDD | calibration clock, f0 = f_CLK / 16 |
| RST_N | input | 0 or VDD | low: logic reset, code 400 (I_BE 50 uA), so the filter passes signal untuned; its release starts a calibration. Hold it low for 6 us after VDD and IREF are up (doc/failures.rst, 6.8) |
| CAL | input | 0 or VDD | a rising edge starts a calibration |
| DONE | output | 0 or VDD | high once the code is frozen |
| SEN, SDI, SDO | input, input, output | 0 or VDD | serial read and load of the 10-bit code, clocked by CLK |
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | one supply for the analog cells and the logic |

A frame holds SEN high for exactly 11 rising edges of CLK. SDI at the first
edge is 1 to load and 0 to read, and the code follows MSB first on the next
ten. SDO gives CODE9 to CODE0 after edges 1 to 10. A load reaches the code,
and raises DONE, on the second rising edge after SEN falls, and a frame of
any other length loads nothing.

### 6.2 Cells

| Cell | Source | Contents |
|---|---|---|
| gigota_lpf_ref | xschem | IREF mirror at 40 uA, seven cascoded PMOS copies of 10 uA (GM, G1 to G4, DAC, comparator), poly string of ten units centred on VCM with the taps dVM (50 mV) and dVS (250 mV) |
| gigota_lpf_dac | xschem | 10-bit current DAC of 63 coarse and 15 fine units and its output mirror, five matched PMOS I_BE sources |
| gigota_lpf_hold | xschem | input and output choppers (transmission gates), CH of twelve 29.95 um MIM units (21.7 pF), reset switch |
| gigota_lpf_cmp | xschem | preamplifier of 120/4 input pairs, second stage, StrongARM latch and SR latch |
| gigota_lpf_cap | xschem | C1 of 23 and C2 of 54 MIM units of 15.6 um |
| gigota_lpf_cal | rtl/gigota_lpf_cal.sv | sequence counter, SAR register, hold reset, chopper and strobe timing, DONE, CAL restart, serial port, clock gate; synth/gigota_lpf_cal.ys synthesises it and tcl/gates.tcl types the gates into spice/gigota_lpf_cal.spice on the kit's standard-cell netlists (generated, committed with its generator) |
| gigota_lpf_tune, gigota_lpf | spice/gigota_lpf.spice | GM and the calibration blocks; the filter with G1 to G4, the capacitors and the estimated wire loads on X1 and X2 |

The filter's benches run the synthesised gate netlist in Icarus Verilog
through ngspice's d_cosim (spice/gigota_lpf_cal_cosim.spice), because the
2,432 transistors of the logic cost more than the analog blocks
(doc/failures.rst, 6.2). signoff/gigota_lpf_cal.toml runs the typed
transistor netlist of the logic alone at the three corners with a 48 MHz
clock and checks its settle interval, window, swap and decision counts.

### 6.3 Results

Every figure below comes from `signoff run signoff/gigota_lpf.toml`
started on the design of commit 13e4958 on 2026-12-26 and kept in
runs/signoff/gigota_lpf_report.json and gigota_lpf_values.csv (the spec
check took 53 minutes on this machine), at the three corners of
gigota's specification (tt 1.8 V 27 C; slow ss 1.62 V -40 C with resistors
and capacitors high; fast ff 1.98 V 85 C with them low) and over five
fixed-seed mismatch samples at tt where the row asks. gigota's three leaves
are simulated as extracted from their layouts, the filter's own blocks from
their schematics, and the logic as its synthesised gates in Icarus. The
filter is a first cut: lpf_function_typ, the row that must hold, is met, and
the five rows missed stand in signoff/pending with their figures, with the
logic's window row of signoff/gigota_lpf_cal.toml.

The f0 figures are those of a 200 mVpp sine. At small signal the calibrated
f0 lies higher, and fails +/-3 % at slow and fast: the -90 degree point of
the calibrated filter reads +2.37 % at tt, +3.92 % at slow and +3.05 % at
fast at 32 MHz (runs/lpf_f0_small_signal.txt, outside CI, gigota extracted).

| Row | Figure | Limit | Worst value | Where | Status |
|---|---|---|---|---|---|
| lpf_function_typ | calibrated f0 against f_CLK / 16 at 32 MHz, tt | +/-3 % | -0.34 % | tt | met |
| lpf_f0 | the same at every corner | +/-3 % | +1.24 % | slow (tt -0.34, fast -0.10) | met at 200 mVpp only |
| lpf_f0_samples | the same over 5 samples | +/-3 % | -1.99 % | tt, sample 1 (-1.99 to +0.33) | met |
| lpf_q | Q against 1 / sqrt(2) | +/-5 % | +2.70 % | fast | met |
| lpf_q_samples | the same over 5 samples | +/-5 % | +3.93 % | tt, sample 4 | met |
| lpf_gain | DC gain from steps of +/-50 mV | +/-0.5 dB | -0.057 dB | slow | met |
| lpf_thd | THD at f0 / 4, 200 mVpp, 32 MHz | at most -40 dB | -36.7 dB | slow (tt -39.3, fast -40.3) | missed, pending |
| lpf_thd_low | THD at f0 / 4, 200 mVpp, 16 MHz | at most -40 dB | -31.9 dB | slow (tt -34.6, fast -35.8) | missed, pending |
| lpf_spur | tone at f_CLK, input at VCM, against 200 mVpp | at most -60 dB | -124.3 dB | fast | met |
| lpf_supply | supply current, calibrating or in use | at most 2.6 mA | 2.49 mA | tt | met |
| lpf_f0_range | calibrated f0 at 16 and 48 MHz | +/-3 % | +3.42 % | slow, 48 MHz (others -1.68 to +1.11) | missed, pending |
| lpf_cm | larger CM error of X1 and X2 | +/-30 mV | -2.43 mV | fast | met |
| lpf_cm_samples | the same over 5 samples | +/-30 mV | -8.39 mV | tt, sample 1 | met |
| lpf_cm_share | largest supply current of the three X1 cells over their mean | at most 1.2 | 1.000 | every corner (1.007 on tt sample 1, which the row does not judge) | met |
| lpf_cm_margin | smaller phase margin of the X1 and X2 CM loops, code 400 | at least 55 deg | 67.8 deg | fast | met |
| lpf_noise | output noise, 1 kHz to 8 MHz, code 400 | at most 130 uV | 128.5 uV | fast (tt 110.4) | met |
| lpf_cal_time | periods from RST_N's release to DONE | at most 320 | 262.65 | every corner, 48 MHz | met |
| lpf_cal_gm | calibrated gmT against 15.81 uS per MHz, 32 MHz | +/-3 % | +14.7 % | slow (tt +0.03, fast -11.6) | missed, pending: the target does not follow the corner's capacitance |
| lpf_cal_gm_range | the same at 16 and 48 MHz | +/-3 % | +16.8 % | slow, 48 MHz (tt -1.15 and +1.45) | missed, pending, as lpf_cal_gm |
| cal_bench | failures of the logic's self-checking testbench | 0 | 0 | RTL and gates | met |
| cal_reset | unknown outputs after reset | 0 | 0 | RTL and gates | met |
| lpf_logic_window (gigota_lpf_cal) | window on the logic's transistors, 48 MHz | 15.9 to 16.1 periods | 14.999 | slow (15.999 at tt and fast) | missed, pending |

The planted fault of the chopper's swap one period late in the RTL is
caught by cal_bench. The planted fault of one CH unit short moves the
calibrated gmT by about -7 % at tt, but sign-off cannot count it as caught
while lpf_cal_gm fails at slow and fast without it, so it stands in
signoff/pending too (doc/failures.rst, 6.18). make lpf-sim gives the same
figures at tt with gigota extracted (runs/lpf_sim_tt.txt, 19 minutes on
this machine, shared with other runs). The calibration window's terms,
measured on the lpf_window bench before CH was last sized, are in
runs/lpf_cal.txt (make lpf-terms, with the earlier CH of 31.5 um units).

A user holds RST_N low for 6 us after VDD and IREF are up: each gigota's
IREF node charges from its 10 uA and settles only then (doc/failures.rst,
6.8). The logic's window is one period short on its transistors at slow
with a 48 MHz clock (doc/failures.rst, 6.16).

### 6.4 How the benches measure

- Every transient bench starts from the supply ramp with the clock running
  and releases RST_N at 6 us (doc/failures.rst, 6.8). lpf_cal calibrates
  the tune block with one gigota on IB1, calibrates again after a CAL pulse,
  and measures that gigota's DC gmT with the clock stopped. lpf_tran and
  lpf_range calibrate the whole filter, then stop the clock through DC
  steps of +/-50 mV, a 200 mVpp sine at f_CLK / 16 and one at f0 / 4, and
  run it again through a quiet segment for the clock tone. f0 and Q are
  solved together from the complex response of a 200 mVpp sine at
  f_CLK / 16 with the DC gain, where the cells' compression lowers f0 below
  its small-signal value (tcl/lpf.tcl, with its tcltest cases in
  tests/lpf.test).
- lpf_cm loads code 400 through the serial port, measures the CM errors of
  X1 and X2 and the three X1 cells' supply currents closed loop, and then
  breaks both CM loops at gigota_open's seam pins for their margins. Its
  load-share row is the largest of the three cells' supply currents over
  their mean, which is what a fight between CM amplifiers moves.
- The AC analysis of lpf_cm and the .noise analysis of lpf_noise start from
  an operating point, where d_cosim gives no outputs (doc/failures.rst,
  6.7): lpf_noise types the logic's reset state as a table (code 400), and
  lpf_cm gives the cells 50 uA from ideal sources for its margins. Both run
  at code 400, not at a calibrated code.
- The comparator decides on V_H as it was 7.8 ns before the strobe
  (doc/failures.rst, 6.6); CH is sized with that lag in, so it spreads the
  calibrated gmT over the clock range instead of shifting it.

## 7 Tools

gigota needs ngspice 45 (with its XSPICE code models and d_cosim), xschem
with the SKY130 kit and its standard cells under PDK_ROOT, Magic 8.3, Netgen
1.5, KLayout, Icarus Verilog 13 (iverilog and vvp, and ngspice's ivlng
bridge) for the model and the filter's logic, yosys for the logic's
synthesis, tclsh 8.6 with tcltest and tcllib, GNU make and patch, gnuplot for
`make datasheet` only, and the sign-off command `signoff`.
`signoff run signoff/gigota.toml` judges every row of the specification at
the locked corners on the three extracted leaves, and gigota_core.toml,
gigota_bias.toml and gigota_trim.toml check each drawn leaf's DRC, LVS and
extraction with one row on it alone, and gigota_macro.toml the top cell's
DRC, LVS, extraction and LEF with one gmT row on the whole macro extracted
flat. `signoff run signoff/gigota_lpf.toml` judges the filter mode's rows
at the same three corners, and gigota_lpf_cal.toml its logic on the kit's
transistors. The last line of each is the verdict, and only SIGNOFF PASS is
signed off.
SIGNOFF OPEN means that every failure is on the list signoff/pending, which
CI prints.

## 8 Repository

| Folder | Contains |
|---|---|
| xschem/ | leaf cell schematics and symbols (gigota's and the filter mode's), xschemrc |
| spice/ | hand-written core and top levels, the filter and its calibration, the logic's d_cosim wrapper, and the logic typed into the kit's standard-cell netlists (generated by tcl/gates.tcl) |
| rtl/ | the filter's calibration logic gigota_lpf_cal.sv and its two Icarus testbenches |
| synth/ | the yosys script that synthesises the logic onto sky130_fd_sc_hd |
| layout/ | one Magic script per drawn cell and the shared drawing procedures (draw.tcl), the DRC and extraction scripts, the picture script |
| benches/ | one ngspice deck per bench (gigota's and the filter's), the trim tester, the model bench, the logic's testbench runner and the post scripts |
| model/ | the real-number model gigota.sv and its Icarus testbench |
| tcl/ | measurement code (raw reader, THD, line fit, trim search, trim samples, wire loads, LEF reader, the filter's f0 and Q solver), make sim and make lpf-sim, the window terms (make lpf-terms), the gate typer, the header writer, the model fit, the long sweep, the characterisation, the sign-off recorder and the datasheet writer |
| tests/ | tcltest suite, test cases and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | records of runs outside CI: crossings, the calibration window's terms (lpf_cal.txt), the filter at tt (lpf_sim_tt.txt) and its small-signal f0 (lpf_f0_small_signal.txt), the 200-sample trim, the trim array search, the LSB unit, OTA2's device bench, the model at the locked corners, the long sweep, the characterisation, and the last sign-off reports and tables with the top cell's pins |
| doc/ | the datasheet (generated from its template) and its plots, design review, design failures and the pictures of the macro and the core |
