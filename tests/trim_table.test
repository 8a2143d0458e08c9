# =============================================================================
# trim_table.test          make trim arguments, title and table
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl trim.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].table]
file delete -force $scratch
file mkdir $scratch

proc trim {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tcl trim.tcl] {*}$args} output]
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

# bench output of a run at code 15, as benches/trim.tcl prints it
set printed [join {
    "code = 15"
    "err_trim_pct = -0.1340"
    "err_untrim_pct = 2.9610"
    "span_hi_pct = 15.6100"
    "span_lo_pct = -15.4500"
    "step_max_pct = 1.3700"
    "gmt_untrim_ms = 0.514805"
    "gmt_trim_ms = 0.499330"
    "step_00 = -1.3700"
    "beta_lo = 0.46112"
    "beta_hi = 0.43070"
} "\n"]

proc garble {name value} {
    regsub -line "^$name = .*\$" $::printed "$name = $value"
}

# the stand-in's bench output, from a run of a second or so
proc standin_output {} {
    global env root cases scratch
    set folder [file join $scratch standin]
    file delete -force $folder
    file mkdir $folder
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER)  [file join $cases trim_header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases gigota_standin.spice]
    set env(SIGNOFF_DIR)     $folder
    set here [pwd]
    cd $root
    set status [catch {
        exec [info nameofexecutable] [file join $root benches trim.tcl] --upper {} 2>@1
    } output]
    cd $here
    array unset env SIGNOFF_*
    array set env $saved
    if {$status} {
        error "the stand-in bench failed: $output"
    }
    return $output
}

# -----------------------------------------------------------------------------
# Arguments and default view
# -----------------------------------------------------------------------------

test trimtable-1.1 {the script's default view is the extracted layout} -body {
    dict get [gigota::trimtable::options {tt 1.8 0}] view
} -result extracted

test trimtable-1.2 {make trim passes the extracted view by default} -body {
    set output [dry_run trim]
    list [regexp -line {^tclsh tcl/trim\.tcl tt 1\.8 0\s+--view extracted$} $output] \
        [string match "*make pex: *" $output]
} -result {1 1}

test trimtable-1.3 {make trim takes the schematic and the model views} -body {
    set schematic [dry_run trim VIEW=schematic]
    set model [dry_run trim VIEW=model SEED=7]
    list [regexp -line {^tclsh tcl/trim\.tcl tt 1\.8 0\s+--view schematic$} $schematic] \
        [string match "*make pex: *" $schematic] \
        [regexp -line {^tclsh tcl/trim\.tcl tt 1\.8 7\s+--view model$} $model] \
        [string match "*make pex: *" $model]
} -result {1 0 1 1}

test trimtable-1.4 {an unknown view stops with no table} -body {
    lassign [trim tt 1.8 0 --view nokit] status output
    list $status [string match "*view must be schematic, extracted or model, got 'nokit'*" $output] \
        [string match "*gigota trim*" $output]
} -result {1 1 0}

test trimtable-1.5 {a kit corner that does not exist stops with no table} -body {
    lassign [trim nokit 1.8 0] status output
    list $status [string match "*CORNER must be one of*" $output] [string match "*gigota trim*" $output]
} -result {1 1 0}

test trimtable-1.6 {a missing argument stops} -body {
    lassign [trim tt 1.8] status output
    list $status [string match "*usage: tclsh tcl/trim.tcl*" $output]
} -result {1 1}

test trimtable-1.7 {an unknown option stops} -body {
    lassign [trim tt 1.8 0 --temp 85] status output
    list $status [string match "*unknown option '--temp'*" $output]
} -result {1 1}

# -----------------------------------------------------------------------------
# Title
# -----------------------------------------------------------------------------

test trimtable-2.1 {the title names corner, temperature, supply, passives, seed and view} -body {
    gigota::trimtable::title [gigota::trimtable::options {tt 1.8 0}]
} -result {gigota trim at tt, 27 C, 1.8 V, resistors typical, capacitors typical, seed 0, extracted layout}

test trimtable-2.2 {the title at a slow sample on the schematic} -body {
    gigota::trimtable::title [gigota::trimtable::options {ss 1.62 7 --view schematic}]
} -result {gigota trim at ss, 27 C, 1.62 V, resistors high, capacitors high, seed 7, schematic}

test trimtable-2.3 {the title on the model with passives given} -body {
    gigota::trimtable::title [gigota::trimtable::options {ff 1.98 3 --res typical --cap typical --view model}]
} -result {gigota trim at ff, 27 C, 1.98 V, resistors typical, capacitors typical, seed 3, model}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

test trimtable-3.1 {every row with its value and unit} -body {
    gigota::trimtable::table [gigota::trimtable::options {tt 1.8 0}] \
        [gigota::trimtable::figures $printed]
} -result {gigota trim at tt, 27 C, 1.8 V, resistors typical, capacitors typical, seed 0, extracted layout
  chosen code                            15
  untrimmed error                      2.96 %
  residual error after trim           -0.13 %
  gmT, untrimmed code                0.5148 mS
  gmT, chosen code                   0.4993 mS
  span up                             15.61 %
  span down                          -15.45 %
  largest step                        1.370 %
  beta, codes 0 to 7                  0.461
  beta, codes 24 to 31                0.431}

test trimtable-3.2 {the stand-in bench's output makes a whole table} -body {
    set lines [split [gigota::trimtable::table [gigota::trimtable::options {tt 1.8 0}] \
        [gigota::trimtable::figures [standin_output]]] "\n"]
    list [llength $lines] [regexp {^  chosen code\s+15$} [lindex $lines 1]] \
        [regexp {^  beta, codes 24 to 31\s+0\.\d{3}$} [lindex $lines end]]
} -result {11 1 1}

test trimtable-3.3 {lines other than figures are passed over} -body {
    dict get [gigota::trimtable::figures "ngspice chatter\n$printed\nnote: done"] code
} -result 15

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

test trimtable-4.1 {a missing figure fails} -body {
    gigota::trimtable::figures [regsub -line {^beta_hi = .*$} $printed {}]
} -returnCodes error -result {the trim bench printed no beta_hi}

test trimtable-4.2 {no output at all fails on the first row} -body {
    gigota::trimtable::figures ""
} -returnCodes error -result {the trim bench printed no code}

test trimtable-4.3 {a garbled figure fails} -body {
    gigota::trimtable::figures [garble err_trim_pct 0.1x3]
} -returnCodes error -result {the trim bench printed err_trim_pct = '0.1x3', not a number}

test trimtable-4.4 {a figure that is not a number fails} -body {
    gigota::trimtable::figures [garble span_lo_pct nan]
} -returnCodes error -result {the trim bench printed span_lo_pct = 'nan', not a number}

test trimtable-4.5 {an infinite figure fails} -body {
    gigota::trimtable::figures [garble beta_lo inf]
} -returnCodes error -result {the trim bench printed beta_lo = 'inf', not a number}

test trimtable-4.6 {a code that is not whole fails} -body {
    gigota::trimtable::figures [garble code 15.5]
} -returnCodes error -result {the trim bench printed code = '15.5', not a number}

test trimtable-4.7 {a figure with no value fails} -body {
    gigota::trimtable::figures [garble gmt_trim_ms {}]
} -returnCodes error -result {the trim bench printed no gmt_trim_ms}

file delete -force $scratch
cleanupTests
