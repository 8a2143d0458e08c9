# =============================================================================
# model.tcl           model fit and agreement with the transistors
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
source [file join $root tcl header.tcl]
source [file join $root tcl options.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Arguments and environment
# -----------------------------------------------------------------------------

set defaults [dict create --upper spice/gigota.spice --codes 0]
if {[catch {gigota::options::parse $defaults $argv \
        "usage: tclsh benches/model.tcl ?--upper FILES? ?--codes 0|1?"} options]} {
    fail $options
}
set codes [dict get $options --codes]
if {$codes ni {0 1}} {
    fail "--codes must be 0 or 1, got '$codes'"
}

if {[catch {gigota::header::benchFiles [dict get $options --upper]} files]} {
    fail $files
}
dict with files {}
if {[catch {gigota::header::levels $header} levels]} {
    fail $levels
}

# -----------------------------------------------------------------------------
# Fit, then the model against the transistors
# -----------------------------------------------------------------------------

set vdd [dict get $levels vdd]
set vcm [dict get $levels vcm]
if {[catch {
    set params [gigota::model::fit $folder $header $netlist $upper $vdd $vcm]
    set result [gigota::model::compare $folder $header $netlist $upper $vdd $vcm \
        $params $gigota::model::checkIbe $codes]
} message]} {
    fail $message
}

puts [format "err_max_pct = %.4f" [dict get $result err_max]]
foreach current [dict get $result currents] transistors [dict get $result transistors] \
        model [dict get $result model] error [dict get $result errors] {
    set tag [format %.0f [expr {$current * 1e6}]]
    puts [format "gmt_%s_ms = %.6f" $tag [expr {$transistors * 1e3}]]
    puts [format "model_%s_ms = %.6f" $tag [expr {$model * 1e3}]]
    puts [format "err_%s_pct = %.4f" $tag $error]
}
if {$codes} {
    puts "code_transistors = [dict get $result code_transistors]"
    puts "code_model = [dict get $result code_model]"
}
