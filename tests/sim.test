# =============================================================================
# sim.test          make sim arguments and failures
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].sim]
file delete -force $scratch
file mkdir $scratch

proc sim {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tcl sim.tcl] {*}$args} output]
    list $status $output
}

# The commands that make would run for TARGET, with none of the caller's
# make or corner settings in the environment.
proc dry_run {target args} {
    global env
    set names {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES CORNER TEMP VDD SEED RES CAP VIEW}
    set saved {}
    foreach name $names {
        if {[info exists env($name)]} {
            lappend saved $name $env($name)
            unset env($name)
        }
    }
    set status [catch {exec make -n -C $::root $target {*}$args 2>@1} output]
    array set env $saved
    if {$status} {
        error "make -n $target failed: $output"
    }
    return $output
}

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

test sim-1.1 {a kit corner that does not exist stops with no figure} -body {
    lassign [sim nokit 27 1.8] status output
    list $status [string match "*CORNER must be one of*" $output] [string match "*gmT*" $output]
} -result {1 1 0}

test sim-1.2 {a temperature out of range stops with no figure} -body {
    lassign [sim tt 200 1.8] status output
    list $status [string match "*TEMP must be*" $output] [string match "*gmT*" $output]
} -result {1 1 0}

test sim-1.3 {a supply out of range stops with no figure} -body {
    lassign [sim tt 27 2.5] status output
    list $status [string match "*VDD must be*" $output]
} -result {1 1}

test sim-1.4 {a missing argument stops} -body {
    lindex [sim tt 27] 0
} -result 1

test sim-1.5 {a passive corner the kit lacks stops with no figure} -body {
    lassign [sim tt 27 1.8 --res typical --cap nokit] status output
    list $status [string match "*CAP must be one of*" $output] [string match "*gmT*" $output]
} -result {1 1 0}

test sim-1.6 {an unknown view stops with no figure} -body {
    lassign [sim tt 27 1.8 --view nokit] status output
    list $status [string match "*view must be schematic or extracted*" $output] [string match "*gmT*" $output]
} -result {1 1 0}

test sim-1.7 {an unknown option stops} -body {
    lassign [sim tt 27 1.8 --corner ff] status output
    list $status [string match "*unknown option '--corner'*" $output]
} -result {1 1}

test sim-1.8 {the extracted view needs the extraction} -setup {
    set saved $gigota::bench::root
    set gigota::bench::root [file join [tcltest::temporaryDirectory] nokit]
} -body {
    gigota::bench::netlist extracted
} -cleanup {
    set gigota::bench::root $saved
} -returnCodes error -match glob -result {netlist */nokit/build/pex/gigota_core.spice is missing*}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

test sim-2.1 {a figure that a bench did not print is an error, not a zero} -body {
    gigota::bench::figure {gmt_ms 0.5} f3db_mhz ac
} -returnCodes error -result {ac printed no f3db_mhz}

test sim-2.2 {a figure that a bench printed is returned as printed} -body {
    gigota::bench::figure {gmt_ms 0.5 f3db_mhz 184.2} f3db_mhz ac
} -result 184.2

# -----------------------------------------------------------------------------
# Default view and title
# -----------------------------------------------------------------------------

test sim-3.1 {the script's default view is the extracted layout} -body {
    dict get [gigota::sim::options {tt 27 1.8}] view
} -result extracted

test sim-3.2 {make sim passes the extracted view by default} -body {
    regexp -line {^tclsh tcl/sim\.tcl tt 27 1\.8\s+--view extracted$} [dry_run sim]
} -result 1

test sim-3.3 {make sim builds the extraction for the default view} -body {
    string match "*make pex: *" [dry_run sim]
} -result 1

test sim-3.4 {make sim VIEW=schematic passes the schematic view} -body {
    set output [dry_run sim VIEW=schematic]
    list [regexp -line {^tclsh tcl/sim\.tcl tt 27 1\.8\s+--view schematic$} $output] \
        [string match "*make pex: *" $output]
} -result {1 0}

test sim-3.5 {the title names the extracted layout} -body {
    gigota::sim::title [gigota::sim::options {tt 27 1.8}]
} -result {gigota at tt, 27 C, 1.8 V, resistors typical, capacitors typical, extracted layout}

test sim-3.6 {the title names the schematic and the corner's own passives} -body {
    gigota::sim::title [gigota::sim::options {ss -40 1.62 --view schematic}]
} -result {gigota at ss, -40 C, 1.62 V, resistors high, capacitors high, schematic}

test sim-3.7 {the title names passives that were given} -body {
    gigota::sim::title [gigota::sim::options {ff 85 1.98 --res typical --cap typical}]
} -result {gigota at ff, 85 C, 1.98 V, resistors typical, capacitors typical, extracted layout}

# -----------------------------------------------------------------------------
# Node L
# -----------------------------------------------------------------------------

# Needs make netlist and make pex. Extraction adds capacitance only, so the
# conductance must not move between the views.
test sim-4.1 {C_L and gm2 + G_L per side on both views at tt} -body {
    set header [gigota::header::text tt 27 1.8 0]
    foreach view {schematic extracted} {
        set figures($view) [gigota::bench::run lnode [file join $scratch lnode_$view] \
            $header {"vdd = 1.8" "vcm = 1.2" "ibe = 100e-6"} $view]
    }
    set wrong {}
    foreach view {schematic extracted} {
        set capacitance [gigota::bench::figure $figures($view) c_l_ff lnode]
        set conductance [gigota::bench::figure $figures($view) g_l_us lnode]
        if {$capacitance < 10 || $capacitance > 2000} {
            lappend wrong "$view C_L $capacitance fF"
        }
        if {$conductance < 10 || $conductance > 2000} {
            lappend wrong "$view gm2 + G_L $conductance uS"
        }
        foreach name {c_l_1mhz_ff c_l_20mhz_ff} {
            set value [gigota::bench::figure $figures($view) $name lnode]
            if {abs($value / $capacitance - 1) > 0.01} {
                lappend wrong "$view $name $value against $capacitance at 10 MHz"
            }
        }
    }
    set schematic [dict get $figures(schematic) c_l_ff]
    set extracted [dict get $figures(extracted) c_l_ff]
    if {$extracted <= $schematic} {
        lappend wrong "extracted C_L $extracted fF not above schematic $schematic fF"
    }
    set ratio [expr {[dict get $figures(extracted) g_l_us] / [dict get $figures(schematic) g_l_us]}]
    if {abs($ratio - 1) > 0.01} {
        lappend wrong "gm2 + G_L differs by a ratio of $ratio between the views"
    }
    set wrong
} -result {}

file delete -force $scratch
cleanupTests
