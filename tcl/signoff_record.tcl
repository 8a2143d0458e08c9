# =============================================================================
# signoff_record.tcl  keeps sign-off's reports and tables in runs/
# =============================================================================

package require json
package require json::write

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl options.tcl]
source [file join $root tcl commit.tcl]
source [file join $root tcl lef.tcl]

namespace eval gigota::record {
    variable heading  {row where value unit netlist}
    variable verdicts {PASS OPEN FAIL ERROR}
    variable command  "make signoff-record (tclsh tcl/signoff_record.tcl)"
}

# -----------------------------------------------------------------------------
# Reading a run
# -----------------------------------------------------------------------------

proc gigota::record::report {folder} {
    variable verdicts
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
    foreach key {verdict inputs figures checks} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }

    # a run with --only or --early left checks out
    set verdict [dict get $report verdict]
    if {$verdict eq "PARTIAL"} {
        error "$path is a partial run, which is not recorded"
    }
    if {$verdict ni $verdicts} {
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

# Every configuration but the locked limits, which are only included. The
# run folder is named by the top-level name key, or by the file.
proc gigota::record::configurations {folder} {
    set names {}
    foreach path [lsort [glob -nocomplain -directory $folder *.toml]] {
        if {[string match *.limits.toml $path]} {
            continue
        }
        set channel [open $path]
        set lines [split [read $channel] "\n"]
        close $channel
        set name [file rootname [file tail $path]]
        foreach line $lines {
            if {[regexp {^\s*\[} $line]} {
                break
            }
            regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name
        }
        if {[string match {*$*} $name]} {
            error "$path: the name '$name' takes variables, which the recorder does not expand"
        }
        lappend names $name [file join signoff [file tail $path]]
    }
    if {![llength $names]} {
        error "$folder holds no sign-off configuration"
    }
    return $names
}

# What the tables' figures were simulated on, from the layouts that the run
# read and the label sign-off gives its table
proc gigota::record::netlist {report rows} {
    set drawn {}
    foreach input [lsort [dict keys [dict get $report inputs]]] {
        if {[regexp {^build/layout/(\w+)\.gds$} $input -> cell]} {
            lappend drawn $cell
        }
    }
    set labels [lsort -unique [lmap row $rows {lindex [split $row ,] 4}]]
    if {![llength $drawn]} {
        set text "every cell from its schematic"
    } else {
        set text "[join $drawn {, }] extracted from the layout and every other cell from its schematic"
    }
    if {[llength $labels]} {
        append text ", labelled \"[join $labels {", "}]\" by sign-off"
    }
    return $text
}

# -----------------------------------------------------------------------------
# Writing the record
# -----------------------------------------------------------------------------

# Sign-off's report holds absolute paths in its items (the faults' logs)
# and each check's run time, so only the verdict, figures, checks and
# inputs are kept, with the seconds left out and every text relative to the
# checkout. The figures keep sign-off's own digits.
proc gigota::record::report_json {report repository} {
    set figures {}
    dict for {name value} [dict get $report figures] {
        lappend figures $name [Scalar $value]
    }
    set checks {}
    dict for {name check} [dict get $report checks] {
        set items {}
        foreach item [dict get $check items] {
            set fields {}
            dict for {key value} $item {
                lappend fields $key [json::write string [Relative $value $repository]]
            }
            lappend items [json::write object {*}$fields]
        }
        set recorded {}
        dict for {figure entry} [dict get $check figures] {
            set fields {}
            dict for {key value} $entry {
                lappend fields $key [Scalar $value]
            }
            lappend recorded $figure [json::write object {*}$fields]
        }
        set notes [lmap note [dict get $check notes] {json::write string [Relative $note $repository]}]
        lappend checks $name [json::write object status [json::write string [dict get $check status]] \
            items [json::write array {*}$items] figures [json::write object {*}$recorded] \
            notes [json::write array {*}$notes]]
    }
    set inputs {}
    dict for {name hash} [dict get $report inputs] {
        lappend inputs $name [json::write string $hash]
    }
    return [json::write object verdict [json::write string [dict get $report verdict]] \
        figures [json::write object {*}$figures] checks [json::write object {*}$checks] \
        inputs [json::write object {*}$inputs]]
}

# A run's logs may be named from another checkout than the one recording
# it, so any absolute path into build/signoff is cut as well.
proc gigota::record::Relative {text repository} {
    regsub -all {/\S*?/(build/signoff/)} [string map [list "$repository/" ""] $text] {\1} text
    return $text
}

proc gigota::record::Scalar {value} {
    if {$value in {true false null} || [string is double -strict $value]} {
        return $value
    }
    return [json::write string $value]
}

proc gigota::record::banner {name title} {
    list "# [string repeat = 77]" [format "# %-24s %s" $name $title] "# [string repeat = 77]"
}

proc gigota::record::fields {fields {prefix "# "}} {
    lmap {key value} $fields {format "%s%-11s %s" $prefix $key: $value}
}

proc gigota::record::spill {path lines} {
    set channel [open $path.new w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc gigota::record::main {arguments} {
    variable command
    global root
    set settings [gigota::options::parse [dict create \
        --from [file join $root build signoff] --out [file join $root runs signoff] \
        --configurations [file join $root signoff] --lef [file join $root build layout gigota.lef]] \
        $arguments "usage: tclsh tcl/signoff_record.tcl ?--from BUILD/signoff? ?--out DIR?\
            ?--configurations DIR? ?--lef FILE?"]
    set from [file normalize [dict get $settings --from]]
    set out  [file normalize [dict get $settings --out]]
    set lef  [file normalize [dict get $settings --lef]]
    if {[catch {exec git -C $from rev-parse --show-toplevel} repository]} {
        error "$from lies in no git repository: $repository"
    }
    set commit [gigota::commit::stamp $repository]
    set format "%Y-%m-%d %H:%M UTC"

    # every configuration with a finished run, checked before anything is written
    set files {}
    set missing {}
    set recorded {}
    foreach {name configuration} [configurations [dict get $settings --configurations]] {
        set folder [file join $from $name]
        if {![file isfile [file join $folder report.json]]} {
            lappend missing $name
            continue
        }
        set report [report $folder]
        set path [file join $folder report.json]
        if {[dict exists $report name] && [dict get $report name] ne $name} {
            error "$path is the run of '[dict get $report name]', not of $name"
        }
        check_inputs $report $repository $path

        # a configuration with spec rows has sign-off's table of them
        set rows {}
        set table [file join $folder spec values.csv]
        if {[llength [dict filter [dict get $report figures] key spec.*]] || [file exists $table]} {
            set rows [values $table]
        }

        set date [clock format [file mtime $path] -format $format -gmt 1]
        set provenance [list command "signoff run $configuration" commit $commit date $date \
            netlist [netlist $report $rows] recorded $command]
        lappend files ${name}_report.json [list [report_json $report $repository]]
        lappend files ${name}_commit.txt [concat [banner ${name}_commit.txt "sign-off run of $name"] \
            [fields $provenance ""]]
        if {[llength $rows]} {
            lappend files ${name}_values.csv [concat [banner ${name}_values.csv \
                "sign-off figures of $name"] [fields $provenance] \
                [list [join $gigota::record::heading ,]] $rows]
        }
        lappend recorded "$name [dict get $report verdict]"
    }
    if {![llength $recorded]} {
        error "no configuration has a finished run in $from"
    }

    # the top cell's abstract, written with its layout
    if {[file isfile $lef]} {
        foreach source {layout/gigota.tcl layout/draw.tcl} {
            set file [file join $repository $source]
            if {[file isfile $file] && [file mtime $file] > [file mtime $lef]} {
                error "$lef is older than $source; make layout CELL=gigota first"
            }
        }
        set macro [gigota::lef::read $lef gigota]
        set date [clock format [file mtime $lef] -format $format -gmt 1]
        set source [string map [list "$repository/" ""] $lef]
        lappend files gigota_pins.csv [concat [banner gigota_pins.csv "pins of the top cell gigota"] \
            [fields [list command "make layout CELL=gigota (lef write -hide)" commit $commit date $date source $source \
                width [format %.3f [dict get $macro width]] \
                height [format %.3f [dict get $macro height]] recorded $command]] \
            [gigota::lef::rows $macro]]
    }

    # all or none
    file mkdir $out
    foreach {name lines} $files {
        spill [file join $out $name] $lines
    }
    foreach {name lines} $files {
        file rename -force [file join $out $name.new] [file join $out $name]
    }

    puts "signoff-record: commit $commit, [join $recorded {, }] in $out"
    foreach name $missing {
        puts "signoff-record: $name has no finished run in $from, so its record is left as it was"
    }
    if {![file isfile $lef]} {
        puts "signoff-record: $lef is missing, so no pin record is written"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gigota::record::main $argv} message]} {
        puts stderr "signoff-record: $message"
        exit 1
    }
}
