# =============================================================================
# datasheet.test          run records, the datasheet writer and the recorder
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
set sweepPath    [file join $cases datasheet_sweep.csv]

proc values {name} {
    gigota::datasheet::read_run [file join $::cases $name] $::valueColumns
}

# the records of the small cases, as collect would hold them
proc small {} {
    set records [dict create \
        signoff/gigota_report [gigota::datasheet::read_report [file join $::cases datasheet_gigota_report.json]] \
        signoff/gigota_values [values datasheet_values.csv] \
        sweep-ibe [gigota::datasheet::read_sweep $::sweepPath]]
    return [dict create runs $::cases records $records pending {} titles {}]
}

# one row's groups as conditions, min, typ, max and met
proc spread {name {values datasheet_values.csv}} {
    set data [small]
    set judged [gigota::datasheet::judgement [dict get $data records signoff/gigota_report report] $name]
    lmap group [gigota::datasheet::row_figures $name [values $values] $judged] {
        list [dict get $group conditions] [dict get $group min] [dict get $group typ] \
            [dict get $group max] [dict get $group met]
    }
}

# a record in the scratch folder with the given heading and rows
proc record {name heading rows} {
    spill $name "# netlist: extracted core\n$heading\n[join $rows \n]\n"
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

# -----------------------------------------------------------------------------
# Run records
# -----------------------------------------------------------------------------

test datasheet-1.1 {a record reads as provenance and rows} -body {
    set run [values datasheet_values.csv]
    list [llength [dict get $run rows]] [dict get $run provenance commit] \
        [gigota::datasheet::provenance $run netlist]
} -result {19 abc1234 {extracted core with bias and trim from their schematics}}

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
} -returnCodes error -match glob -result "*bare.csv has no 'netlist:' line"

test datasheet-1.8 {a failed sweep point may hold nan, and "written by" names the run} -body {
    set run [gigota::datasheet::read_sweep $sweepPath]
    list [lmap row [dict get $run rows] {dict get $row gmt_transistors_ms}] \
        [dict get $run provenance commit] [dict get $run provenance date] \
        [gigota::datasheet::provenance $run transistors]
} -result {{0.092 nan 0.131} abc1234 2026-01-01 {whole macro with the core extracted by make pex}}

test datasheet-1.9 {an unknown corner fails} -body {
    gigota::datasheet::read_run [file join $cases datasheet_sweep_bad_corner.csv] \
        {corner corner ibe_ua number}
} -returnCodes error -match glob -result "*line 6: corner is 'typical', not tt, slow or fast"

test datasheet-1.10 {nan in a point that did not fail is garbled} -body {
    gigota::datasheet::read_sweep [file join $cases datasheet_sweep_nan.csv]
} -returnCodes error -match glob \
    -result "*datasheet_sweep_nan.csv line 7: gmt_transistors_ms is 'nan' in a row that did not fail"

test datasheet-1.11 {a commit file holds key: value lines and nothing else} -body {
    set good [gigota::datasheet::read_run [file join $cases datasheet_gigota_commit.txt] {}]
    list [dict get $good provenance commit] \
        [catch {gigota::datasheet::read_run [spill bad_commit.txt "commit: x\nno colon here\n"] {}} message] \
        $message
} -match glob -result {abc1234 1 {*bad_commit.txt line 2: cannot read 'no colon here'}}

test datasheet-1.12 {a pending list gives each item's reason, and an item without one fails} -body {
    set good [gigota::datasheet::read_pending [spill pending "# kept\nslow_gain   A0 is low at ss\n\n"]]
    list $good \
        [catch {gigota::datasheet::read_pending [spill pending_bare "slow_gain   \n"]} one] $one \
        [catch {gigota::datasheet::read_pending [file join $scratch no_such_pending]} two] $two
} -match glob -result {{slow_gain {A0 is low at ss}} 1 {*pending_bare: 'slow_gain   ' has no reason} 1 {pending list */no_such_pending is missing}}

test datasheet-1.13 {a column's numbers under a filter, and a column without numbers fails} -body {
    record mixed.csv corner,ibe_ua,a0_db,note {tt,10,37.3,a slow,10,36.2,b tt,100,46.8,c}
    set run [gigota::datasheet::read_run [file join $scratch mixed.csv] {corner corner ibe_ua number a0_db number}]
    set data [dict create runs $scratch records [dict create mixed $run]]
    list [gigota::datasheet::Numbers $data mixed a0_db {ibe_ua=10}] \
        [catch {gigota::datasheet::Numbers $data mixed note} one] $one \
        [catch {gigota::datasheet::Numbers $data mixed gain} two] $two
} -result {{37.3 36.2} 1 {runs/mixed line 3: note is 'a', not a number} 1 {runs/mixed line 3: gain is '', not a number}}

# -----------------------------------------------------------------------------
# Sign-off reports
# -----------------------------------------------------------------------------

test datasheet-2.1 {a report reads with the provenance of its commit file} -body {
    set run [gigota::datasheet::read_report [file join $cases datasheet_gigota_report.json]]
    list [dict get $run report verdict] [dict get $run report figures spec.function] \
        [gigota::datasheet::provenance $run commit] [llength [dict get $run report checks spec items]]
} -result {FAIL 0.46 abc1234 4}

test datasheet-2.2 {a report cut off fails} -body {
    gigota::datasheet::read_report [file join $cases datasheet_garbled_report.json]
} -returnCodes error -match glob -result "*datasheet_garbled_report.json is not a JSON object"

test datasheet-2.3 {a report without its checks fails} -body {
    file copy -force [file join $cases datasheet_gigota_commit.txt] [file join $scratch nochecks_commit.txt]
    gigota::datasheet::read_report [spill nochecks_report.json {{"verdict": "PASS", "figures": {}, "inputs": {}}}]
} -returnCodes error -match glob -result "*nochecks_report.json has no checks"

test datasheet-2.4 {a partial run is no recorded verdict} -body {
    file copy -force [file join $cases datasheet_gigota_commit.txt] [file join $scratch partial_commit.txt]
    gigota::datasheet::read_report [spill partial_report.json \
        {{"verdict": "PARTIAL", "figures": {}, "checks": {}, "inputs": {}}}]
} -returnCodes error -match glob -result "*partial_report.json has the verdict 'PARTIAL'"

test datasheet-2.5 {a report without its commit file fails} -body {
    gigota::datasheet::read_report [spill lonely_report.json {{"verdict": "PASS"}}]
} -returnCodes error -match glob -result "run file *lonely_commit.txt is missing"

# -----------------------------------------------------------------------------
# Items and places
# -----------------------------------------------------------------------------

test datasheet-3.1 {an item gives its value, unit, place and limits} -body {
    list [gigota::datasheet::parse_item "0.449 % (at least -2, at most 2) at tt temp=27 sample 12; 20 values from -0.4293 to 0.449"] \
        [gigota::datasheet::parse_item "0.539323 (at most 0.6) at slow; 3 values from 0.43223 to 0.53932"] \
        [gigota::datasheet::parse_item "660.378 uA (at most 800) at tt"]
} -result {{value 0.449 unit % where {tt temp=27 sample 12} min -2 max 2} {value 0.539323 unit {} where slow max 0.6} {value 660.378 unit uA where tt max 800}}

test datasheet-3.2 {an item that is no measurement fails} -body {
    list [catch {gigota::datasheet::parse_item "tt, slow, fast"} one] $one \
        [catch {gigota::datasheet::parse_item "1 mS (below 2) at tt"} two] $two
} -result {1 {cannot read sign-off's item 'tt, slow, fast'} 1 {cannot read the limit 'below 2' of sign-off's item '1 mS (below 2) at tt'}}

test datasheet-3.3 {a row is judged by its item, a stretch row by its note} -body {
    set report [dict get [small] records signoff/gigota_report report]
    list [dict get [gigota::datasheet::judgement $report trim_span_down] max] \
        [dict get [gigota::datasheet::judgement $report trim_span_down] stretch] \
        [dict get [gigota::datasheet::judgement $report linearity_wide] max] \
        [dict get [gigota::datasheet::judgement $report linearity_wide] stretch] \
        [gigota::datasheet::judgement $report supply_current]
} -result {-15 0 5 1 {}}

test datasheet-3.4 {places of sign-off values} -body {
    list [gigota::datasheet::parse_where "tt ibe=0.0001 sample 12"] \
        [gigota::datasheet::parse_where "slow temp=27"] \
        [catch {gigota::datasheet::parse_where "tt at noon"} message] $message
} -result {{corner tt conditions ibe=0.0001 sample 12} {corner slow conditions temp=27 sample {}} 1 {cannot read the place 'tt at noon'}}

test datasheet-3.5 {conditions and limits as text} -body {
    list [gigota::datasheet::condition_text ibe=1e-05] [gigota::datasheet::condition_text temp=27] \
        [gigota::datasheet::condition_text code=0] \
        [gigota::datasheet::limit_text {min 0.425 max 0.575}] \
        [gigota::datasheet::limit_text {min 15}] [gigota::datasheet::limit_text {max 1.499}]
} -result {{I_BE = 10 uA} {27 C} {code = 0} {0.425 to 0.575} {at least 15} {at most 1.499}}

test datasheet-3.6 {four significant digits, trailing zeros kept} -body {
    lmap value {0.48004 655.769 -14.7407 0.09500 0.0705 23619.2 0} {gigota::datasheet::number $value}
} -result {0.4800 655.8 -14.74 0.09500 0.07050 23619 0}

# -----------------------------------------------------------------------------
# Row figures
# -----------------------------------------------------------------------------

test datasheet-4.1 {corners: min, typ at tt, max} -body {
    spread function
} -result {{temp=27 0.46 0.48 0.49 1}}

test datasheet-4.2 {samples: typ is the mean} -body {
    spread untrimmed_mismatch
} -result {{temp=27 -8.0 -5.0 -2.0 1}}

test datasheet-4.3 {each I_BE is its own group, a value out of range misses} -body {
    spread output_cm
} -result {{ibe=1e-05 -0.4 -0.2 -0.1 1} {ibe=0.0001 -35.0 -3.1 -3.1 0}}

test datasheet-4.4 {a row with only a max} -body {
    spread trim_span_down
} -result {{temp=27 -15.08 -14.75 -14.74 0}}

test datasheet-4.5 {min and max do not hang on the order of the values} -body {
    set rows {function,fast,0.49,mS,schematic function,tt,0.48,mS,schematic function,slow,0.46,mS,schematic}
    set forward [gigota::datasheet::row_figures function [gigota::datasheet::read_run \
        [record forward.csv row,where,value,unit,netlist $rows] $valueColumns] {min 0.47}]
    set backward [gigota::datasheet::row_figures function [gigota::datasheet::read_run \
        [record backward.csv row,where,value,unit,netlist [lreverse $rows]] $valueColumns] {min 0.47}]
    lmap groups [list $forward $backward] {
        set group [lindex $groups 0]
        list [dict get $group min] [dict get $group typ] [dict get $group max] [dict get $group met]
    }
} -result {{0.46 0.48 0.49 0} {0.46 0.48 0.49 0}}

test datasheet-4.6 {a row table: met, missed, stretch and not measured} -body {
    set text [gigota::datasheet::row_table [small] gigota {function "gmT" output_cm "CM"
        linearity_wide "wide" supply_current "current"}]
    lmap line [lsearch -all -inline -regexp [split $text \n] {^     - (met|missed|not measured)}] {
        string range $line 7 end
    }
} -result {met met missed {missed (stretch)} {not measured}}

test datasheet-4.7 {a judged row that the template leaves out stops the writer} -body {
    set gigota::datasheet::covered {}
    gigota::datasheet::row_table [small] gigota {function "gmT"}
    gigota::datasheet::check_covered [small]
} -returnCodes error -match glob -result "sign-off row * of gigota has no description in the template"

# -----------------------------------------------------------------------------
# Placeholders
# -----------------------------------------------------------------------------

test datasheet-5.1 {spread over the corners, at a typical filter, and over samples} -body {
    record gain.csv corner,ibe_ua,a0_db {tt,10,37.3 slow,10,36.2 fast,10,37.4 tt,100,46.8}
    record supply.csv vdd_v,gmt_ms {1.62,0.4888 1.8,0.5004 1.98,0.5029}
    set data [dict replace [small] records [dict merge [dict get [small] records] [dict create \
        gain [gigota::datasheet::read_run [file join $scratch gain.csv] {corner corner ibe_ua number a0_db number}] \
        supply [gigota::datasheet::read_run [file join $scratch supply.csv] {vdd_v number gmt_ms number}]]]]
    list [gigota::datasheet::fill::spread $data gain a0_db ibe_ua=10] \
        [gigota::datasheet::fill::spread $data supply gmt_ms typical:vdd_v=1.8] \
        [gigota::datasheet::fill::spread $data signoff/gigota_values untrimmed_mismatch]
} -result {{36.20 | 37.30 | 37.40} {0.4888 | 0.5004 | 0.5029} {-8.000 | -5.000 | -2.000}}

test datasheet-5.2 {the worst error is the largest in magnitude, in either order} -body {
    set rows {tt,25,0.5 fast,50,-1.9 slow,75,1.7}
    lmap order [list $rows [lreverse $rows]] {
        set run [gigota::datasheet::read_run [record check.csv corner,ibe_ua,err_pct $order] \
            {corner corner ibe_ua number err_pct number}]
        set data [dict create runs $scratch records [dict create check $run]]
        list [gigota::datasheet::fill::worst $data check err_pct] \
            [gigota::datasheet::fill::worst $data check err_pct corner ibe_ua]
    }
} -result {{-1.900 {fast, 50}} {-1.900 {fast, 50}}}

test datasheet-5.3 {-3 dB frequency by log interpolation, or beyond the sweep} -body {
    record ac.csv ibe_ua,freq_hz,gmt_ms {10,1e6,1.0 10,1e7,0.9 10,1e8,0.5 50,1e6,1.0 50,1e8,0.9}
    set data [dict create runs $scratch records [dict create ac [gigota::datasheet::read_run \
        [file join $scratch ac.csv] {ibe_ua number freq_hz number gmt_ms number}]]]
    list [gigota::datasheet::fill::f3db $data ac 10] [gigota::datasheet::fill::f3db $data ac 50]
} -result {{30.36 MHz} {beyond the sweep}}

test datasheet-5.4 {sigma over the samples, and too few samples} -body {
    list [gigota::datasheet::fill::sigma [small] signoff/gigota_values untrimmed_mismatch] \
        [catch {gigota::datasheet::fill::sigma [small] signoff/gigota_values function_typ} message] $message
} -result {2.582 1 {no row of runs/signoff/gigota_values matches 'row=function_typ'}}

test datasheet-5.5 {flagged sweep points by corner and reason} -body {
    gigota::datasheet::fill::flagged [small] sweep-ibe
} -result {tt at 10 uA (outside +/-5 % of the line), tt at 12 uA (simulation error)}

test datasheet-5.6 {a data block leaves out points without a figure} -body {
    gigota::datasheet::fill::data [small] points sweep-ibe ibe_ua gmt_transistors_ms corner=tt
} -result "\$points << EOD\n   10 0.092\n   14 0.131\n   EOD"

test datasheet-5.7 {the pin table gathers each pin's sides and layers} -body {
    set rows {{A,input,signal,met3,north,1,49,2,50} {A,input,signal,met4,north,1,49,2,50}
        {A,input,signal,met3,west,0,10,1,11} {B,,,met1,inside,5,5,6,6}}
    set run [gigota::datasheet::read_run [record pins.csv pin,direction,use,layer,side,x1,y1,x2,y2 $rows] \
        {pin word direction any use any layer word side text x1 number y1 number x2 number y2 number}]
    set data [dict create runs $scratch records [dict create pins $run]]
    lrange [split [gigota::datasheet::fill::pins $data pins] \n] 8 end
} -result {{   * - A} {     - input} {     - signal} {     - north, west} {     - met3, met4} {   * - B} {     -} {     -} {     - inside} {     - met1}}

test datasheet-5.8 {an unknown placeholder and a row that matches nothing fail} -body {
    list [catch {gigota::datasheet::Fill [small] "a {{nothing here}} b"} one] $one \
        [catch {gigota::datasheet::Fill [small] "{{value sweep-ibe gmt_ms ibe_ua=99}}"} two] $two
} -result {1 {the template's placeholder {{nothing here}} is unknown} 1 {{{value sweep-ibe gmt_ms ibe_ua=99}}: no row of runs/sweep-ibe matches 'ibe_ua=99'}}

test datasheet-5.9 {the worst of a column that is not all numbers fails} -body {
    set run [gigota::datasheet::read_run [record garbled.csv corner,ibe_ua,err_pct {tt,25,0.5 fast,50,n/a}] \
        {corner corner ibe_ua number err_pct any}]
    set data [dict create runs $scratch records [dict create check $run]]
    gigota::datasheet::fill::worst $data check err_pct corner ibe_ua
} -returnCodes error -result {runs/check line 4: err_pct is 'n/a', not a number}

test datasheet-5.10 {a report field: a word, a number with four digits, and a missing one} -body {
    list [gigota::datasheet::fill::report [small] gigota verdict] \
        [gigota::datasheet::fill::report [small] gigota figures gigota.area_um2] \
        [catch {gigota::datasheet::fill::report [small] gigota figures spec.thd} message] $message
} -result {FAIL 24231 1 {runs/signoff/gigota_report.json has no figures spec.thd}}

test datasheet-5.11 {sign-off's "schematic" label over an extracted core is told apart} -body {
    list [gigota::datasheet::fill::mixed [small] gigota] \
        [gigota::datasheet::fill::netlist [small] signoff/gigota_values] \
        [gigota::datasheet::Conditions [small] {{.. if:: mixed gigota} a {.. else::} b {.. endif::}}]
} -result {1 {extracted core} a}

# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------

test datasheet-6.1 {if, else and endif, nested} -body {
    gigota::datasheet::Conditions [small] {a {.. if:: recorded sweep-ibe} b {.. if:: recorded nothing}
        c {.. else::} d {.. endif::} {.. else::} e {.. endif::} f}
} -result {a b d f}

test datasheet-6.2 {an if left open, or an else outside, fails} -body {
    list [catch {gigota::datasheet::Conditions [small] {{.. if:: recorded sweep-ibe} a}} one] $one \
        [catch {gigota::datasheet::Conditions [small] {a {.. else::}}} two] $two \
        [catch {gigota::datasheet::Conditions [small] {{.. if:: nonsense x}}} three] $three
} -result {1 {the template leaves an if open} 1 {the template has '.. else::' outside an if} 1 {the template's test 'nonsense x' is unknown}}

test datasheet-6.3 {the small template fills, wraps and keeps its plot apart} -body {
    set gigota::datasheet::scripts {}
    set lines [split [gigota::datasheet::render [small] [file join $cases datasheet_template.rst] $scratch] \n]
    set long [lsearch -all -inline -regexp $lines {^[^ ].{78,}}]
    set plot [dict get $gigota::datasheet::scripts gmt_code]
    list [lrange $lines 8 11] $long [lsearch -all -inline -regexp $lines {dropped|plot::|\{\{}] \
        [lindex $plot 0] [lrange [split [lindex $plot 1] \n] 0 1]
} -result {{{The run runs/datasheet_gigota_report.json at commit abc1234 ended SIGNOFF} {FAIL. Over 4 samples the untrimmed error spans -8.000 | -5.000 | -2.000 %,} {with a sigma of 2.582 %. The pins are not recorded.} {}} {} {} 640,400 {{$code_tt << EOD} {10 0.092}}}

test datasheet-6.4 {the template of the datasheet fills from the committed records} -body {
    set gigota::datasheet::scripts {}
    set text [gigota::datasheet::render [gigota::datasheet::collect [file join $root runs]] \
        [file join $root doc datasheet_template.rst] [file join $root doc]]
    list [regexp {\{\{|\.\. (if|rows|pipe-table|plot)::} $text] \
        [lsort [dict keys $gigota::datasheet::scripts]]
} -result {0 {gmt_code gmt_frequency gmt_ibe noise_spectrum thd_amplitude}}

test datasheet-6.5 {the script writes nothing when a record is missing} -body {
    set runs [file join $scratch partial]
    file mkdir [file join $runs signoff]
    foreach name {report.json commit.txt} {
        file copy -force [file join $cases datasheet_gigota_$name] [file join $runs signoff gigota_$name]
    }
    set out [file join $scratch out]
    file mkdir $out
    lassign [script [file join $root tcl datasheet.tcl] --runs $runs --out $out] status output
    list $status [string match "datasheet: run file */partial/sweep-ibe.csv is missing" $output] \
        [glob -nocomplain -directory $out *]
} -result {1 1 {}}

test datasheet-6.6 {no gnuplot stops the drawing with a message} -body {
    set saved $env(PATH)
    set env(PATH) [file join $scratch nowhere]
    catch {unset ::auto_execs}
    set status [catch {gigota::datasheet::draw {gmt_code {640,400 {plot x}}} $scratch} message]
    set env(PATH) $saved
    catch {unset ::auto_execs}
    list $status $message
} -result {1 {gnuplot is not installed (Debian package gnuplot-nox); make datasheet draws its curves with it}}

test datasheet-6.7 {a missing picture stops the writer} -body {
    spill nopicture.rst "Text.\n\n.. image:: no_such_picture.png\n"
    gigota::datasheet::render [small] [file join $scratch nopicture.rst] $scratch
} -returnCodes error -match glob -result "the picture */doc/no_such_picture.png is missing (make picture)"

# -----------------------------------------------------------------------------
# Characterisation results
# -----------------------------------------------------------------------------

test datasheet-7.1 {drift is the least-squares slope over the mean} -body {
    set points {{-40 1.04} {0 1.0} {40 0.96}}
    near [gigota::characterise::drift $points] -1000.0 1e-6
} -result 1

test datasheet-7.2 {the trim log gives 32 codes after the search} -setup {
    file mkdir [file join $scratch trimlog]
    file copy -force [file join $cases characterise_trim.log] [file join $scratch trimlog trim.log]
} -body {
    lassign [gigota::characterise::trim_codes [file join $scratch trimlog]] chosen rows
    list $chosen [llength $rows] [lindex $rows 0 0] [near [lindex $rows 0 1] 0.56] \
        [near [lindex $rows end 1] 0.405]
} -result {8 32 0 1 1}

test datasheet-7.3 {a trim log short of codes fails} -body {
    spill shortlog/trim.log "search chose code 8\ncode  0  idiff(+) 1  idiff(-) -1  gmT 5e-4 S\n"
    gigota::characterise::trim_codes [file join $scratch shortlog]
} -returnCodes error -match glob -result "*trim.log holds 1 codes, not 32"

test datasheet-7.4 {wrdata columns, the scale repeated} -body {
    gigota::characterise::read_data [spill ac.dat " 1e4 0.5 1e4 -1\n 1e5 0.4 1e5 -10\n"] 2
} -result {{1e4 0.5 -1} {1e5 0.4 -10}}

test datasheet-7.5 {a non-number in wrdata fails} -body {
    gigota::characterise::read_data [spill nan.dat " 1e4 nan\n 1e5 0.4\n"] 1
} -returnCodes error -match glob -result "*nan.dat line 1 is 'nan', not a finite number"

# -----------------------------------------------------------------------------
# Recorder
# -----------------------------------------------------------------------------

# a checkout with two configurations, of which only the first has a run
proc checkout {} {
    set tree [file join $::scratch tree]
    file delete -force $tree
    file mkdir [file join $tree signoff] [file join $tree benches] [file join $tree build signoff a spec]
    spill tree/benches/dc.sp "* bench\n"
    spill tree/signoff/a.toml "kind = \"analog\"\n"
    spill tree/signoff/b.toml "name = \"b\"\n\[\[spec\]\]\nname = \"x\"\n"
    spill tree/signoff/a.limits.toml "kind = \"analog\"\n"
    spill tree/.gitignore "build/\nruns/\n"
    exec git -C $tree init -q
    exec git -C $tree add .
    exec git -C $tree -c user.name=test -c user.email=test@localhost commit -q -m tree
    spill tree/build/layout/a.gds "layout\n"
    set bench [lindex [exec sha256sum [file join $tree benches dc.sp]] 0]
    set layout [lindex [exec sha256sum [file join $tree build layout a.gds]] 0]
    spill tree/build/signoff/a/report.json [string map [list BENCH $bench LAYOUT $layout ROOT $tree] {{
        "version": "1.6c", "name": "a", "verdict": "PASS",
        "figures": {"spec.gm": 0.5000, "a.area_um2": 12.5},
        "checks": {"spec": {"status": "pass", "seconds": 3.7,
            "items": [{"name": "gm", "status": "pass", "text": "0.5 mS (at least 0.4) at tt; see ROOT/build/signoff/a/run.log"}],
            "figures": {"spec.gm": {"value": 0.5000, "recorded": false, "scale": null}},
            "notes": ["from ROOT/benches"]}},
        "inputs": {"benches/dc.sp": "BENCH", "build/layout/a.gds": "LAYOUT"}}}]
    spill tree/build/signoff/a/spec/values.csv "row,where,value,unit,netlist\r\ngm,tt,0.5,mS,schematic\r\n"
    return $tree
}

test datasheet-8.1 {the recorder refuses a partial sign-off run} -body {
    spill partialrun/report.json {{"verdict": "PARTIAL", "inputs": {}, "figures": {}, "checks": {}}}
    gigota::record::report [file join $scratch partialrun]
} -returnCodes error -match glob -result "*report.json is a partial run, which is not recorded"

test datasheet-8.2 {the recorder refuses a garbled table} -body {
    gigota::record::values [spill table.csv "row,where,value,unit,netlist\nfunction,tt,0.4x,mS,schematic\n"]
} -returnCodes error -match glob -result "*table.csv line 2: value '0.4x' is not a number"

test datasheet-8.3 {the recorder refuses a run on other inputs} -body {
    spill tree83/benches/dc.sp "changed\n"
    gigota::record::check_inputs {inputs {benches/dc.sp 0000}} [file join $scratch tree83] report.json
} -returnCodes error -result "benches/dc.sp differs from the one that report.json was run on; run sign-off again"

test datasheet-8.4 {the configurations come from signoff/*.toml, named by their name key} -body {
    set tree [checkout]
    gigota::record::configurations [file join $tree signoff]
} -result {a signoff/a.toml b signoff/b.toml}

test datasheet-8.5 {the kept report has no absolute path and no run time} -body {
    set tree [checkout]
    set report [gigota::record::report [file join $tree build signoff a]]
    set text [gigota::record::report_json $report $tree]
    set kept [json::json2dict $text]
    list [string first $tree $text] [string first seconds $text] [lsort [dict keys $kept]] \
        [dict get $kept figures spec.gm] [dict get $kept checks spec notes] \
        [dict get $kept checks spec figures spec.gm scale]
} -result {-1 -1 {checks figures inputs verdict} 0.5000 {{from benches}} null}

test datasheet-8.6 {a run is recorded, and a configuration without one is named} -body {
    set tree [checkout]
    set out [file join $tree runs signoff]
    lassign [script [file join $root tcl signoff_record.tcl] --from [file join $tree build signoff] \
        --out $out --configurations [file join $tree signoff] --lef [file join $tree build layout top.lef]] \
        status output
    set channel [open [file join $out a_values.csv]]
    set values [read $channel]
    close $channel
    list $status [lsort [glob -tails -directory $out *]] \
        [regexp {b has no finished run} $output] [regexp {top.lef is missing, so no pin record} $output] \
        [lindex [split [string trim $values] \n] end] \
        [dict get [gigota::datasheet::read_report [file join $out a_report.json]] provenance netlist]
} -result {0 {a_commit.txt a_report.json a_values.csv} 1 1 gm,tt,0.5,mS,schematic {{a extracted from the layout and every other cell from its schematic, labelled "schematic" by sign-off}}}

test datasheet-8.7 {a LEF is kept as the pin record} -body {
    set tree [checkout]
    set out [file join $tree runs signoff]
    set channel [open [file join $cases lef_sides.txt]]
    set lef [spill tree/build/layout/gigota.lef [string map {"MACRO demo" "MACRO gigota" "END demo" "END gigota"} \
        [read $channel]]]
    close $channel
    lassign [script [file join $root tcl signoff_record.tcl] --from [file join $tree build signoff] \
        --out $out --configurations [file join $tree signoff] --lef $lef] status output
    set pins [gigota::datasheet::read_run [file join $out gigota_pins.csv] {pin word side text}]
    list $status [dict get $pins provenance width] [dict get $pins provenance source] \
        [llength [dict get $pins rows]]
} -result {0 100.000 build/layout/gigota.lef 7}

test datasheet-8.8 {a garbled LEF stops the recorder, and nothing is written} -body {
    set tree [checkout]
    set out [file join $tree runs signoff]
    file copy [file join $cases lef_garbled.txt] [file join $tree build layout gigota.lef]
    lassign [script [file join $root tcl signoff_record.tcl] --from [file join $tree build signoff] \
        --out $out --configurations [file join $tree signoff] --lef [file join $tree build layout gigota.lef]] \
        status output
    list $status [string match "signoff-record: *gigota.lef: '4O.000' *" $output] [file exists $out]
} -result {1 1 0}

test datasheet-8.9 {a LEF older than the top cell's script is refused} -body {
    set tree [checkout]
    set out [file join $tree runs signoff]
    file copy [file join $cases lef_sides.txt] [file join $tree build layout gigota.lef]
    file mtime [file join $tree build layout gigota.lef] [expr {[clock seconds] - 60}]
    spill tree/layout/gigota.tcl "# top cell\n"
    lassign [script [file join $root tcl signoff_record.tcl] --from [file join $tree build signoff] \
        --out $out --configurations [file join $tree signoff] --lef [file join $tree build layout gigota.lef]] \
        status output
    list $status [string match "signoff-record: *gigota.lef is older than layout/gigota.tcl;*" $output] \
        [file exists $out]
} -result {1 1 0}

# -----------------------------------------------------------------------------
# Clean-up
# -----------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
