# =============================================================================
# trim.tcl            production trim on one sample, for make trim
# =============================================================================

namespace eval gigota::trimtable {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh tcl/trim.tcl CORNER VDD SEED ?--res R? ?--cap C?\
        ?--view extracted|schematic|model?"

    # label, bench figure, format and unit
    variable rows {
        "chosen code"                  code           %10d   {}
        "untrimmed error"              err_untrim_pct %10.2f %
        "residual error after trim"    err_trim_pct   %10.2f %
        "gmT, untrimmed code"          gmt_untrim_ms  %10.4f mS
        "gmT, chosen code"             gmt_trim_ms    %10.4f mS
        "span up"                      span_hi_pct    %10.2f %
        "span down"                    span_lo_pct    %10.2f %
        "largest step"                 step_max_pct   %10.3f %
        "beta, codes 0 to 7"           beta_lo        %10.3f {}
        "beta, codes 24 to 31"         beta_hi        %10.3f {}
    }
}

source [file join $gigota::trimtable::root tcl header.tcl]
source [file join $gigota::trimtable::root tcl bench.tcl]
source [file join $gigota::trimtable::root tcl options.tcl]

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

# The view's default is the Makefile's VIEW default.
proc gigota::trimtable::options {arguments} {
    variable usage
    set settings [gigota::options::bench {corner vdd seed} $arguments \
        {schematic extracted model} $usage]
    # the trim is defined at 27 C
    return [dict merge [dict create temp 27] $settings]
}

proc gigota::trimtable::title {settings} {
    dict with settings {}
    lassign [gigota::header::passives $corner $res $cap] res cap
    format "gigota trim at %s, %s C, %s V, resistors %s, capacitors %s, seed %s, %s" \
        $corner $temp $vdd $res $cap $seed [gigota::bench::viewName $view]
}

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

# The "name = value" lines of the bench's output as a dict. Every figure of
# the table must be there and be a finite number, or nothing is printed.
proc gigota::trimtable::figures {text} {
    variable rows
    set found [gigota::bench::printed $text]
    foreach {label name format unit} $rows {
        if {![dict exists $found $name]} {
            error "the trim bench printed no $name"
        }
        set value [dict get $found $name]
        if {$format eq "%10d"} {
            set number [string is integer -strict $value]
        } else {
            set number [expr {[string is double -strict $value] && $value == $value
                && abs($value) < Inf}]
        }
        if {!$number} {
            error "the trim bench printed $name = '$value', not a number"
        }
    }
    return $found
}

proc gigota::trimtable::table {settings figures} {
    variable rows
    set lines [list [title $settings]]
    foreach {label name format unit} $rows {
        lappend lines [string trimright \
            [format "  %-30s $format %s" $label [dict get $figures $name] $unit]]
    }
    return [join $lines "\n"]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc gigota::trimtable::main {arguments} {
    variable root
    set settings [options $arguments]
    dict with settings {}
    set header [gigota::header::text $corner $temp $vdd $seed -res $res -cap $cap]
    set cells [gigota::bench::netlist $view]

    lassign [gigota::header::passives $corner $res $cap] resCorner capCorner
    set folder [file join $root build trim [join [list $corner $seed $resCorner $capCorner $view] _]]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list header.spice $header cells.spice $cells] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }

    # the extracted netlist already holds the core
    set arguments [dict get {schematic {} extracted {--upper spice/gigota.spice}
        model {--upper spice/gigota.spice --view model}} $view]
    set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_DIR)     $folder
    cd $root
    if {[catch {
        exec [info nameofexecutable] [file join $root benches trim.tcl] {*}$arguments 2>@stderr
    } output]} {
        error "the trim bench failed, see [file join $folder trim.log]"
    }
    return [table $settings [figures $output]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gigota::trimtable::main $argv} result]} {
        puts stderr "trim: $result"
        exit 1
    }
    puts $result
}
