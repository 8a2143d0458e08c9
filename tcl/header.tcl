# =============================================================================
# header.tcl          SKY130 model header for one corner and sample
# =============================================================================

namespace eval gigota::header {
    namespace export text

    # passive corner that each process corner takes unless told otherwise
    variable passives {
        tt {typical typical}
        sf {typical typical}
        fs {typical typical}
        ss {high    high}
        ff {low     low}
    }
    variable parameterFiles {typical nom high high low low}
    variable vcm 1.2

    # the locked corners: process, temperature, supply
    variable corners {tt 27 1.8  ss -40 1.62  ff 85 1.98}
    # the names that sign-off gives the locked corners, by process
    variable cornerNames {tt tt ss slow ff fast}
}

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

proc gigota::header::Check {corner temp vdd seed res cap} {
    variable passives
    if {![dict exists $passives $corner]} {
        error "CORNER must be one of tt, ss, ff, sf, fs, got '$corner'"
    }
    if {![string is double -strict $temp] || $temp != $temp
            || $temp < -40 || $temp > 85} {
        error "TEMP must be a number from -40 to 85 (C), got '$temp'"
    }
    if {![string is double -strict $vdd] || $vdd != $vdd
            || $vdd < 1.62 || $vdd > 1.98} {
        error "VDD must be a number from 1.62 to 1.98 (V), got '$vdd'"
    }
    if {![regexp {^[0-9]+$} $seed]} {
        error "SEED must be a whole number >= 0 (0 for no mismatch), got '$seed'"
    }
    foreach {name value} [list RES $res CAP $cap] {
        if {$value ni {typical high low}} {
            error "$name must be one of typical, high, low, got '$value'"
        }
    }

    # the kit pairs typical passives only with each other
    if {($res eq "typical") != ($cap eq "typical")} {
        error "RES and CAP must both be typical or both be high or low, got $res and $cap"
    }
}

# -----------------------------------------------------------------------------
# Passive corner
# -----------------------------------------------------------------------------

# Resistor and capacitor corners: RES and CAP where given, else the process
# corner's own.
proc gigota::header::passives {corner {res ""} {cap ""}} {
    variable passives
    set pair {typical typical}
    if {[dict exists $passives $corner]} {
        set pair [dict get $passives $corner]
    }
    if {$res ne ""} { lset pair 0 $res }
    if {$cap ne ""} { lset pair 1 $cap }
    return $pair
}

# -----------------------------------------------------------------------------
# Header text
# -----------------------------------------------------------------------------

# Options: -res and -cap (typical, high, low; by default the process
# corner's own) and -pdk (the kit's root, by default PDK_ROOT).
proc gigota::header::text {corner temp vdd seed args} {
    variable parameterFiles
    variable vcm
    if {[llength $args] % 2} {
        error "options come in pairs: $args"
    }
    set options [dict create -res "" -cap "" -pdk ""]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option '$key' (known: -res, -cap, -pdk)"
        }
        dict set options $key $value
    }
    lassign [passives $corner [dict get $options -res] [dict get $options -cap]] res cap
    Check $corner $temp $vdd $seed $res $cap
    set seed [scan $seed %d]

    set pdk [dict get $options -pdk]
    if {$pdk eq ""} {
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    }
    set kit [file join $pdk sky130A libs.tech combined]
    set resParameters [dict get $parameterFiles $res]
    set capParameters [dict get $parameterFiles $cap]
    set rescap "res_${res}__cap_${cap}"

    set files [list \
        continuous/parameters_fet_$corner.spice \
        continuous/parameters_res_$resParameters.spice \
        continuous/parameters_cap_$capParameters.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$corner.spice \
        corners/$corner/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice]

    set lines [list [expr {$seed ? "* $corner sample $seed" : "* $corner"}]]
    lappend lines ".param MC_MM_SWITCH=[expr {$seed ? 1 : 0}]"
    lappend lines ".param MC_PR_SWITCH=0"
    lappend lines ".param corner_factor=1"
    lappend lines ".param process_mc_factor=1"
    lappend lines ".param mismatch_factor=1"
    foreach file $files {
        set path [file join $kit $file]
        if {![file isfile $path]} {
            error "model file not found: $path"
        }
        lappend lines ".include $path"
    }
    if {$seed} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd"
    lappend lines ".param vcm=$vcm"
    return "[join $lines \n]\n"
}

# -----------------------------------------------------------------------------
# Reading a header
# -----------------------------------------------------------------------------

# The last value that a .param line of the header file at PATH gives NAME,
# or "" when none does
proc gigota::header::param {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set value ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\s*\\.param\\s+(.*\\s)?$name\\s*=\\s*(\\S+)" $line -> - found]} {
            set value $found
        }
    }
    return $value
}

# Supply and common mode of a bench: from the header when it sets them, else
# from SIGNOFF_VDD and SIGNOFF_VCM. Returns vdd, vcm and the .param lines that
# the deck needs for the values that the header lacks.
proc gigota::header::levels {path} {
    set extra {}
    foreach {name variable} {vdd SIGNOFF_VDD vcm SIGNOFF_VCM} {
        set value [param $path $name]
        if {$value eq ""} {
            if {![info exists ::env($variable)] || $::env($variable) eq ""} {
                error "$name is set neither in $path nor by $variable"
            }
            set value $::env($variable)
            lappend extra ".param $name = $value"
        }
        if {![string is double -strict $value]} {
            error "$name is '$value', not a number"
        }
        dict set result $name $value
    }
    dict set result extra $extra
    return $result
}

# The files of a command bench: header, netlist and run folder from
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, and the UPPER files, all
# made absolute from the project root where the bench starts. Returns a dict
# of header, netlist, folder and upper; errors name what is missing.
proc gigota::header::benchFiles {upper} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "environment variable $name is not set"
        }
    }
    set files [dict create \
        header  [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        folder  [file normalize $::env(SIGNOFF_DIR)] \
        upper   {}]
    foreach path $upper {
        dict lappend files upper [file normalize $path]
    }
    foreach path [list [dict get $files header] [dict get $files netlist] \
            {*}[dict get $files upper]] {
        if {![file isfile $path]} {
            error "file not found: $path"
        }
    }
    if {![file isdirectory [dict get $files folder]]} {
        error "run folder not found: [dict get $files folder]"
    }
    return $files
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh tcl/header.tcl CORNER TEMP VDD SEED ?-res R? ?-cap C?"
        exit 1
    }
    if {[catch {gigota::header::text {*}$argv} result]} {
        puts stderr "header: $result"
        exit 1
    }
    puts -nonewline $result
}
