# =============================================================================
# model_check.tcl     model against transistors, for make model-check
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl header.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl options.tcl]
source [file join $root tcl commit.tcl]

set usage "usage: tclsh tcl/model_check.tcl CORNER TEMP VDD ?--res R? ?--cap C?\n       tclsh tcl/model_check.tcl --locked CSV"

proc fail {message} {
    puts stderr "model-check: $message"
    exit 1
}

# One corner: fits, then the five I_BE points and the trim codes
proc check {name corner temp vdd res cap} {
    global root
    set folder [file join $root build model $name]
    lassign [gigota::model::prepare $folder $corner $temp $vdd 0 $res $cap] header netlist
    set upper [file join $root spice gigota.spice]
    set params [gigota::model::fit $folder $header $netlist $upper $vdd $gigota::header::vcm]
    return [gigota::model::compare $folder $header $netlist $upper $vdd $gigota::header::vcm \
        $params $gigota::model::checkIbe 1]
}

proc report {title result} {
    puts $title
    puts [format "  %8s  %16s  %12s  %8s" "I_BE uA" "transistors mS" "model mS" "error %"]
    foreach current [dict get $result currents] transistors [dict get $result transistors] \
            model [dict get $result model] error [dict get $result errors] {
        puts [format "  %8.0f  %16.5f  %12.5f  %+8.2f" [expr {$current * 1e6}] \
            [expr {$transistors * 1e3}] [expr {$model * 1e3}] $error]
    }
    puts [format "  largest error %.2f %% (model_agreement: at most 3 %%)" [dict get $result err_max]]
    puts [format "  trim code at 50 uA for 0.5 mS: transistors %d, model %d" \
        [dict get $result code_transistors] [dict get $result code_model]]
}

# -----------------------------------------------------------------------------
# Three locked corners, recorded
# -----------------------------------------------------------------------------

if {[lindex $argv 0] eq "--locked"} {
    if {[llength $argv] != 2} {
        fail $usage
    }
    set csv [lindex $argv 1]
    set rows {}
    foreach {corner temp vdd} $gigota::header::corners {
        set name [dict get $gigota::header::cornerNames $corner]
        puts "model-check: $name ($corner, $temp C, $vdd V)"
        if {[catch {check $name $corner $temp $vdd "" ""} result]} {
            fail "$name: $result"
        }
        report "  $name" $result
        foreach current [dict get $result currents] transistors [dict get $result transistors] \
                model [dict get $result model] error [dict get $result errors] {
            lappend rows [format "%s,%.0f,%.6f,%.6f,%.4f,%d,%d" $name [expr {$current * 1e6}] \
                [expr {$transistors * 1e3}] [expr {$model * 1e3}] $error \
                [dict get $result code_transistors] [dict get $result code_model]]
        }
    }

    set commit [gigota::commit::stamp $root]
    set channel [open $csv w]
    puts $channel "# written by make model-record (tcl/model_check.tcl --locked) at commit $commit on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    puts $channel "# transistors: whole macro with core, bias and trim extracted by make pex"
    puts $channel "# model: model/gigota.sv in Icarus, parameters fitted at the same corner by tcl/model.tcl"
    puts $channel "corner,ibe_ua,gmt_transistors_ms,gmt_model_ms,err_pct,code_transistors,code_model"
    puts $channel [join $rows "\n"]
    close $channel
    puts "model-check: wrote $csv"
    exit 0
}

# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

if {[llength $argv] < 3} {
    fail $usage
}
lassign $argv corner temp vdd
if {[catch {
    set options [gigota::options::parse {--res "" --cap ""} [lrange $argv 3 end] $usage]
    set result [check [join [list $corner $temp $vdd [dict get $options --res] \
        [dict get $options --cap]] _] $corner $temp $vdd \
        [dict get $options --res] [dict get $options --cap]]
} message]} {
    fail $message
}
lassign [gigota::header::passives $corner [dict get $options --res] [dict get $options --cap]] res cap
report "gigota model at $corner, $temp C, $vdd V, resistors $res, capacitors $cap (transistors: extracted layout)" $result
