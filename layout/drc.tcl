# =============================================================================
# drc.tcl             Magic full-rule DRC of a drawn cell
# =============================================================================

# Reads the GDS of the cell named by CELL as its layout script wrote it. The
# last line is "magic drc errors = N"; make drc fails on any other count or
# on no line.
set cell $::env(CELL)

gds readonly true
gds read build/layout/$cell.gds
load $cell
select top cell
drc style drc(full)
drc on
drc check
drc catchup

# drc count skips the subcells, so count the boxes of every rule
set total 0
foreach {why boxes} [drc listall why] {
    puts [format "  %-60s %d" $why [llength $boxes]]
    incr total [llength $boxes]
}
puts "magic drc errors = $total"
quit -noprompt
