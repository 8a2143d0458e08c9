# =============================================================================
# extract.tcl         flat extraction of the drawn core for LVS or PEX
# =============================================================================

# Run from build/lvs or build/pex with MODE set to lvs (devices only) or pex
# (devices and capacitance to substrate and between nets).
set mode $::env(MODE)

gds readonly true
gds read ../layout/gigota_core.gds
load gigota_core

# Extracted with its MIM subcells in place, the core came out 30 fF lighter
# than the same layout flattened, which is what sign-off extracts, so it is
# flattened first.
flatten gigota_core_flat
load gigota_core_flat
cellname delete gigota_core
cellname rename gigota_core_flat gigota_core
select top cell

extract do local
extract no resistance
if {$mode eq "pex"} {
    extract do capacitance
    extract do coupling
} else {
    extract no capacitance
    extract no coupling
}
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
if {$mode eq "pex"} {
    ext2spice cthresh 0
}
ext2spice -o gigota_core.spice
quit -noprompt
