# =============================================================================
# trim_samples.tcl          trim procedure on many mismatch samples
# =============================================================================

namespace eval gigota::samples {
    namespace export figures read_csv write_csv statistics summary
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable columns {code err_untrim_pct err_trim_pct span_hi_pct span_lo_pct step_max_pct}

    # lowest and highest allowed value
    variable limits {
        err_untrim_pct {-15 15}
        err_trim_pct   {-2  2}
        span_hi_pct    {15  {}}
        span_lo_pct    {{}  -15}
        step_max_pct   {{}  1.499}
    }
}

source [file join $gigota::samples::root tcl options.tcl]
source [file join $gigota::samples::root tcl header.tcl]
source [file join $gigota::samples::root tcl bench.tcl]
source [file join $gigota::samples::root tcl pool.tcl]

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

# A row is a dict of seed, status and the figures. Its status is ok or the
# reason the sample failed.
proc gigota::samples::figures {seed output status} {
    variable columns
    set row [dict create seed $seed status $status]
    set found [gigota::bench::printed $output]
    foreach name $columns {
        set value ""
        if {[dict exists $found $name]} {
            set value [dict get $found $name]
        }
        dict set row $name $value
        if {$status ne "ok"} {
            continue
        }
        if {$value eq ""} {
            set status "no $name"
        } elseif {![Number $name $value]} {
            set status "garbled $name '$value'"
        }
    }
    dict set row status [string map {, ;} $status]
    return $row
}

proc gigota::samples::Number {name value} {
    if {$name eq "code"} {
        return [expr {[string is integer -strict $value] && $value >= 0 && $value <= 31}]
    }
    return [expr {[string is double -strict $value] && $value == $value}]
}

# -----------------------------------------------------------------------------
# CSV
# -----------------------------------------------------------------------------

proc gigota::samples::write_csv {path rows corner} {
    variable columns
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# [string repeat = 77]"
    puts $channel "# [file tail $path]          trim figures of $corner mismatch samples"
    puts $channel "# [string repeat = 77]"
    puts $channel [join [list seed {*}$columns status] ,]
    foreach row $rows {
        set fields {}
        foreach name [list seed {*}$columns status] {
            lappend fields [dict get $row $name]
        }
        puts $channel [join $fields ,]
    }
    close $channel
}

# Comment lines are skipped. A row marked ok must carry every figure as a
# number, so a damaged file fails here instead of skewing the statistics.
proc gigota::samples::read_csv {path} {
    variable columns
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set heading [list seed {*}$columns status]
    set rows {}
    set number 0
    set seen 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {!$seen} {
            if {$fields ne $heading} {
                error "$path line $number: heading is not '[join $heading ,]'"
            }
            set seen 1
            continue
        }
        if {[llength $fields] != [llength $heading]} {
            error "$path line $number: [llength $fields] fields, not [llength $heading]"
        }
        set row [dict create]
        foreach name $heading value $fields {
            dict set row $name [string trim $value]
        }
        if {![string is integer -strict [dict get $row seed]]} {
            error "$path line $number: seed '[dict get $row seed]' is not a whole number"
        }
        if {[dict get $row status] eq "ok"} {
            foreach name $columns {
                if {![Number $name [dict get $row $name]]} {
                    error "$path line $number: $name '[dict get $row $name]' is not a number"
                }
            }
        }
        lappend rows $row
    }
    if {!$seen} {
        error "$path: no heading"
    }
    return $rows
}

# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

# Returns run, failed and, for each figure, a dict of count, min, max, mean,
# sigma (with n - 1, empty below two samples) and, for the limited figures,
# misses and the worst sample: the one with the least margin to a limit.
proc gigota::samples::statistics {rows} {
    variable columns
    variable limits
    set result [dict create run [llength $rows] failed 0]
    set good {}
    foreach row $rows {
        if {[dict get $row status] eq "ok"} {
            lappend good $row
        } else {
            dict incr result failed
        }
    }

    foreach name $columns {
        set values {}
        foreach row $good {
            lappend values [dict get $row $name]
        }
        set count [llength $values]
        set figure [dict create count $count min {} max {} mean {} sigma {}]
        if {$count} {
            set sum 0.0
            foreach value $values {
                set sum [expr {$sum + $value}]
            }
            set mean [expr {$sum / $count}]
            set squares 0.0
            foreach value $values {
                set squares [expr {$squares + ($value - $mean) ** 2}]
            }
            dict set figure min [tcl::mathfunc::min {*}$values]
            dict set figure max [tcl::mathfunc::max {*}$values]
            dict set figure mean $mean
            if {$count > 1} {
                dict set figure sigma [expr {sqrt($squares / ($count - 1))}]
            }
        }

        if {[dict exists $limits $name]} {
            lassign [dict get $limits $name] low high
            set misses 0
            set worst {}
            set worstSeed {}
            set worstMargin {}
            foreach row $good {
                set value [dict get $row $name]
                set margins {}
                if {$low ne ""} {
                    lappend margins [expr {$value - $low}]
                }
                if {$high ne ""} {
                    lappend margins [expr {$high - $value}]
                }
                set margin [tcl::mathfunc::min {*}$margins]
                if {$margin < 0} {
                    incr misses
                }
                if {$worstMargin eq "" || $margin < $worstMargin} {
                    set worstMargin $margin
                    set worst $value
                    set worstSeed [dict get $row seed]
                }
            }
            dict set figure low $low
            dict set figure high $high
            dict set figure misses $misses
            dict set figure worst $worst
            dict set figure worst_seed $worstSeed
        }
        dict set result $name $figure
    }
    return $result
}

proc gigota::samples::summary {rows} {
    variable columns
    set statistics [statistics $rows]
    set lines [list "samples: [dict get $statistics run] run,\
        [dict get $statistics failed] failed"]
    lappend lines [format "%-15s %9s %9s %9s %9s  %-12s %6s  %s" \
        figure min max mean sigma limit misses "worst (seed)"]
    foreach name $columns {
        set figure [dict get $statistics $name]
        set cells {}
        foreach key {min max mean sigma} {
            set value [dict get $figure $key]
            if {$value eq ""} {
                lappend cells -
            } elseif {$name eq "code" && $key in {min max}} {
                lappend cells [format %d $value]
            } else {
                lappend cells [format %.4f $value]
            }
        }
        if {[dict exists $figure misses]} {
            set low  [dict get $figure low]
            set high [dict get $figure high]
            if {$low ne "" && $high ne ""} {
                set limit "$low .. $high"
            } elseif {$low ne ""} {
                set limit ">= $low"
            } else {
                set limit "<= $high"
            }
            set misses [dict get $figure misses]
            set worst -
            if {[dict get $figure count]} {
                set worst [format "%.4f (%s)" [dict get $figure worst] [dict get $figure worst_seed]]
            }
        } else {
            lassign {- - -} limit misses worst
        }
        lappend lines [format "%-15s %9s %9s %9s %9s  %-12s %6s  %s" \
            $name {*}$cells $limit $misses $worst]
    }
    return [join $lines "\n"]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

proc gigota::samples::Folder {seed} {
    variable root
    variable settings
    return [file join $root build trim_samples [dict get $settings --corner]_$seed]
}

# Readies one seed's folder and returns, for the pool, the command that runs
# benches/trim.tcl on it from the project root, where the bench finds the
# upper netlists.
proc gigota::samples::Prepare {seed} {
    variable root
    variable settings
    variable cells
    set folder [Folder $seed]
    file delete -force $folder
    file mkdir $folder

    Spill [file join $folder header.spice] \
        [gigota::header::text [dict get $settings --corner] 27 [dict get $settings --vdd] $seed]
    Spill [file join $folder cells.spice] $cells
    set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_DIR)     $folder
    cd $root
    # the extracted netlist already holds the core
    set upper [expr {[dict get $settings --view] eq "extracted"
        ? {--upper spice/gigota.spice} : {}}]
    return [list [list [info nameofexecutable] [file join $root benches trim.tcl] {*}$upper] \
        [file join $folder trim.err]]
}

# A seed that failed keeps its reason in its row, and the others go on.
proc gigota::samples::Finish {seed text failed last} {
    variable rows
    set status ok
    if {$failed} {
        set status [regsub {^trim: } $last {}]
        if {$status eq ""} {
            set status "bench exited with an error"
        }
    }
    Spill [file join [Folder $seed] trim.out] $text
    set row [figures $seed $text $status]
    dict set rows $seed $row
    if {[dict get $row status] ne "ok"} {
        puts stderr "seed $seed: [dict get $row status]"
    }
    return 0
}

proc gigota::samples::Spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc gigota::samples::main {arguments} {
    variable root
    variable settings
    variable rows
    variable cells

    set usage "usage: tclsh tcl/trim_samples.tcl ?--corner tt? ?--vdd 1.8?\
        ?--samples 200? ?--jobs 6? ?--view extracted|schematic? ?--csv PATH?"
    set settings [gigota::options::parse \
        {--corner tt --vdd 1.8 --samples 200 --jobs 6 --view extracted --csv {}} \
        $arguments $usage]
    foreach name {--samples --jobs} {
        set value [dict get $settings $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "$name must be a whole number of at least 1, got '$value'"
        }
    }
    set corner [dict get $settings --corner]
    gigota::header::text $corner 27 [dict get $settings --vdd] 1

    # read once, so a netlist rebuilt during the run reaches no sample
    set view [dict get $settings --view]
    if {$view ni {schematic extracted}} {
        error "view must be schematic or extracted, got '$view'"
    }
    set cells [gigota::bench::netlist $view]
    if {[dict get $settings --csv] eq ""} {
        dict set settings --csv [file join $root build trim_samples $corner.csv]
    }
    dict set settings --csv [file normalize [dict get $settings --csv]]

    set rows [dict create]
    set seeds {}
    for {set seed 1} {$seed <= [dict get $settings --samples]} {incr seed} {
        lappend seeds $seed
    }
    gigota::pool::run $seeds [dict get $settings --jobs] \
        [namespace current]::Prepare [namespace current]::Finish

    set ordered {}
    foreach number [lsort -integer [dict keys $rows]] {
        lappend ordered [dict get $rows $number]
    }
    write_csv [dict get $settings --csv] $ordered $corner
    puts "trim samples at $corner, 27 C, [dict get $settings --vdd] V,\
        seeds 1 to [dict get $settings --samples], [gigota::bench::viewName $view]"
    puts [summary $ordered]
    puts "csv: [dict get $settings --csv]"

    set statistics [statistics $ordered]
    return [expr {[dict get $statistics failed] || ![dict get $statistics run]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gigota::samples::main $argv} result]} {
        puts stderr "trim_samples: $result"
        exit 1
    }
    exit $result
}
