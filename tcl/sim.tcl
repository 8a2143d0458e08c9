# =============================================================================
# sim.tcl             whole-macro figures at one corner, for make sim
# =============================================================================

namespace eval gigota::sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh tcl/sim.tcl CORNER TEMP VDD ?--res R? ?--cap C?\
        ?--view extracted|schematic?"
}

source [file join $gigota::sim::root tcl header.tcl]
source [file join $gigota::sim::root tcl bench.tcl]
source [file join $gigota::sim::root tcl options.tcl]

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

# The view's default is the Makefile's VIEW default.
proc gigota::sim::options {arguments} {
    variable usage
    gigota::options::bench {corner temp vdd} $arguments {schematic extracted} $usage
}

# RES and CAP resolved to the corner's own where not given
proc gigota::sim::title {settings} {
    dict with settings {}
    lassign [gigota::header::passives $corner $res $cap] res cap
    format "gigota at %s, %s C, %s V, resistors %s, capacitors %s, %s" \
        $corner $temp $vdd $res $cap [gigota::bench::viewName $view]
}

# -----------------------------------------------------------------------------
# Runs and table
# -----------------------------------------------------------------------------

proc gigota::sim::main {arguments} {
    variable root
    set settings [options $arguments]
    dict with settings {}
    set header [gigota::header::text $corner $temp $vdd 0 -res $res -cap $cap]
    set base [file join $root build sim [join [list $corner $temp $vdd $res $cap $view] _]]
    set common [list "vdd = $vdd" "vcm = 1.2"]

    # device probes need the schematic's names
    set jobs {
        dc       dc       {}
        ac       ac       {}
        accode0  ac       {code=0}
        thd      thd      {}
        noise    noise    {}
        supply   supply   {}
        cmlow    cm       {ibe=10e-6}
        cmhigh   cm       {ibe=100e-6}
        gainlow  gain     {ibe=10e-6}
        gainhigh gain     {ibe=100e-6}
        lnode    lnode    {ibe=100e-6}
    }
    if {$view eq "schematic"} {
        lappend jobs hrlow headroom {ibe=10e-6} hrhigh headroom {ibe=100e-6}
    }
    foreach {name bench extra} $jobs {
        set run($name) [gigota::bench::run $bench [file join $base $name] \
            $header [concat $common $extra] $view]
    }

    set rows {
        "gmT, 50 uA, code 12"          dc       gmt_ms       dc       %10.4f mS
        "-3 dB frequency, 100 uA"      ac       f3db_mhz     ac       %10.1f MHz
        "-3 dB frequency, code 0"      accode0  f3db_mhz     ac       %10.1f MHz
        "THD, 200 mVpp, 1 MHz"         thd      thd_db       thd      %10.1f dB
        "output CM error, 10 uA"       cmlow    cm_err_mv    cm       %10.1f mV
        "output CM error, 100 uA"      cmhigh   cm_err_mv    cm       %10.1f mV
        "CMFB phase margin, 10 uA"     cmlow    pm_deg       cm       %10.1f deg
        "CMFB phase margin, 100 uA"    cmhigh   pm_deg       cm       %10.1f deg
        "L loop phase margin, 10 uA"   cmlow    pm_local_deg cm       %10.1f deg
        "L loop phase margin, 100 uA"  cmhigh   pm_local_deg cm       %10.1f deg
        "A0 = gmT R_out, 10 uA"        gainlow  a0_db        gain     %10.1f dB
        "A0 = gmT R_out, 100 uA"       gainhigh a0_db        gain     %10.1f dB
        "R_out per side, 10 uA"        gainlow  rout_kohm    gain     %10.0f kOhm
        "R_out per side, 100 uA"       gainhigh rout_kohm    gain     %10.0f kOhm
        "C_out per side, 100 uA"       gainhigh cout_ff      gain     %10.0f fF
        "C_L per side, 100 uA"         lnode    c_l_ff       lnode    %10.0f fF
        "gm2 + G_L per side, 100 uA"   lnode    g_l_us       lnode    %10.1f uS
        "input noise, 1 MHz"           noise    noise_nv     noise    %10.1f nV/rtHz
        "supply current, 100 uA"       supply   itotal_ua    supply   %10.1f uA
    }
    if {$view eq "schematic"} {
        lappend rows \
            "least vds - vdsat, 10 uA"  hrlow  least_headroom_mv headroom %10.1f mV \
            "least vds - vdsat, 100 uA" hrhigh least_headroom_mv headroom %10.1f mV \
            "OTA2 peak share, 100 uA"   hrhigh ota2_peak_ratio   headroom %10.3f {}
        foreach name {hrlow hrhigh} {
            set least {}
            dict for {figure value} $run($name) {
                if {[string match *_headroom_mv $figure]
                        && ($least eq "" || $value < $least)} {
                    set least $value
                }
            }
            if {$least eq ""} {
                error "headroom printed no margin"
            }
            dict set run($name) least_headroom_mv $least
        }
    }

    set lines [list [title $settings]]
    foreach {label name figure bench format unit} $rows {
        set value [gigota::bench::figure $run($name) $figure $bench]
        lappend lines [string trimright [format "  %-30s $format %s" $label $value $unit]]
    }
    return [join $lines "\n"]
}

# no figure at all unless every bench ran
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gigota::sim::main $argv} result]} {
        puts stderr "sim: $result"
        exit 1
    }
    puts $result
}
