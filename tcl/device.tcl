# =============================================================================
# device.tcl          device gm bench at the three corners, for make device
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl header.tcl]
source [file join $root tcl bench.tcl]

foreach {corner temp vdd} $gigota::header::corners {
    set folder [file join $root build device $corner]
    if {[catch {
        gigota::bench::run device_gm $folder [gigota::header::text $corner $temp $vdd 0] {}
    } message]} {
        puts stderr "device: $message"
        exit 1
    }
    puts "== $corner, $temp C, $vdd V"
    set channel [open [file join $folder run.log]]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(nfet|device|alpha)} $line]} {
            puts "   $line"
        }
    }
    close $channel
}

# OTA2's pair device, at 27 C at every corner
source [file join $root tcl ota2_device.tcl]
if {[catch gigota::ota2device::all message]} {
    puts stderr "device: $message"
    exit 1
}
