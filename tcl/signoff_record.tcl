# =============================================================================
# signoff_record.tcl  keeps sign-off's table and verdicts in runs/
# =============================================================================

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl options.tcl]
source [file join $root tcl commit.tcl]

namespace eval gigota::record {
    variable heading {row where value unit netlist}
    variable verdicts {PASS OPEN FAIL ERROR}
}

# -----------------------------------------------------------------------------
# Reading the run
# -----------------------------------------------------------------------------

proc gigota::record::report {folder} {
    set path [file join $folder report.json]
    if {![file isfile $path]} {
        error "no sign-off report $path (signoff run first)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {verdict inputs figures} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }

    # a run with --only or --early left checks out
    set verdict [dict get $report verdict]
    if {$verdict eq "PARTIAL"} {
        error "$path is a partial run, which is not recorded"
    }
    if {$verdict ni $::gigota::record::verdicts} {
        error "$path has the verdict '$verdict'"
    }
    return $report
}

# The commit names the run only if the tree still holds the files that
# sign-off read, so every input is compared with its recorded hash.
proc gigota::record::check_inputs {report repository path} {
    dict for {input hash} [dict get $report inputs] {
        set file [file join $repository $input]
        if {![file isfile $file]} {
            error "$input, an input of $path, is gone from the tree; run sign-off again"
        }
        set now [lindex [exec sha256sum $file] 0]
        if {$now ne $hash} {
            error "$input differs from the one that $path was run on; run sign-off again"
        }
    }
}

proc gigota::record::values {path} {
    variable heading
    if {![file isfile $path]} {
        error "no sign-off table $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    if {[split [lindex $lines 0] ,] ne $heading} {
        error "$path: heading is not '[join $heading ,]'"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields, not 5"
        }
        set value [lindex $fields 2]
        if {![string is double -strict $value] || $value != $value} {
            error "$path line $number: value '$value' is not a number"
        }
    }
    if {[llength $lines] < 2} {
        error "$path holds no rows"
    }
    return [lrange $lines 1 end]
}

# -----------------------------------------------------------------------------
# Writing the record
# -----------------------------------------------------------------------------

proc gigota::record::banner {name title fields} {
    set lines [list "# [string repeat = 77]" [format "# %-24s %s" $name $title] \
        "# [string repeat = 77]"]
    foreach {key value} $fields {
        lappend lines [format "# %-11s %s" $key: $value]
    }
    return $lines
}

proc gigota::record::spill {path lines} {
    set channel [open $path.new w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc gigota::record::main {arguments} {
    variable heading
    global root
    set settings [gigota::options::parse \
        [dict create --from [file join $root build signoff] --out [file join $root runs signoff]] \
        $arguments "usage: tclsh tcl/signoff_record.tcl ?--from BUILD/signoff? ?--out DIR?"]
    set from [file normalize [dict get $settings --from]]
    set out  [file normalize [dict get $settings --out]]
    if {[catch {exec git -C $from rev-parse --show-toplevel} repository]} {
        error "$from lies in no git repository: $repository"
    }

    set macro [file join $from gigota]
    set core  [file join $from gigota_core]
    set macroReport [report $macro]
    set coreReport  [report $core]
    check_inputs $macroReport $repository [file join $macro report.json]
    check_inputs $coreReport  $repository [file join $core report.json]
    set rows [values [file join $macro spec values.csv]]

    set commit [gigota::commit::stamp $repository]
    set format "%Y-%m-%d %H:%M UTC"
    set macroDate [clock format [file mtime [file join $macro report.json]] -format $format -gmt 1]
    set coreDate  [clock format [file mtime [file join $core report.json]] -format $format -gmt 1]
    set command "make signoff-record (tclsh tcl/signoff_record.tcl)"
    set netlist "extracted core with bias and trim from their schematics, labelled \"schematic\" by sign-off"

    # the drawn area comes from the core's own configuration
    set area ""
    if {[dict exists $coreReport figures gigota_core.area_um2]} {
        set area [dict get $coreReport figures gigota_core.area_um2]
        if {![string is double -strict $area]} {
            error "[file join $core report.json]: area '$area' is not a number"
        }
    }

    set lines [banner gigota_values.csv "sign-off figures of gigota" [list \
        command "signoff run signoff/gigota.toml" \
        commit $commit \
        date $macroDate \
        netlist $netlist \
        recorded $command]]
    if {$area ne ""} {
        lappend lines "# area:       gigota_core.area_um2 from signoff run signoff/gigota_core.toml, $coreDate"
    }
    lappend lines [join $heading ,] {*}$rows
    if {$area ne ""} {
        lappend lines "gigota_core.area_um2,drawn,$area,um2,layout"
    }

    set macroVerdict [banner gigota_verdict.txt "sign-off verdict of gigota" [list \
        command "signoff run signoff/gigota.toml" commit $commit date $macroDate recorded $command]]
    lappend macroVerdict [dict get $macroReport verdict]
    set coreVerdict [banner gigota_core_verdict.txt "sign-off verdict of the drawn core" [list \
        command "signoff run signoff/gigota_core.toml" commit $commit date $coreDate recorded $command]]
    lappend coreVerdict [dict get $coreReport verdict]

    # all three or none
    file mkdir $out
    set written {}
    foreach {name lines} [list gigota_values.csv $lines gigota_verdict.txt $macroVerdict \
            gigota_core_verdict.txt $coreVerdict] {
        spill [file join $out $name] $lines
        lappend written $name
    }
    foreach name $written {
        file rename -force [file join $out $name.new] [file join $out $name]
    }
    puts "signoff-record: [llength $rows] figures of commit $commit ([dict get $macroReport verdict],\
        core [dict get $coreReport verdict]) in $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gigota::record::main $argv} message]} {
        puts stderr "signoff-record: $message"
        exit 1
    }
}
