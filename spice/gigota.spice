* =============================================================================
* gigota.spice             gigota macro: core, bias and trim
* =============================================================================

* -----------------------------------------------------------------------------
* Macro with both CM loops open at the core's seam pins
* -----------------------------------------------------------------------------
* The cm bench probes the loops here. Everything else uses gigota below.
.subckt gigota_open INP INN OUTP OUTN VCM IBE IREF TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 LCMS LCMG CMS CMG VDD VSS

* The IBE pin is also the gate of every tail cascode (TAILC).
xcore INP INN OUTP OUTN VCM tailg IBE pload nbias tail2 LCMS LCMG CMS CMG
+ VDD VSS gigota_core
xbias IBE nref tailg pload nbias VDD VSS gigota_bias
xtrim IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 tail2 nref VDD VSS gigota_trim

* estimated wire loads
* bias lines run about 150 um from the bias cell into the core
xwtg tailg VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwpl pload VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwnb nbias VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* I_B2 line from the trim array to OTA2's sources
xwt2 tail2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends gigota_open

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
.subckt gigota INP INN OUTP OUTN VCM IBE IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VDD VSS
xopen INP INN OUTP OUTN VCM IBE IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ lcm lcm cm cm VDD VSS gigota_open
.ends gigota
