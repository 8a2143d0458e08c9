# =============================================================================
# trim_samples.test          sample rows, CSV and summary of the trim runs
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl trim_samples.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].samples]
file delete -force $scratch
file mkdir $scratch

proc near {value expected {tolerance 1e-4}} {
    expr {abs($value - $expected) < $tolerance}
}

proc known {name} {
    gigota::samples::read_csv [file join $::cases $name]
}

# one good row, the figures given overriding a passing sample
proc row {seed args} {
    dict merge [dict create seed $seed status ok code 12 err_untrim_pct 0.0 \
        err_trim_pct 0.0 span_hi_pct 16.0 span_lo_pct -16.0 step_max_pct 1.4] \
        [dict create {*}$args]
}

proc worst {rows name} {
    set figure [dict get [gigota::samples::statistics $rows] $name]
    list [dict get $figure worst] [dict get $figure worst_seed]
}

# bench output of a sample, with lines replaced or dropped
proc output {args} {
    set lines [dict create code 9 err_trim_pct 0.1846 err_untrim_pct -3.0381 \
        span_hi_pct 16.1430 span_lo_pct -14.7188 step_max_pct 1.4705 gmt_trim_ms 0.500923]
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset lines $name
        } else {
            dict set lines $name $value
        }
    }
    set text ""
    dict for {name value} $lines {
        append text "$name = $value\n"
    }
    return $text
}

# exit status and output of the script, stdout and stderr together
proc script {args} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root tcl trim_samples.tcl] {*}$args 2>@1
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# -----------------------------------------------------------------------------
# Known statistics
# -----------------------------------------------------------------------------

test samples-1.1 {four known rows: min, max, mean, sigma of every figure} -body {
    set statistics [gigota::samples::statistics [known trim_samples_known.csv]]
    set wrong {}
    foreach {name min max mean sigma} {
            code           8      14     11      2.581989
            err_untrim_pct -16    10     -1      11.135529
            err_trim_pct   -1.5   2.5    0.25    1.707825
            span_hi_pct    14     16.5   15.5    1.080123
            span_lo_pct    -16    -14.5  -15.25  0.645497
            step_max_pct   1.4    1.5    1.46225 0.047612} {
        set figure [dict get $statistics $name]
        foreach key {min max mean sigma} {
            if {![near [dict get $figure $key] [set $key]]} {
                lappend wrong "$name $key [dict get $figure $key] against [set $key]"
            }
        }
    }
    list [dict get $statistics run] [dict get $statistics failed] $wrong
} -result {4 0 {}}

test samples-1.2 {four known rows: one miss each, a figure on its limit passes} -body {
    set statistics [gigota::samples::statistics [known trim_samples_known.csv]]
    set result {}
    foreach name {err_untrim_pct err_trim_pct span_hi_pct span_lo_pct step_max_pct} {
        set figure [dict get $statistics $name]
        lappend result $name [dict get $figure misses] [dict get $figure worst_seed]
    }
    set result
} -result {err_untrim_pct 1 3 err_trim_pct 1 3 span_hi_pct 1 3 span_lo_pct 1 2 step_max_pct 1 2}

test samples-1.3 {four known rows: summary lines} -body {
    set lines [split [gigota::samples::summary [known trim_samples_known.csv]] "\n"]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines end]
} -result [list "samples: 4 run, 0 failed" \
    "code                    8        14   11.0000    2.5820  -                 -  -" \
    "step_max_pct       1.4000    1.5000    1.4623    0.0476  <= 1.499          1  1.5000 (2)"]

test samples-1.4 {one sample: no sigma} -body {
    set figure [dict get [gigota::samples::statistics [list [row 5 step_max_pct 1.3]]] step_max_pct]
    list [dict get $figure min] [dict get $figure max] [dict get $figure sigma]
} -result {1.3 1.3 {}}

# -----------------------------------------------------------------------------
# Worst sample
# -----------------------------------------------------------------------------

test samples-2.1 {largest step: the larger, in either order} -body {
    set small [row 1 step_max_pct 1.2]
    set large [row 2 step_max_pct 1.6]
    list [worst [list $small $large] step_max_pct] [worst [list $large $small] step_max_pct]
} -result {{1.6 2} {1.6 2}}

test samples-2.2 {high span: the smaller, in either order} -body {
    set short [row 1 span_hi_pct 15.2]
    set wide  [row 2 span_hi_pct 16.0]
    list [worst [list $short $wide] span_hi_pct] [worst [list $wide $short] span_hi_pct]
} -result {{15.2 1} {15.2 1}}

test samples-2.3 {low span: the one nearer zero, in either order} -body {
    set short [row 1 span_lo_pct -14.9]
    set wide  [row 2 span_lo_pct -16.0]
    list [worst [list $short $wide] span_lo_pct] [worst [list $wide $short] span_lo_pct]
} -result {{-14.9 1} {-14.9 1}}

test samples-2.4 {trimmed error: the larger magnitude of either sign, in either order} -body {
    set low  [row 1 err_trim_pct -1.8]
    set high [row 2 err_trim_pct 1.5]
    list [worst [list $low $high] err_trim_pct] [worst [list $high $low] err_trim_pct] \
         [worst [list [row 3 err_trim_pct 1.9] $low] err_trim_pct]
} -result {{-1.8 1} {-1.8 1} {1.9 3}}

# -----------------------------------------------------------------------------
# Failed samples
# -----------------------------------------------------------------------------

test samples-3.1 {failed rows are counted and kept out of the statistics} -body {
    set statistics [gigota::samples::statistics [known trim_samples_failed.csv]]
    set figure [dict get $statistics step_max_pct]
    list [dict get $statistics run] [dict get $statistics failed] [dict get $figure count] \
        [dict get $figure max] [dict get $figure misses] \
        [dict get [dict get $statistics code] max]
} -result {4 2 2 1.5000 1 12}

test samples-3.2 {summary names the failed count} -body {
    lindex [split [gigota::samples::summary [known trim_samples_failed.csv]] "\n"] 0
} -result {samples: 4 run, 2 failed}

test samples-3.3 {every sample failed: no statistics, no worst} -body {
    set rows [list [dict create seed 1 status "no code" code {} err_untrim_pct {} \
        err_trim_pct {} span_hi_pct {} span_lo_pct {} step_max_pct {}]]
    lindex [split [gigota::samples::summary $rows] "\n"] end
} -result "step_max_pct            -         -         -         -  <= 1.499          0  -"

test samples-3.4 {a bench that failed keeps its reason, commas made safe} -body {
    dict get [gigota::samples::figures 7 [output] "ngspice reported 'x, y'"] status
} -result {ngspice reported 'x; y'}

# -----------------------------------------------------------------------------
# Missing and garbled figures
# -----------------------------------------------------------------------------

test samples-4.1 {bench output: the six figures, other lines ignored} -body {
    set row [gigota::samples::figures 7 "noise\n[output]" ok]
    list [dict get $row status] [dict get $row code] [dict get $row span_hi_pct] [dict size $row]
} -result {ok 9 16.1430 8}

test samples-4.2 {bench output: a missing figure fails the sample} -body {
    dict get [gigota::samples::figures 7 [output step_max_pct -] ok] status
} -result {no step_max_pct}

test samples-4.3 {bench output: garbled figures fail the sample} -body {
    list [dict get [gigota::samples::figures 7 [output span_hi_pct 16.1x] ok] status] \
         [dict get [gigota::samples::figures 7 [output err_trim_pct nan] ok] status] \
         [dict get [gigota::samples::figures 7 [output code 32] ok] status]
} -result {{garbled span_hi_pct '16.1x'} {garbled err_trim_pct 'nan'} {garbled code '32'}}

test samples-4.4 {bench output: a failed sample counts as failed} -body {
    set rows [list [gigota::samples::figures 1 [output] ok] \
        [gigota::samples::figures 2 [output code -] ok]]
    dict get [gigota::samples::statistics $rows] failed
} -result 1

test samples-4.5 {CSV: a garbled figure in a good row is an error} -body {
    known trim_samples_garbled.csv
} -returnCodes error -match glob -result {*line 6: span_hi_pct '15.5O00' is not a number}

test samples-4.6 {CSV: a missing figure in a good row is an error} -body {
    known trim_samples_missing.csv
} -returnCodes error -match glob -result {*line 6: step_max_pct '' is not a number}

test samples-4.7 {CSV: a short row is an error} -body {
    set path [file join $scratch short.csv]
    set channel [open $path w]
    puts $channel "seed,code,err_untrim_pct,err_trim_pct,span_hi_pct,span_lo_pct,step_max_pct,status"
    puts $channel "1,10,-2.0,0.5,16.0,-15.5,ok"
    close $channel
    gigota::samples::read_csv $path
} -returnCodes error -match glob -result {*line 2: 7 fields, not 8}

# -----------------------------------------------------------------------------
# CSV and command line
# -----------------------------------------------------------------------------

test samples-5.1 {CSV written and read back keeps every field as written} -body {
    set rows [list [gigota::samples::figures 1 [output] ok] \
        [gigota::samples::figures 2 "" "ngspice exited before answering 'op'"]]
    set path [file join $scratch round.csv]
    gigota::samples::write_csv $path $rows tt
    set changed {}
    foreach written $rows read [gigota::samples::read_csv $path] {
        dict for {name value} $written {
            if {[dict get $read $name] ne $value} {
                lappend changed "$name '$value' read as '[dict get $read $name]'"
            }
        }
    }
    set changed
} -result {}

test samples-5.2 {bad job count: exit 1 before any sample} -body {
    script --jobs 0 --csv [file join $scratch none.csv]
} -result {1 {trim_samples: --jobs must be a whole number of at least 1, got '0'}}

test samples-5.3 {a view with no trim samples: exit 1 before any sample} -body {
    script --view model --csv [file join $scratch none.csv]
} -result {1 {trim_samples: view must be schematic or extracted, got 'model'}}

test samples-5.4 {unknown option: exit 1} -body {
    lindex [script --seeds 5] 0
} -result 1

file delete -force $scratch
cleanupTests
