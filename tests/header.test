# =============================================================================
# header.test          model header writer
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl header.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].header]
file delete -force $scratch
file mkdir $scratch

# exit status, stdout and stderr of the command line
proc header {args} {
    set out [file join $::scratch out.txt]
    set err [file join $::scratch err.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root tcl header.tcl] {*}$args >$out 2>$err
    } message options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set result [list $status]
    foreach path [list $out $err] {
        set channel [open $path r]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

proc includes {text} {
    set names {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.include \S+/libs.tech/combined/(\S+)$} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

proc other_lines {text} {
    lsearch -all -inline -not -regexp [split [string trimright $text "\n"] "\n"] {^\.include }
}

# -----------------------------------------------------------------------------
# Good values
# -----------------------------------------------------------------------------

test header-1.1 {typical corner, no mismatch} -body {
    lassign [header tt 27 1.8 0] status out err
    list $status $err [other_lines $out]
} -result {0 {} {{* tt} {.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1} {.temp 27} {.param vdd=1.8} {.param vcm=1.2}}}

test header-1.2 {typical corner includes, in order} -body {
    includes [lindex [header tt 27 1.8 0] 1]
} -result {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice}

test header-1.3 {slow corner takes high resistors and capacitors} -body {
    lsearch -all -inline -regexp [includes [lindex [header ss -40 1.62 0] 1]] {ss|high}
} -result {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice continuous/parameters_cap_high.spice corners/ss.spice corners/ss/specialized_cells.spice rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice}

test header-1.4 {fast corner takes low resistors and capacitors} -body {
    lsearch -all -inline -regexp [includes [lindex [header ff 85 1.98 0] 1]] {ff|low}
} -result {continuous/parameters_fet_ff.spice continuous/parameters_res_low.spice continuous/parameters_cap_low.spice corners/ff.spice corners/ff/specialized_cells.spice rescap/res_low__cap_low.spice rescap/res_low__cap_low__lin.spice}

test header-1.5 {skewed corners keep typical passives} -body {
    set result {}
    foreach corner {sf fs} {
        set names [includes [lindex [header $corner 27 1.8 0] 1]]
        lappend result [lindex $names 0] [lindex $names 1] [lindex $names end]
    }
    set result
} -result {continuous/parameters_fet_sf.spice continuous/parameters_res_nom.spice rescap/res_typical__cap_typical__lin.spice continuous/parameters_fet_fs.spice continuous/parameters_res_nom.spice rescap/res_typical__cap_typical__lin.spice}

test header-1.5.1 {passives against the process corner, both ways} -body {
    list [lsearch -all -inline -regexp [includes [lindex [header ss -40 1.62 0 -res low -cap low] 1]] {res_|cap_}] \
        [lsearch -all -inline -regexp [includes [lindex [header ff 85 1.98 0 -res high -cap high] 1]] {res_|cap_}]
} -result {{continuous/parameters_res_low.spice continuous/parameters_cap_low.spice rescap/res_low__cap_low.spice rescap/res_low__cap_low__lin.spice} {continuous/parameters_res_high.spice continuous/parameters_cap_high.spice rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice}}

test header-1.5.2 {resistors and capacitors may go opposite ways} -body {
    lsearch -all -inline -regexp [includes [lindex [header tt 27 1.8 0 -res high -cap low] 1]] {rescap}
} -result {rescap/res_high__cap_low.spice rescap/res_high__cap_low__lin.spice}

test header-1.6 {a seed switches mismatch on} -body {
    lassign [header tt 27 1.8 7] status out err
    list $status [lsearch -all -inline -regexp [split $out "\n"] {MC_MM_SWITCH|seed|^\*}]
} -result {0 {{* tt sample 7} {.param MC_MM_SWITCH=1} {.option seed=7}}}

test header-1.7 {range ends are allowed} -body {
    list [lindex [header ss -40 1.62 0] 0] [lindex [header ff 85 1.98 123] 0]
} -result {0 0}

test header-1.8 {every included file exists} -body {
    set missing {}
    foreach corner {tt ss ff sf fs} {
        foreach line [split [lindex [header $corner 27 1.8 0] 1] "\n"] {
            if {[regexp {^\.include (\S+)$} $line -> path] && ![file isfile $path]} {
                lappend missing $path
            }
        }
    }
    set missing
} -result {}

test header-1.9 {ngspice loads the header and solves a transistor} -body {
    set channel [open [file join $scratch models.spice] w]
    puts -nonewline $channel [lindex [header ss -40 1.62 3] 1]
    close $channel
    set channel [open [file join $scratch deck.sp] w]
    puts $channel "* header check"
    puts $channel ".include models.spice"
    puts $channel "Vd d 0 {vdd}"
    puts $channel "Vg g 0 {vcm}"
    puts $channel "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    puts $channel ".control"
    puts $channel "op"
    puts $channel "print -i(vd)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $scratch
    set status [catch {
        exec ngspice -D num_threads=1 -D ngbehavior=hsa -D ng_nomodcheck -b deck.sp 2>@1
    } log]
    cd $here
    list $status [regexp {i\(vd\) = ([0-9.e+-]+)} $log -> current] \
        [expr {$current > 1e-5 && $current < 1e-3}] [regexp {TEMP = -40} $log]
} -result {0 1 1 1}

test header-1.10 {a seeded draw holds across alter in one ngspice, and the seed moves it} -body {
    # the trim bench relies on this to switch codes without a new sample
    set currents {}
    foreach seed {3 7} {
        set channel [open [file join $scratch mm$seed.spice] w]
        puts -nonewline $channel [lindex [header tt 27 1.8 $seed] 1]
        close $channel
        set channel [open [file join $scratch mm$seed.sp] w]
        puts $channel "* mismatch check"
        puts $channel ".include mm$seed.spice"
        puts $channel "Vd d 0 0.9"
        puts $channel "Vg g 0 0.7"
        puts $channel "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
        puts $channel ".end"
        close $channel
        set commands [join {
            "set numdgt = 12" "op" "print i(vd)"
            "destroy all" "alter vg dc = 0.8" "op" "print i(vd)"
            "destroy all" "alter vg dc = 0.7" "op" "print i(vd)" "quit"} "\n"]
        set here [pwd]
        cd $scratch
        catch {
            exec ngspice -D num_threads=1 -D ngbehavior=hsa -D ng_nomodcheck -p mm$seed.sp \
                << "$commands\n" 2>@1
        } log
        cd $here
        lappend currents [lmap {- value} [regexp -all -inline {i\(vd\) = (\S+)} $log] {set value}]
    }
    lassign $currents three seven
    list [llength $three] [expr {[lindex $three 0] == [lindex $three 2]}] \
        [expr {[lindex $three 0] != [lindex $three 1]}] \
        [expr {[lindex $three 0] != [lindex $seven 0]}]
} -result {3 1 1 1}

# -----------------------------------------------------------------------------
# Bad values
# -----------------------------------------------------------------------------

test header-2.1 {made-up corner nokit fails} -body {
    header nokit 27 1.8 0
} -result {1 {} {header: CORNER must be one of tt, ss, ff, sf, fs, got 'nokit'
}}

test header-2.2 {temperature above 85 C fails} -body {
    header tt 86 1.8 0
} -result {1 {} {header: TEMP must be a number from -40 to 85 (C), got '86'
}}

test header-2.3 {temperature below -40 C fails} -body {
    lrange [header tt -41 1.8 0] 0 1
} -result {1 {}}

test header-2.4 {non-numeric temperature fails} -body {
    header tt hot 1.8 0
} -result {1 {} {header: TEMP must be a number from -40 to 85 (C), got 'hot'
}}

test header-2.5 {supply above 1.98 V fails} -body {
    header tt 27 1.99 0
} -result {1 {} {header: VDD must be a number from 1.62 to 1.98 (V), got '1.99'
}}

test header-2.6 {supply below 1.62 V fails} -body {
    lrange [header tt 27 1.6 0] 0 1
} -result {1 {}}

test header-2.7 {negative seed fails} -body {
    header tt 27 1.8 -1
} -result {1 {} {header: SEED must be a whole number >= 0 (0 for no mismatch), got '-1'
}}

test header-2.8 {fractional seed fails} -body {
    lrange [header tt 27 1.8 2.5] 0 1
} -result {1 {}}

test header-2.9 {missing argument fails} -body {
    header tt 27 1.8
} -result {1 {} {usage: tclsh tcl/header.tcl CORNER TEMP VDD SEED ?-res R? ?-cap C?
}}

test header-2.10 {a kit that is not installed fails} -body {
    gigota::header::text tt 27 1.8 0 -pdk [file join $scratch nokit]
} -returnCodes error -match glob -result {model file not found: */nokit/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice}

test header-2.10.1 {a passive corner the kit lacks fails} -body {
    gigota::header::text tt 27 1.8 0 -res typical -cap high
} -returnCodes error -result {RES and CAP must both be typical or both be high or low, got typical and high}

test header-2.10.2 {an unknown passive corner fails} -body {
    gigota::header::text tt 27 1.8 0 -res nokit
} -returnCodes error -result {RES must be one of typical, high, low, got 'nokit'}

test header-2.10.3 {an unknown option fails} -body {
    gigota::header::text tt 27 1.8 0 -kit nokit
} -returnCodes error -result {unknown option '-kit' (known: -res, -cap, -pdk)}

test header-2.11 {upper case corner fails} -body {
    lrange [header TT 27 1.8 0] 0 1
} -result {1 {}}

file delete -force $scratch
cleanupTests
