* =============================================================================
* gigota.spice             gigota macro: core, bias and trim
* =============================================================================

* The three leaves are drawn. The instances xw... below are the loads of the
* top cell's own wires on each net, as typical kit MIMs to VSS sized from the
* top cell's extraction less its leaves'; make netlist leaves them out of the
* top cell's LVS netlist, and tests/wires.test compares them with the
* extraction.

* -----------------------------------------------------------------------------
* Macro with both CM loops open at the core's seam pins
* -----------------------------------------------------------------------------
* The cm bench probes the loops here. Everything else uses gigota below.
.subckt gigota_open INP INN OUTP OUTN VCM IBE IREF TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 LCMS LCMG CMS CMG PCMFB VDD VSS

* The IBE pin is also the gate of every tail cascode (TAILC).
xcore INP INN OUTP OUTN VCM tailg IBE pload nbias tail2 LCMS LCMG CMS CMG
+ PCMFB VDD VSS gigota_core
xbias IBE nref tailg pload nbias VDD VSS gigota_bias
xtrim IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 tail2 nref VDD VSS gigota_trim

* bias lines in the channel between the core and the lower row
xwtg tailg VSS sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86
xwpl pload VSS sky130_fd_pr__cap_mim_m3_1 w=3.40 l=3.40
xwnb nbias VSS sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41
xwib IBE   VSS sky130_fd_pr__cap_mim_m3_1 w=3.36 l=3.36
xwnr nref  VSS sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xwtl tail2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.70 l=2.70

* signal pins
xwip INP   VSS sky130_fd_pr__cap_mim_m3_1 w=3.50 l=3.50
xwin INN   VSS sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xwop OUTP  VSS sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
xwon OUTN  VSS sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54
xwcm VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
xwpc PCMFB VSS sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49

* reference and trim pins, each a short drop to the bottom edge
xwir IREF  VSS sky130_fd_pr__cap_mim_m3_1 w=0.90 l=0.90
xwr4 TRIM4 VSS sky130_fd_pr__cap_mim_m3_1 w=0.90 l=0.90
xwr3 TRIM3 VSS sky130_fd_pr__cap_mim_m3_1 w=0.90 l=0.90
xwr2 TRIM2 VSS sky130_fd_pr__cap_mim_m3_1 w=0.90 l=0.90
xwr1 TRIM1 VSS sky130_fd_pr__cap_mim_m3_1 w=0.90 l=0.90
xwr0 TRIM0 VSS sky130_fd_pr__cap_mim_m3_1 w=0.90 l=0.90

.ends gigota_open

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
.subckt gigota INP INN OUTP OUTN VCM IBE IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ PCMFB VDD VSS
xopen INP INN OUTP OUTN VCM IBE IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ lcm lcm cm cm PCMFB VDD VSS gigota_open

* the seams, joined on metal5 over the core
xwlc lcm VSS sky130_fd_pr__cap_mim_m3_1 w=1.91 l=1.91
xwcs cm  VSS sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56
.ends gigota
