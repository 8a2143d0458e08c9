# =============================================================================
# drc.tcl             Magic full-rule DRC of the drawn core
# =============================================================================

# Reads the core's GDS as written by layout/gigota_core.tcl. The last line is
# "magic drc errors = N"; make drc fails on any other count or on no line.
set gds build/layout/gigota_core.gds

gds readonly true
gds read $gds
load gigota_core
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
