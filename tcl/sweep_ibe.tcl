# =============================================================================
# sweep_ibe.tcl       long I_BE sweep on transistors and the model
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl header.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl linefit.tcl]
source [file join $root tcl commit.tcl]

set low    10
set high   100
set step   2
set band   5.0
set fitLow  25e-6
set fitHigh 100e-6

proc fail {message} {
    puts stderr "sweep-ibe: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh tcl/sweep_ibe.tcl CSV"
}
set csv [lindex $argv 0]

set currents {}
for {set ua $low} {$ua <= $high} {incr ua $step} {
    lappend currents [expr {$ua * 1e-6}]
}
set vd $gigota::model::vd
set code $gigota::model::untrimmed
set upper [file join $root spice gigota.spice]
set bandText [format %g $band]
set vdText [format %g [expr {$vd * 1e3}]]
set fitText "[format %g [expr {$fitLow * 1e6}]] to [format %g [expr {$fitHigh * 1e6}]] uA"

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# A point whose operating point fails prints no value, and the point is
# recorded as failed. A fit or model run that fails stops the sweep.
set rows {}
set summary {}
foreach {corner temp vdd} $gigota::header::corners {
    set name [dict get $gigota::header::cornerNames $corner]
    set vcm $gigota::header::vcm
    set folder [file join $root build sweep_ibe $name]
    puts "sweep-ibe: $name ($corner, $temp C, $vdd V): fitting the model"
    if {[catch {
        lassign [gigota::model::prepare $folder $corner $temp $vdd] header netlist
        set params [gigota::model::fit $folder $header $netlist $upper $vdd $vcm]
        set plan [gigota::model::plan $currents $code 0]
        set model [gigota::model::runModel $folder $params $plan]
    } message]} {
        fail "$name: $message"
    }

    puts "sweep-ibe: $name: [llength $currents] points on transistors"
    set macro [gigota::model::spice $folder sweep [gigota::model::macroDeck \
        "long I_BE sweep" $header $netlist $upper $vdd $vcm $plan] 1]

    # the line through the origin is fitted on the points that ran
    set gms {}
    set fitCurrents {}
    set fitGms {}
    set k 0
    foreach current $currents {
        if {[catch {gigota::model::secant $macro p$k $vd} gm]} {
            lappend gms ""
        } else {
            lappend gms $gm
            lappend fitCurrents $current
            lappend fitGms $gm
        }
        incr k
    }

    set slope ""
    if {[catch {gigota::linefit::fit $fitCurrents $fitGms $fitLow $fitHigh} line]} {
        puts "sweep-ibe: $name: no line fit ($line)"
    } else {
        set slope [dict get $line slope]
    }

    set failed 0
    set k 0
    foreach current $currents gm $gms {
        set onModel [gigota::model::secant $model p$k $vd]
        set ua [format %.0f [expr {$current * 1e6}]]
        if {$gm eq ""} {
            set failure "simulation error"
            lappend rows [format "%s,%s,nan,%.6f,nan,nan,%s" $name $ua [expr {$onModel * 1e3}] $failure]
        } elseif {$slope eq ""} {
            set failure "no line fit"
            lappend rows [format "%s,%s,%.6f,%.6f,nan,nan,%s" $name $ua [expr {$gm * 1e3}] \
                [expr {$onModel * 1e3}] $failure]
        } else {
            set line [expr {$slope * $current}]
            set deviation [expr {($gm / $line - 1.0) * 100.0}]
            set failure [expr {abs($deviation) > $band ? "outside +/-$bandText % of the line" : "none"}]
            lappend rows [format "%s,%s,%.6f,%.6f,%.6f,%.3f,%s" $name $ua [expr {$gm * 1e3}] \
                [expr {$onModel * 1e3}] [expr {$line * 1e3}] $deviation $failure]
        }
        if {$failure ne "none"} {
            incr failed
        }
        incr k
    }
    puts "sweep-ibe: $name: $failed of [llength $currents] points failed"
    lappend summary "$name $failed"
}

# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

set commit [gigota::commit::stamp $root]
set channel [open $csv w]
puts $channel "# written by make sweep-ibe (tcl/sweep_ibe.tcl) at commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
puts $channel "# transistors: whole macro with core, bias and trim extracted by make pex, code $code, +/-$vdText mV"
puts $channel "# model: model/gigota.sv in Icarus, parameters fitted at the same corner by tcl/model.tcl"
puts $channel "# line: through the origin, fitted from $fitText on the transistors (minimax); failure: simulation error, or more than $bandText % off the line"
puts $channel "corner,ibe_ua,gmt_transistors_ms,gmt_model_ms,line_ms,dev_pct,failure"
puts $channel [join $rows "\n"]
close $channel
puts "sweep-ibe: wrote $csv ([join $summary {, }] failed points)"
