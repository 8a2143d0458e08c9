# =============================================================================
# characterise.tcl    datasheet curves that no sign-off row records
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl header.tcl]
source [file join $root tcl bench.tcl]
source [file join $root tcl options.tcl]
source [file join $root tcl commit.tcl]
source [file join $root tcl pool.tcl]

namespace eval gigota::characterise {
    variable root $::root

    # file, banner text and conditions of each figure, in run order with
    # the longest runs first
    variable figures {
        gmt_code {
            "gmT against trim code, locked corners"
            "I_BE = 50 uA, +/-50 mV DC from 500 ohm, outputs into sources at VCM, all 32 codes by the trim tester"
        }
        thd_amplitude {
            "THD against input amplitude, 100 uA"
            "I_BE = 100 uA, code 12, 1 MHz, harmonics 2 to 10 over the last 4 periods, outputs into sources at VCM"
        }
        gmt_frequency {
            "gmT magnitude and phase against frequency"
            "code 12, AC drive from 500 ohm, outputs into sources at VCM"
        }
        noise_spectrum {
            "input-referred noise density spectrum"
            "I_BE = 50 uA, code 12, from .noise with the two 500 ohm source resistors"
        }
        noise_corners {
            "input-referred noise at 1 MHz, locked corners"
            "I_BE = 50 uA, code 12, 1 MHz, from .noise with the two 500 ohm source resistors"
        }
        gmt_temperature {
            "gmT against temperature, 50 uA"
            "I_BE = 50 uA, code 12, +/-50 mV DC from 500 ohm, outputs into sources at VCM"
        }
        gmt_supply {
            "gmT against supply, 50 uA"
            "I_BE = 50 uA, code 12, +/-50 mV DC from 500 ohm, outputs into sources at VCM"
        }
        gain {
            "R_out, C_out and A0 at 10 and 100 uA"
            "code 12, inputs at VCM from 500 ohm, no DC load, R_out and C_out per side, A0 = gmT R_out"
        }
        supply_current {
            "supply current against I_BE"
            "code 16, I(VDD) + I_BE + I_REF, next-stage load as in the supply bench"
        }
    }

    variable columns {
        gmt_code        {corner code gmt_ms}
        thd_amplitude   {vpp_mv thd_db}
        gmt_frequency   {ibe_ua freq_hz gmt_ms phase_deg}
        noise_spectrum  {freq_hz noise_nv}
        noise_corners   {corner noise_nv}
        gmt_temperature {temp_c gmt_ms}
        gmt_supply      {vdd_v gmt_ms}
        gain            {corner ibe_ua rout_kohm cout_ff a0_db}
        supply_current  {ibe_ua itotal_ua}
    }

    variable names $gigota::header::cornerNames
    variable temperatures {-40 -20 0 27 50 85}
    variable supplies {1.62 1.71 1.8 1.89 1.98}
    variable amplitudes {20 50 100 150 200 250 300}
    variable currents {10 20 30 40 50 60 70 80 90 100}
}

proc gigota::characterise::fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Provenance
# -----------------------------------------------------------------------------

proc gigota::characterise::netlist_text {view} {
    if {$view eq "extracted"} {
        return "core, bias and trim extracted (make pex)"
    }
    return "schematic"
}

proc gigota::characterise::corner_text {process temp vdd} {
    variable names
    lassign [gigota::header::passives $process] res cap
    set passives [expr {$res eq $cap ? "resistors and capacitors $res" \
        : "resistors $res, capacitors $cap"}]
    return "[dict get $names $process] = $process, $temp C, $vdd V, $passives"
}

# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

# A job is one simulation: a bench deck through gigota::bench::run or the
# trim tester. Its keys land in the figure's rows.
proc gigota::characterise::plan {only} {
    variable figures
    variable temperatures
    variable supplies
    variable amplitudes
    variable currents
    variable names

    set jobs {}
    set locked $gigota::header::corners
    foreach figure [dict keys $figures] {
        if {[llength $only] && $figure ni $only} {
            continue
        }
        switch -- $figure {
            gmt_code {
                foreach {process temp vdd} $locked {
                    lappend jobs [dict create figure $figure kind trim \
                        name [dict get $names $process] process $process temp 27 vdd $vdd \
                        keys [list corner [dict get $names $process]]]
                }
            }
            thd_amplitude {
                foreach vpp $amplitudes {
                    lappend jobs [Bench $figure thd_curve ${vpp}mv tt 27 1.8 \
                        [list "vpp = [expr {$vpp / 1000.0}]" "ibe = 100e-6"] \
                        [list vpp_mv $vpp] benches/thd_post.tcl]
                }
            }
            gmt_frequency {
                foreach ibe {10 50 100} {
                    lappend jobs [Bench $figure ac_curve ${ibe}ua tt 27 1.8 \
                        [list "ibe = ${ibe}e-6"] [list ibe_ua $ibe]]
                }
            }
            noise_spectrum {
                lappend jobs [Bench $figure noise_curve tt tt 27 1.8 {} {}]
            }
            noise_corners {
                foreach {process temp vdd} $locked {
                    set corner [dict get $names $process]
                    lappend jobs [Bench $figure noise $corner $process $temp $vdd {} \
                        [list corner $corner]]
                }
            }
            gmt_temperature {
                foreach temp $temperatures {
                    lappend jobs [Bench $figure dc ${temp}c tt $temp 1.8 {} [list temp_c $temp]]
                }
            }
            gmt_supply {
                foreach vdd $supplies {
                    lappend jobs [Bench $figure dc ${vdd}v tt 27 $vdd {} [list vdd_v $vdd]]
                }
            }
            gain {
                foreach {process temp vdd} $locked {
                    set corner [dict get $names $process]
                    foreach ibe {10 100} {
                        lappend jobs [Bench $figure gain ${corner}_${ibe}ua $process $temp $vdd \
                            [list "ibe = ${ibe}e-6"] [list corner $corner ibe_ua $ibe]]
                    }
                }
            }
            supply_current {
                foreach ibe $currents {
                    lappend jobs [Bench $figure supply ${ibe}ua tt 27 1.8 \
                        [list "ibe = ${ibe}e-6"] [list ibe_ua $ibe]]
                }
            }
        }
    }
    return $jobs
}

proc gigota::characterise::Bench {figure bench name process temp vdd params keys {post ""}} {
    dict create figure $figure kind bench bench $bench name $name process $process \
        temp $temp vdd $vdd params [concat [list "vdd = $vdd" "vcm = 1.2"] $params] \
        keys $keys post $post
}

# -----------------------------------------------------------------------------
# Job runner
# -----------------------------------------------------------------------------

# the run folder of a job and the file that takes its standard error
proc gigota::characterise::place {job} {
    variable root
    set base [file join $root build characterise [dict get $job figure]]
    dict set job folder [file join $base [dict get $job name]]
    dict set job errors [file join $base [dict get $job name].err]
    return $job
}

# Readies a job's folder and returns its command and error file for the pool.
proc gigota::characterise::Prepare {job} {
    variable root
    variable settings
    variable cellsPath

    set folder [dict get $job folder]
    file mkdir [file dirname $folder]
    file delete -force $folder

    if {[dict get $job kind] eq "trim"} {
        file mkdir $folder
        Spill [file join $folder header.spice] \
            [gigota::header::text [dict get $job process] 27 [dict get $job vdd] 0]
        file copy -force $cellsPath [file join $folder cells.spice]
        set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
        set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
        set ::env(SIGNOFF_DIR)     $folder

        # an extracted netlist already holds the core
        set upper {spice/gigota_core.spice spice/gigota.spice}
        if {[dict get $settings --view] eq "extracted"} {
            set upper spice/gigota.spice
        }
        set command [list [info nameofexecutable] [file join $root benches trim.tcl] \
            --upper $upper]
    } else {
        set spec [file join [file dirname $folder] [dict get $job name].job]
        Spill $spec [dict create bench [dict get $job bench] folder $folder \
            process [dict get $job process] temp [dict get $job temp] vdd [dict get $job vdd] \
            params [dict get $job params] view [dict get $settings --view] \
            cells $cellsPath post [dict get $job post]]
        set command [list [info nameofexecutable] [file join $root tcl characterise.tcl] \
            --job $spec]
    }

    cd $root
    return [list $command [dict get $job errors]]
}

# No job starts once a run or a figure's assembly has failed (the 1 returned
# tells the pool). Those running are let finish, so their folders stay whole
# for a look.
proc gigota::characterise::Finish {job text failed last} {
    variable results
    variable failures
    variable pending
    set name [dict get $job figure]/[dict get $job name]
    if {$failed} {
        set problem [expr {$last eq "" ? "exited with an error and no message" : $last}]
        if {![string match "*see *" $problem]} {
            append problem " (see [dict get $job folder])"
        }
        lappend failures "$name: $problem"
        return 1
    }
    dict set job output $text
    dict lappend results [dict get $job figure] $job
    dict incr pending [dict get $job figure] -1
    if {[dict get $pending [dict get $job figure]] == 0} {
        Assemble [dict get $job figure]
    }
    return [expr {[llength $failures] > 0}]
}

proc gigota::characterise::Spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

proc gigota::characterise::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$what is '$value', not a finite number"
    }
    return $value
}

# wrdata writes the scale before every vector, so a file of N vectors has
# 2 N columns with the scale repeated.
proc gigota::characterise::read_data {path vectors} {
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2 * $vectors} {
            error "$path line $number has [llength $fields] fields, not [expr {2 * $vectors}]"
        }
        set row [list [number [lindex $fields 0] "$path line $number"]]
        foreach {scale value} $fields {
            number $scale "$path line $number"
            lappend row [number $value "$path line $number"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] points"
    }
    return $rows
}

proc gigota::characterise::figure_of {job name} {
    set figures [dict get $job output]
    if {![dict exists $figures $name]} {
        error "[dict get $job figure]/[dict get $job name] printed no $name"
    }
    return [number [dict get $figures $name] "$name of [dict get $job name]"]
}

# Reads the stepping of the trim tester's log: one "code K ... gmT X S" line
# a code after the search.
proc gigota::characterise::trim_codes {folder} {
    set path [file join $folder trim.log]
    if {![file isfile $path]} {
        error "the trim tester wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {search chose code (\d+)\n(.*)$} $text -> chosen stepping]} {
        error "$path holds no search result"
    }
    set codes [regexp -all -inline -line {^code\s+(\d+)\s.*gmT\s+(\S+) S$} $stepping]
    if {[llength $codes] != 96} {
        error "$path holds [expr {[llength $codes] / 3}] codes, not 32"
    }
    set rows {}
    set expected 0
    foreach {- code gm} $codes {
        if {$code != $expected} {
            error "$path steps to code $code where $expected was due"
        }
        incr expected
        lappend rows [list $code [expr {[number $gm "gmT of code $code in $path"] * 1e3}]]
    }
    return [list $chosen $rows]
}

# Builds the rows of one figure once its last job is back. A problem here
# counts as a failed simulation.
proc gigota::characterise::Assemble {figure} {
    variable results
    variable tables
    variable failures
    variable order
    set jobs [dict get $results $figure]

    # jobs finish in any order, the file keeps the plan's
    set sorted {}
    foreach job $jobs {
        lappend sorted [list [lsearch -exact $order $figure/[dict get $job name]] $job]
    }
    set jobs {}
    foreach pair [lsort -integer -index 0 $sorted] {
        lappend jobs [lindex $pair 1]
    }

    set note ""
    if {[catch {
        set rows {}
        switch -- $figure {
            gmt_code {
                set chosen {}
                foreach job $jobs {
                    set corner [dict get $job keys corner]
                    lassign [trim_codes [dict get $job folder]] code points
                    lappend chosen "$corner $code"
                    foreach point $points {
                        lappend rows [list $corner {*}$point]
                    }
                }
                set note "search chose code [join $chosen {, }]"
            }
            thd_amplitude {
                foreach job $jobs {
                    lappend rows [list [dict get $job keys vpp_mv] [figure_of $job thd_db]]
                }
            }
            gmt_frequency {
                foreach job $jobs {
                    set ibe [dict get $job keys ibe_ua]
                    foreach point [read_data [file join [dict get $job folder] ac_curve.dat] 2] {
                        lappend rows [list $ibe {*}$point]
                    }
                }
            }
            noise_spectrum {
                set job [lindex $jobs 0]
                set rows [read_data [file join [dict get $job folder] noise_curve.dat] 1]
            }
            noise_corners {
                foreach job $jobs {
                    lappend rows [list [dict get $job keys corner] [figure_of $job noise_nv]]
                }
            }
            gmt_temperature {
                foreach job $jobs {
                    lappend rows [list [dict get $job keys temp_c] [figure_of $job gmt_ms]]
                }
                set note [format "drift %.1f ppm/C" [drift $rows]]
            }
            gmt_supply {
                foreach job $jobs {
                    lappend rows [list [dict get $job keys vdd_v] [figure_of $job gmt_ms]]
                }
            }
            gain {
                foreach job $jobs {
                    set row [list [dict get $job keys corner] [dict get $job keys ibe_ua]]
                    foreach name {rout_kohm cout_ff a0_db} {
                        lappend row [figure_of $job $name]
                    }
                    lappend rows $row
                }
            }
            supply_current {
                foreach job $jobs {
                    lappend rows [list [dict get $job keys ibe_ua] [figure_of $job itotal_ua]]
                }
            }
        }
        dict set tables $figure $rows
    } message]} {
        lappend failures "$figure: $message"
        return
    }
    set line "characterise: $figure, [llength $jobs] runs, [llength $rows] rows"
    if {$note ne ""} {
        append line ", $note"
    }
    puts $line
    flush stdout
}

# least-squares slope over the mean, in ppm/C
proc gigota::characterise::drift {rows} {
    set count [llength $rows]
    set sumT 0.0
    set sumG 0.0
    foreach row $rows {
        lassign $row temp gm
        set sumT [expr {$sumT + $temp}]
        set sumG [expr {$sumG + $gm}]
    }
    set meanT [expr {$sumT / $count}]
    set meanG [expr {$sumG / $count}]
    set covariance 0.0
    set variance 0.0
    foreach row $rows {
        lassign $row temp gm
        set covariance [expr {$covariance + ($temp - $meanT) * ($gm - $meanG)}]
        set variance [expr {$variance + ($temp - $meanT) ** 2}]
    }
    return [expr {$covariance / $variance / $meanG * 1e6}]
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

proc gigota::characterise::corners_of {figure} {
    set lines {}
    switch -- $figure {
        gmt_code {
            foreach {process temp vdd} $gigota::header::corners {
                lappend lines [corner_text $process 27 $vdd]
            }
        }
        noise_corners - gain {
            foreach {process temp vdd} $gigota::header::corners {
                lappend lines [corner_text $process $temp $vdd]
            }
        }
        gmt_temperature {
            lappend lines [corner_text tt "-40 to 85" 1.8]
        }
        gmt_supply {
            lappend lines [corner_text tt 27 "1.62 to 1.98"]
        }
        default {
            lappend lines [corner_text tt 27 1.8]
        }
    }
    return $lines
}

proc gigota::characterise::write_file {folder figure rows} {
    variable figures
    variable columns
    variable settings
    variable stamp
    lassign [dict get $figures $figure] title conditions

    set lines {}
    lappend lines "# [string repeat = 77]"
    lappend lines [format "# %-24s %s" $figure.csv $title]
    lappend lines "# [string repeat = 77]"
    lappend lines "# command:    [dict get $stamp command]"
    lappend lines "# commit:     [dict get $stamp commit]"
    lappend lines "# date:       [dict get $stamp date]"
    foreach corner [corners_of $figure] {
        lappend lines "# corner:     $corner"
    }
    lappend lines "# netlist:    [netlist_text [dict get $settings --view]]"
    lappend lines "# conditions: $conditions, seed 0 (no mismatch)"
    lappend lines [join [dict get $columns $figure] ,]
    foreach row $rows {
        set fields {}
        foreach value $row {
            if {[string is double -strict $value]} {
                set value [format %.6g $value]
            }
            lappend fields $value
        }
        lappend lines [join $fields ,]
    }

    set path [file join $folder $figure.csv]
    Spill $path.new "[join $lines \n]\n"
    file rename -force $path.new $path
    return $path
}

# -----------------------------------------------------------------------------
# One bench job, in its own tclsh
# -----------------------------------------------------------------------------

proc gigota::characterise::job {spec} {
    variable root
    set channel [open $spec]
    set job [read $channel]
    close $channel

    # The parent read the cells once, so a netlist that other work rebuilds
    # during the run reaches no figure.
    set channel [open [dict get $job cells]]
    set ::gigota::characterise::cellText [read $channel]
    close $channel
    proc ::gigota::bench::netlist {{view schematic}} {
        return $::gigota::characterise::cellText
    }

    set header [gigota::header::text [dict get $job process] [dict get $job temp] \
        [dict get $job vdd] 0]
    set folder [dict get $job folder]
    set result [gigota::bench::run [dict get $job bench] $folder $header \
        [dict get $job params] [dict get $job view]]

    if {[dict get $job post] ne ""} {
        set ::env(SIGNOFF_DIR) $folder
        if {[catch {exec [info nameofexecutable] [file join $root [dict get $job post]]} output]} {
            error "[dict get $job post] failed: $output"
        }
        foreach line [split $output "\n"] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
                dict set result $name $value
            }
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc gigota::characterise::main {arguments} {
    variable root
    variable figures
    variable settings
    variable results [dict create]
    variable tables [dict create]
    variable failures {}
    variable pending [dict create]
    variable order {}
    variable cellsPath
    variable stamp

    set usage "usage: tclsh tcl/characterise.tcl ?--view extracted|schematic? ?--jobs 1..4?\
        ?--out DIR? ?--only FIGURES?"
    set settings [gigota::options::parse \
        [dict create --view extracted --jobs 4 --out [file join $root runs characterise] --only {}] \
        $arguments $usage]
    set view [dict get $settings --view]
    if {$view ni {extracted schematic}} {
        error "--view must be extracted or schematic, got '$view'"
    }

    # four at a time, one thread each, on a shared machine
    set jobs [dict get $settings --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 4} {
        error "--jobs must be a whole number from 1 to 4, got '$jobs'"
    }
    set only [split [string map {, " "} [dict get $settings --only]]]
    set only [lsearch -all -inline -not -exact $only ""]
    foreach figure $only {
        if {![dict exists $figures $figure]} {
            error "unknown figure '$figure' (known: [join [dict keys $figures] {, }])"
        }
    }

    set command "tclsh tcl/characterise.tcl $arguments"
    if {[info exists ::env(MAKELEVEL)]} {
        set command "make characterise ([string trim $command])"
    }
    set stamp [dict create command [string trim $command] commit [gigota::commit::stamp $root] \
        date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]]

    set build [file join $root build characterise]
    file mkdir $build
    set cellsPath [file join $build cells_$view.spice]
    Spill $cellsPath [gigota::bench::netlist $view]

    set queue {}
    foreach job [plan $only] {
        lappend queue [place $job]
        dict incr pending [dict get $job figure]
        lappend order [dict get $job figure]/[dict get $job name]
    }
    puts "characterise: [llength $queue] runs on the [netlist_text $view],\
        [dict get $settings --jobs] at a time, commit [dict get $stamp commit]"
    flush stdout

    gigota::pool::run $queue [dict get $settings --jobs] \
        [namespace current]::Prepare [namespace current]::Finish

    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "characterise: $failure"
        }
        error "[llength $failures] failed, nothing written to [dict get $settings --out]"
    }

    set folder [dict get $settings --out]
    file mkdir $folder
    foreach figure [dict keys $figures] {
        if {[dict exists $tables $figure]} {
            puts "characterise: wrote [write_file $folder $figure [dict get $tables $figure]]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--job"} {
        if {[catch {gigota::characterise::job [lindex $argv 1]} result]} {
            puts stderr $result
            exit 1
        }
        puts $result
        exit 0
    }
    set started [clock seconds]
    if {[catch {gigota::characterise::main $argv} message]} {
        gigota::characterise::fail $message
    }
    puts "characterise: done in [expr {[clock seconds] - $started}] s"
}
