# =============================================================================
# trim_unit.tcl       mismatch of the trim array's LSB unit
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl header.tcl]
source [file join $root tcl bench.tcl]

set corner tt
set temp   27
set vdd    1.8
set seeds  40

if {[llength $argv] == 1 && [string is integer -strict [lindex $argv 0]]
        && [lindex $argv 0] > 1} {
    set seeds [lindex $argv 0]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh tcl/trim_unit.tcl ?SEEDS?"
    exit 1
}

# The LSB unit is bit 0 alone, so its current is I_B2 at code 1 less I_B2
# at code 0 of the same sample.
set units {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set folder [file join $root build trim_unit $seed]
    if {[catch {
        set figures [gigota::bench::run trim_cell $folder \
            [gigota::header::text $corner $temp $vdd $seed] [list "vdd = $vdd"]]
        set unit [expr {[dict get $figures ib2_code_01] - [dict get $figures ib2_code_00]}]
    } message]} {
        puts stderr "trim_unit: seed $seed: $message"
        exit 1
    }
    lappend units $unit
}

# statistics
set mean [expr {[tcl::mathop::+ {*}$units] / double($seeds)}]
set sum 0.0
foreach unit $units {
    set sum [expr {$sum + ($unit - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / ($seeds - 1))}]

puts [format "LSB unit of the trim array at %s, %s C, %s V, seeds 1 to %d, schematic" \
    $corner $temp $vdd $seeds]
puts [format "  %-24s %10.4f uA" "mean unit current" $mean]
puts [format "  %-24s %10.4f uA" "sigma" $sigma]
puts [format "  %-24s %10.3f %%" "sigma(I) / I" [expr {$sigma / $mean * 100.0}]]
