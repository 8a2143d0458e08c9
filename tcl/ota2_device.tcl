# =============================================================================
# ota2_device.tcl     OTA2 diode device bench at tt, ss and ff
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl header.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl options.tcl]
source [file join $root tcl pool.tcl]

namespace eval gigota::ota2device {
    variable root $::root

    # The trim rows are judged at 27 C at every process corner, so the
    # locked corners lend only their supplies.
    variable temp 27
    variable jobs 3
    variable tables [dict create]
    variable failures {}
}

proc gigota::ota2device::folder {corner} {
    variable root
    return [file join $root build device ota2_$corner]
}

# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

# Runs the deck in its own folder and prints the table of the post script.
proc gigota::ota2device::corner {corner vdd} {
    variable root
    variable temp
    set folder [folder $corner]
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $root benches ota2_device.sp]]
    set deck [split [read $channel] "\n"]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel [lindex $deck 0]
    puts $channel [gigota::header::text $corner $temp $vdd 0]
    puts -nonewline $channel [join [lrange $deck 1 end] "\n"]
    close $channel

    gigota::bench::spiceinit $folder
    lassign [gigota::bench::batch $folder run] status log
    if {$status || [regexp -line {^Error} $log]} {
        error "ngspice failed, see [file join $folder run.log]"
    }

    set ::env(SIGNOFF_DIR) $folder
    if {[catch {exec [info nameofexecutable] [file join $root benches ota2_device_post.tcl]} output]} {
        error $output
    }
    puts $output
}

# -----------------------------------------------------------------------------
# Corners in parallel
# -----------------------------------------------------------------------------

proc gigota::ota2device::Prepare {job} {
    variable root
    lassign $job corner vdd
    set command [list [info nameofexecutable] [file join $root tcl ota2_device.tcl] \
        --corner $corner --vdd $vdd]
    return [list $command [file join [file dirname [folder $corner]] ota2_$corner.err]]
}

proc gigota::ota2device::Finish {job text failed last} {
    variable tables
    variable failures
    set corner [lindex $job 0]
    if {$failed} {
        lappend failures "$corner: [expr {$last eq "" ? "failed with no message" : $last}]"
        return 0
    }
    dict set tables $corner $text
    return 0
}

proc gigota::ota2device::all {} {
    variable root
    variable temp
    variable jobs
    variable tables
    variable failures

    set corners {}
    foreach {corner - vdd} $gigota::header::corners {
        lappend corners [list $corner $vdd]
    }
    file mkdir [file join $root build device]
    gigota::pool::run $corners $jobs gigota::ota2device::Prepare gigota::ota2device::Finish
    if {[llength $failures]} {
        error [join $failures "\n"]
    }

    foreach job $corners {
        lassign $job corner vdd
        puts "== OTA2 device, $corner, $temp C, $vdd V"
        foreach line [split [string trimright [dict get $tables $corner] "\n"] "\n"] {
            puts "   $line"
        }
    }
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set options [gigota::options::parse {--corner "" --vdd ""} $argv \
            "usage: tclsh tcl/ota2_device.tcl ?--corner CORNER --vdd VDD?"]
        if {[dict get $options --corner] eq ""} {
            gigota::ota2device::all
        } else {
            gigota::ota2device::corner [dict get $options --corner] [dict get $options --vdd]
        }
    } message]} {
        puts stderr "ota2_device: $message"
        exit 1
    }
}
