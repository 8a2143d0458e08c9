# =============================================================================
# datasheet.test          run records, datasheet inputs and the recorder
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl datasheet.tcl]
source [file join $root tcl signoff_record.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gigota_tests.[pid].datasheet]
file delete -force $scratch
file mkdir $scratch

proc spill {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) < $tolerance}
}

set valueColumns {row word where text value number unit any netlist word}

proc values {name} {
    gigota::datasheet::read_run [file join $::cases $name] $::valueColumns
}

# the groups of one row as conditions, min, typ, max and status
proc spread {spec} {
    set result {}
    foreach group [gigota::datasheet::row_figures $spec [values datasheet_values.csv]] {
        lappend result [list [dict get $group conditions] [dict get $group min] \
            [dict get $group typ] [dict get $group max] [dict get $group status]]
    }
    return $result
}

# exit status and output of a script, stdout and stderr together
proc script {path args} {
    set status [catch {exec [info nameofexecutable] $path {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# a runs folder that holds the sign-off record and nothing else
proc signoff_only {name} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder signoff]
    file copy -force [file join $::cases datasheet_values.csv] \
        [file join $folder signoff gigota_values.csv]
    spill $name/signoff/gigota_verdict.txt "# commit: abc1234\nOPEN\n"
    spill $name/signoff/gigota_core_verdict.txt "# commit: abc1234\nPASS\n"
    return $folder
}

# -----------------------------------------------------------------------------
# Run records
# -----------------------------------------------------------------------------

test datasheet-1.1 {a record reads as provenance and rows} -body {
    set run [values datasheet_values.csv]
    list [llength [dict get $run rows]] [dict get $run provenance commit] \
        [gigota::datasheet::provenance $run netlist]
} -result {16 abc1234 {extracted core with bias and trim from their schematics}}

test datasheet-1.2 {a missing record fails naming it} -body {
    gigota::datasheet::read_run [file join $cases no_such_run.csv] $valueColumns
} -returnCodes error -match glob -result "run file */tests/cases/no_such_run.csv is missing"

test datasheet-1.3 {a line cut short fails naming the file and line} -body {
    values datasheet_short_line.csv
} -returnCodes error -match glob \
    -result "*datasheet_short_line.csv line 6: 4 fields where the heading has 5"

test datasheet-1.4 {a garbled number fails naming the file and column} -body {
    values datasheet_not_number.csv
} -returnCodes error -match glob \
    -result "*datasheet_not_number.csv line 6: value is '0.4G', not a number"

test datasheet-1.5 {a missing column fails naming it} -body {
    values datasheet_no_column.csv
} -returnCodes error -match glob -result "*datasheet_no_column.csv: the heading has no column unit"

test datasheet-1.6 {a record with no rows fails} -body {
    gigota::datasheet::read_run [spill empty.csv "# netlist: schematic\nrow,where,value,unit,netlist\n"] \
        $valueColumns
} -returnCodes error -match glob -result "*empty.csv holds no rows"

test datasheet-1.7 {a record that names no netlist fails} -body {
    set run [gigota::datasheet::read_run [spill bare.csv "a,b\n1,2\n"] {a number b number}]
    gigota::datasheet::provenance $run netlist
} -returnCodes error -match glob -result "*bare.csv has no '# netlist:' line"

test datasheet-1.8 {a failed sweep point may hold nan, and "written by" names the run} -body {
    set run [gigota::datasheet::read_run [file join $cases datasheet_sweep.csv] \
        {corner corner ibe_ua number gmt_transistors_ms optional gmt_model_ms optional
         line_ms optional dev_pct optional failure text}]
    list [lmap row [dict get $run rows] {dict get $row gmt_transistors_ms}] \
        [dict get $run provenance commit] [dict get $run provenance date] \
        [gigota::datasheet::transistors $run] \
        [llength [gigota::datasheet::Drawn [dict get $run rows] gmt_transistors_ms]]
} -result {{0.092 nan 0.131} abc1234 2026-01-01 {whole macro with the core extracted by make pex} 2}

test datasheet-1.9 {an unknown corner fails} -body {
    gigota::datasheet::read_run [file join $cases datasheet_sweep_bad_corner.csv] \
        {corner corner ibe_ua number}
} -returnCodes error -match glob -result "*line 6: corner is 'typical', not tt, slow or fast"

test datasheet-1.10 {a verdict file holds one known verdict} -body {
    list [dict get [gigota::datasheet::read_verdict [spill good.txt "# commit: x\nOPEN\n"]] verdict] \
        [catch {gigota::datasheet::read_verdict [spill two.txt "OPEN\nPASS\n"]} message] $message
} -match glob -result {OPEN 1 {*two.txt holds no single verdict*}}

test datasheet-1.11 {nan in a point that did not fail is garbled} -body {
    gigota::datasheet::read_sweep [file join $cases datasheet_sweep_nan.csv]
} -returnCodes error -match glob \
    -result "*datasheet_sweep_nan.csv line 7: gmt_transistors_ms is 'nan' in a row that did not fail"

# -----------------------------------------------------------------------------
# Row figures
# -----------------------------------------------------------------------------

test datasheet-2.1 {corners: min, typ at tt, max} -body {
    spread {name function min 0.425 max 0.575}
} -result {{temp=27 0.46 0.48 0.49 met}}

test datasheet-2.2 {samples: typ is the mean} -body {
    spread {name untrimmed_mismatch min -15 max 15}
} -result {{temp=27 -8.0 -5.0 -2.0 met}}

test datasheet-2.3 {each I_BE is its own group, a value out of range misses} -body {
    spread {name output_cm min -30 max 30}
} -result {{ibe=1e-05 -0.4 -0.2 -0.1 met} {ibe=0.0001 -35.0 -3.1 -3.1 missed}}

test datasheet-2.4 {a row with only a max} -body {
    spread {name trim_span_down max -15}
} -result {{temp=27 -15.08 -14.75 -14.74 missed}}

test datasheet-2.5 {a row with no values has no groups} -body {
    spread {name model_agreement max 3}
} -result {}

test datasheet-2.6 {places of sign-off values} -body {
    list [gigota::datasheet::parse_where "tt ibe=0.0001 sample 12"] \
        [gigota::datasheet::parse_where "slow temp=27"] \
        [catch {gigota::datasheet::parse_where "tt at noon"} message] $message
} -result {{corner tt conditions ibe=0.0001 sample 12} {corner slow conditions temp=27 sample {}} 1 {cannot read the place 'tt at noon'}}

test datasheet-2.7 {conditions and limits as text} -body {
    list [gigota::datasheet::condition_text ibe=1e-05] [gigota::datasheet::condition_text temp=27] \
        [gigota::datasheet::limit_text {min 0.425 max 0.575}] \
        [gigota::datasheet::limit_text {min 15}] [gigota::datasheet::limit_text {max 1.499}]
} -result {{I_BE = 10 uA} {27 C} {0.425 to 0.575} {at least 15} {at most 1.499}}

test datasheet-2.8 {four significant digits} -body {
    lmap value {0.48004 655.769 -14.7407 0.09500 23619.2 0} {gigota::datasheet::number $value}
} -result {0.4800 655.8 -14.74 0.09500 23619 0}

test datasheet-2.9 {sign-off's "schematic" is the extracted core once the core is drawn} -body {
    set drawn {cells {{:table cell name gigota_core layout x.gds}}}
    set plain {cells {{:table cell name gigota_core}}}
    list [gigota::datasheet::netlist_label schematic $drawn] \
        [gigota::datasheet::netlist_label schematic $plain]
} -result {{extracted core} schematic}

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

test datasheet-3.1 {the locked limits read as corners and rows} -body {
    set configuration [gigota::datasheet::read_configuration [file join $root signoff gigota.toml]]
    set channel [open [file join $root signoff gigota.limits.toml]]
    set rows [regexp -all -line {^\[\[spec\]\]} [read $channel]]
    close $channel
    foreach spec [dict get $configuration specification] {
        if {[dict get $spec name] eq "function"} {
            set function $spec
        }
    }
    list [llength [dict get $configuration corners]] \
        [expr {[llength [dict get $configuration specification]] == $rows}] \
        [dict get $function min] [dict get $function max] [dict get $function at]
} -result {3 1 0.425 0.575 {temp 27}}

test datasheet-3.2 {values, arrays and inline tables} -body {
    spill small.toml [join {
        {# comment}
        {[[spec]]}
        {name = "a # not a comment"   # a comment}
        {at = {ibe = [10e-6, 100e-6]}}
        {corners = ["tt"]}
        {stretch = true}
        {cell = ["a", "b",}
        {        "c"]   # the array goes on}
    } "\n"]
    lrange [gigota::datasheet::read_toml [file join $scratch small.toml]] 1 end
} -result {{:table spec name {a # not a comment} at {ibe {10e-6 100e-6}} corners tt stretch true cell {a b c}}}

test datasheet-3.4 {an array left open fails naming its line} -body {
    gigota::datasheet::read_toml [spill open.toml "\[\[spec\]\]\ncell = \[\"a\",\n"]
} -returnCodes error -match glob -result "*open.toml line 2: 'cell = *' is not closed"

test datasheet-3.3 {a line that is no TOML fails naming the file} -body {
    gigota::datasheet::read_toml [spill bad.toml "\[\[spec\]\]\nname \"x\"\n"]
} -returnCodes error -match glob -result "*bad.toml line 2: cannot read 'name \"x\"'"

# -----------------------------------------------------------------------------
# Whole inputs
# -----------------------------------------------------------------------------

test datasheet-4.1 {collect fails on the first missing run} -body {
    gigota::datasheet::collect [signoff_only missing]
} -returnCodes error -match glob -result "run file */missing/sweep-ibe.csv is missing"

test datasheet-4.2 {the script writes nothing when a run is missing} -body {
    set out [file join $scratch out]
    file mkdir $out
    lassign [script [file join $root tcl datasheet.tcl] --runs [signoff_only partial] --out $out] \
        status output
    list $status [string match "datasheet: run file */partial/sweep-ibe.csv is missing" $output] \
        [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test datasheet-4.3 {no gnuplot stops the drawing with a message} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch nowhere]
    catch {unset ::auto_execs}
    set status [catch {gigota::datasheet::draw {gmt_code {plot x}} $scratch} message]
    set env(PATH) $saved
    catch {unset ::auto_execs}
    list $status $message
} -result {1 {gnuplot is not installed (Debian package gnuplot-nox); make datasheet draws its curves with it}}

test datasheet-4.4 {README gives the description, diagram, pins and size} -body {
    set readme [gigota::datasheet::read_readme [file join $root README.md]]
    list [lindex [dict get $readme pins] 0] [llength [dict get $readme size]] \
        [expr {[llength [dict get $readme diagram]] > 5}]
} -result {{Pin Direction Level Function} 3 1}

test datasheet-4.6 {a description without the no-logic statement stops the writer} -body {
    set data [dict create readme [dict create \
        paragraphs [list "gigota is a transconductor."] diagram [list "+--+"]]]
    list [catch {gigota::datasheet::section_description $data} message] $message
} -result {1 {README.md: the description no longer says that gigota has no logic and no OpenROAD flow}}

test datasheet-4.7 {the description carries the no-logic statement once} -body {
    set data [dict create readme [gigota::datasheet::read_readme [file join $root README.md]]]
    regexp -all {no logic} [gigota::datasheet::section_description $data]
} -result 1

test datasheet-4.5 {trim settings come from the trim tester} -body {
    set trim [gigota::datasheet::read_trim_settings [file join $root benches trim.tcl]]
    list [dict get $trim untrimmed] [dict get $trim bits] [dict get $trim target]
} -result {12 5 0.5e-3}

# -----------------------------------------------------------------------------
# Characterisation results
# -----------------------------------------------------------------------------

test datasheet-5.1 {drift is the least-squares slope over the mean} -body {
    set points {{-40 1.04} {0 1.0} {40 0.96}}
    near [gigota::characterise::drift $points] -1000.0 1e-6
} -result 1

test datasheet-5.2 {the trim log gives 32 codes after the search} -setup {
    file mkdir [file join $scratch trimlog]
    file copy -force [file join $cases characterise_trim.log] [file join $scratch trimlog trim.log]
} -body {
    lassign [gigota::characterise::trim_codes [file join $scratch trimlog]] chosen rows
    list $chosen [llength $rows] [lindex $rows 0 0] [near [lindex $rows 0 1] 0.56] \
        [near [lindex $rows end 1] 0.405]
} -result {8 32 0 1 1}

test datasheet-5.3 {a trim log short of codes fails} -body {
    spill shortlog/trim.log "search chose code 8\ncode  0  idiff(+) 1  idiff(-) -1  gmT 5e-4 S\n"
    gigota::characterise::trim_codes [file join $scratch shortlog]
} -returnCodes error -match glob -result "*trim.log holds 1 codes, not 32"

test datasheet-5.4 {wrdata columns, the scale repeated} -body {
    gigota::characterise::read_data [spill ac.dat " 1e4 0.5 1e4 -1\n 1e5 0.4 1e5 -10\n"] 2
} -result {{1e4 0.5 -1} {1e5 0.4 -10}}

test datasheet-5.5 {a non-number in wrdata fails} -body {
    gigota::characterise::read_data [spill nan.dat " 1e4 nan\n 1e5 0.4\n"] 1
} -returnCodes error -match glob -result "*nan.dat line 1 is 'nan', not a finite number"

# -----------------------------------------------------------------------------
# Recorder
# -----------------------------------------------------------------------------

test datasheet-6.1 {the recorder refuses a partial sign-off run} -body {
    spill partialrun/report.json {{"verdict": "PARTIAL", "inputs": {}, "figures": {}}}
    gigota::record::report [file join $scratch partialrun]
} -returnCodes error -match glob -result "*report.json is a partial run, which is not recorded"

test datasheet-6.2 {the recorder refuses a garbled table} -body {
    gigota::record::values [spill table.csv "row,where,value,unit,netlist\nfunction,tt,0.4x,mS,schematic\n"]
} -returnCodes error -match glob -result "*table.csv line 2: value '0.4x' is not a number"

test datasheet-6.3 {the recorder refuses a run on other inputs} -body {
    spill tree/benches/dc.sp "changed\n"
    gigota::record::check_inputs {inputs {benches/dc.sp 0000}} [file join $scratch tree] report.json
} -returnCodes error -result "benches/dc.sp differs from the one that report.json was run on; run sign-off again"

# -----------------------------------------------------------------------------
# Clean-up
# -----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
