# =============================================================================
# extract.tcl         flat extraction of a drawn cell for LVS or PEX
# =============================================================================

# Run from build/lvs/CELL or build/pex/CELL with CELL set to the cell and
# MODE to lvs (devices only) or pex (devices and capacitance to substrate and
# between nets).
set mode $::env(MODE)
set cell $::env(CELL)

gds readonly true
gds read ../../layout/$cell.gds
load $cell

# Extracted with its MIM subcells in place, the core came out 30 fF lighter
# than the same layout flattened, which is what sign-off extracts, so every
# cell is flattened first.
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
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
ext2spice -o $cell.spice
quit -noprompt
