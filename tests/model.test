# =============================================================================
# model.test          model fits, Icarus runs and the model bench
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl model.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].model]
file delete -force $scratch
file mkdir $scratch

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# a plausible parameter set, near the typical corner's fit
proc params {args} {
    set params [dict create \
        M1 1.255 I10 2.0e-6 M3 1.994 I30 3.8e-6 \
        K1 2.38e-4 A1 0.559 B1 -0.066 \
        K2 1.96e-4 A2 0.478 B2 -0.028 \
        K3 2.85e-4 A3 0.598 B3 -0.058 \
        GL0 5.3e-6 GL1 0.028 GL2 0.011 \
        IBASE 51.6e-6 W0 1.666e-6 W1 3.331e-6 W2 6.663e-6 W3 13.33e-6 W4 26.65e-6 \
        KAPPA 0.2 CL 2.5e-13 FIN 6.2e8]
    foreach {name value} $args {
        dict set params $name $value
    }
    return $params
}

proc gmt {values name differential} {
    gigota::model::secant $values $name $differential
}

# exit status and output of the model bench, run from the project root
proc bench {settings args} {
    global env root
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    foreach {name value} $settings {
        set env($name) $value
    }
    set here [pwd]
    cd $root
    set status [catch {
        exec [info nameofexecutable] [file join $root benches model.tcl] {*}$args 2>@1
    } output]
    cd $here
    regsub {\nchild process exited abnormally$} $output "" output
    array unset env SIGNOFF_*
    array set env $saved
    return [list $status $output]
}

# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

test model-1.1 {line fit recovers slope and offset} -body {
    lassign [gigota::model::lineFit {1 2 3 4} {5 7 9 11}] slope offset
    list [near $slope 2.0] [near $offset 3.0]
} -result {1 1}

test model-1.2 {parabola fit recovers three coefficients} -body {
    set xs {-2 -1 0 1 2 3}
    set ys {}
    foreach x $xs {
        lappend ys [expr {0.5 - 1.5 * $x + 0.25 * $x * $x}]
    }
    lassign [gigota::model::parabolaFit $xs $ys] c0 c1 c2
    list [near $c0 0.5] [near $c1 -1.5] [near $c2 0.25]
} -result {1 1 1}

test model-1.3 {power law with a bend recovers its parameters} -body {
    set currents {10e-6 20e-6 40e-6 80e-6 110e-6}
    set gms {}
    foreach current $currents {
        lappend gms [gigota::model::powerLaw 3e-4 0.55 -0.06 $current]
    }
    lassign [gigota::model::powerFit $currents $gms 50e-6] factor exponent bend
    list [near $factor 3e-4] [near $exponent 0.55] [near $bend -0.06]
} -result {1 1 1}

test model-1.4 {power law refuses a zero current} -body {
    gigota::model::powerFit {0 1e-5 2e-5} {1e-4 2e-4 3e-4} 50e-6
} -returnCodes error -match glob -result {power-law fit needs positive values*}

test model-1.5 {trim current adds the weight of every set bit} -body {
    set params [params]
    list [near [gigota::model::trimCurrent $params 0] 51.6e-6] \
        [near [gigota::model::trimCurrent $params 12] [expr {51.6e-6 + 13.33e-6 + 6.663e-6}]] \
        [near [gigota::model::trimCurrent $params 31] \
            [expr {51.6e-6 + 1.666e-6 + 3.331e-6 + 6.663e-6 + 13.33e-6 + 26.65e-6}]]
} -result {1 1 1}

test model-1.6 {plan: five points and 32 codes, each at +vd and -vd} -body {
    set plan [gigota::model::plan $gigota::model::checkIbe 12 1]
    list [expr {[llength $plan] / 4}] [lrange $plan 0 3] [lrange $plan end-3 end]
} -result {74 {p0_p 25e-6 12 0.05} {c31_n 50e-6 31 -0.05}}

# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------

test model-2.1 {small-signal gmT is Gm1 Gm3 / (Gm2 + G_L)} -body {
    set params [params KAPPA 0.0]
    set values [gigota::model::runModel [folder run21] $params {
        a_p 50e-6 12 1e-3 a_n 50e-6 12 -1e-3}]
    set expected [dict get [gigota::model::operating $params 50e-6 12] gmt]
    near [gmt $values a 1e-3] $expected 1e-6
} -result 1

test model-2.2 {gmT grows with I_BE and falls as the code rises} -body {
    set values [gigota::model::runModel [folder run22] [params] {
        a_p 25e-6 12 0.05 a_n 25e-6 12 -0.05
        b_p 100e-6 12 0.05 b_n 100e-6 12 -0.05
        c_p 50e-6 0 0.05 c_n 50e-6 0 -0.05
        d_p 50e-6 31 0.05 d_n 50e-6 31 -0.05}]
    list [expr {[gmt $values b 0.05] > 3.5 * [gmt $values a 0.05]}] \
        [expr {[gmt $values c 0.05] > 1.15 * [gmt $values d 0.05]}]
} -result {1 1}

test model-2.3 {compression lowers the secant gmT at 100 mV} -body {
    set values [gigota::model::runModel [folder run23] [params KAPPA 0.5] {
        s_p 25e-6 12 0.001 s_n 25e-6 12 -0.001
        l_p 25e-6 12 0.1 l_n 25e-6 12 -0.1}]
    expr {[gmt $values l 0.1] < 0.99 * [gmt $values s 0.001]}
} -result 1

test model-2.4 {output is odd in the input} -body {
    set values [gigota::model::runModel [folder run24] [params] {
        a_p 75e-6 5 0.05 a_n 75e-6 5 -0.05}]
    near [dict get $values a_p] [expr {-[dict get $values a_n]}] 1e-9
} -result 1

test model-2.5 {a parameter that is not a number stops the run} -body {
    gigota::model::runModel [folder run25] [params K1 nan] {a_p 50e-6 12 0.05}
} -returnCodes error -match glob -result {model parameter K1 is 'nan'}

test model-2.6 {a missing parameter fails in Icarus} -body {
    gigota::model::runModel [folder run26] [dict remove [params] CL] {a_p 50e-6 12 0.05}
} -returnCodes error -match glob -result {Icarus failed*}

test model-2.7 {the fault patch moves gmT at the untrimmed code by more than 3 %} -body {
    set copy [folder run27copy]
    file mkdir [file join $copy model] [file join $copy tcl]
    foreach path {model/gigota.sv model/gigota_tb.sv tcl/model.tcl tcl/trimsearch.tcl} {
        file copy [file join $root $path] [file join $copy $path]
    }
    exec patch -s -d $copy -p1 < [file join $root tests faults model_trim_bits_swapped.patch]
    set plan {a_p 50e-6 12 0.05 a_n 50e-6 12 -0.05}
    set good [gigota::model::runModel [folder run27good] [params] $plan]
    set saved $gigota::model::root
    set gigota::model::root $copy
    set bad [gigota::model::runModel [folder run27bad] [params] $plan]
    set gigota::model::root $saved
    expr {abs([gmt $bad a 0.05] / [gmt $good a 0.05] - 1.0) > 0.03}
} -result 1

# -----------------------------------------------------------------------------
# Model bench
# -----------------------------------------------------------------------------

test model-3.1 {missing environment stops the bench} -body {
    bench {}
} -result {1 {model: environment variable SIGNOFF_HEADER is not set}}

test model-3.2 {unknown option stops the bench} -body {
    lassign [bench {} --corner tt] status output
    list $status [string match "model: unknown option*" $output]
} -result {1 1}

test model-3.3 {a netlist without the cells makes the bench fail} -body {
    set run [folder run33]
    set empty [file join $run empty.spice]
    set channel [open $empty w]
    puts $channel "* no cells"
    close $channel
    lassign [bench [list SIGNOFF_HEADER [file join $cases trim_header.spice] \
        SIGNOFF_NETLIST $empty SIGNOFF_DIR $run]] status output
    list $status [string match "model: *ngspice failed*" $output] [string match "*err_max_pct*" $output]
} -result {1 1 0}

cleanupTests
file delete -force $scratch
