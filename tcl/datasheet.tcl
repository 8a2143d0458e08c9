# =============================================================================
# datasheet.tcl       gigota datasheet from its template and the runs
# =============================================================================

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl options.tcl]
source [file join $root tcl characterise.tcl]

namespace eval gigota::datasheet {
    variable root $::root
    variable cornerNames {tt slow fast}
    variable covered {}
    variable scripts {}
    variable types {
        number   {"a number"               {[IsNumber $value]}}
        optional {"a number, nan or empty" {$value in {"" nan} || [IsNumber $value]}}
        integer  {"a whole number"         {[string is integer -strict $value]}}
        corner   {"tt, slow or fast"       {$value in $cornerNames}}
        word     {"a single word"          {[regexp {^[A-Za-z0-9_.+-]+$} $value]}}
        text     {"filled"                 {$value ne ""}}
        any      {"" 1}
    }
}
namespace eval gigota::datasheet::fill {}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

# A CSV record: '#' lines, of which "# key: value" and "# written by ..."
# lines are its provenance, then a heading and rows. COLUMNS pairs each
# column the reader needs with its type. With none, the record holds only
# provenance, and its "key: value" lines may go without '#'.
proc gigota::datasheet::read_run {path columns} {
    variable types
    variable cornerNames
    if {![file isfile $path]} {
        error "run file $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set provenance [dict create]
    set heading {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^#\s*written by (.+?) at commit (\S+) on (.+?)\s*$} $line -> command commit date]} {
            foreach key {command commit date} {
                dict lappend provenance $key [set $key]
            }
        } elseif {[regexp {^#\s*(\w+):\s*(.*?)\s*$} $line -> key value]} {
            dict lappend provenance $key $value
        } elseif {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        } elseif {![llength $columns] && [regexp {^(\w+):\s*(.*?)\s*$} $line -> key value]} {
            dict lappend provenance $key $value
        } elseif {![llength $columns]} {
            error "$path line $number: cannot read '$line'"
        } elseif {![llength $heading]} {
            set heading [lmap field [split $line ,] {string trim $field}]
            foreach {name type} $columns {
                if {$name ni $heading} {
                    error "$path: the heading has no column $name"
                }
            }
        } else {
            set fields [lmap field [split $line ,] {string trim $field}]
            if {[llength $fields] != [llength $heading]} {
                error "$path line $number: [llength $fields] fields where the heading has [llength $heading]"
            }
            set row [dict create :line $number]
            foreach name $heading value $fields {
                dict set row $name $value
            }
            foreach {name type} $columns {
                set value [dict get $row $name]
                lassign [dict get $types $type] what test
                if {![expr $test]} {
                    error "$path line $number: $name is '$value', not $what"
                }
            }
            lappend rows $row
        }
    }
    if {[llength $columns] && ![llength $rows]} {
        error "$path holds no rows"
    }
    return [dict create path $path provenance $provenance rows $rows]
}

proc gigota::datasheet::Get {dictionary key} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
}

proc gigota::datasheet::IsNumber {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# one provenance line, which every record must have
proc gigota::datasheet::provenance {run key} {
    if {![dict exists $run provenance $key]} {
        error "[dict get $run path] has no '$key:' line"
    }
    return [join [dict get $run provenance $key] "; "]
}

proc gigota::datasheet::Needs {run args} {
    foreach key $args {
        provenance $run $key
    }
    return $run
}

# the netlist of a record that holds transistor and model figures
proc gigota::datasheet::transistors {run} {
    foreach key {netlist transistors} {
        if {[dict exists $run provenance $key]} {
            return [join [dict get $run provenance $key] "; "]
        }
    }
    error "[dict get $run path] has neither a '# netlist:' nor a '# transistors:' line"
}

# A failed point may hold nan or nothing, every other one a figure.
proc gigota::datasheet::read_sweep {path} {
    set sweep [read_run $path {corner corner ibe_ua number gmt_transistors_ms optional
        gmt_model_ms optional line_ms optional dev_pct optional failure text}]
    foreach row [dict get $sweep rows] {
        foreach name {gmt_transistors_ms gmt_model_ms line_ms dev_pct} {
            if {[dict get $row failure] eq "none" && ![IsNumber [dict get $row $name]]} {
                error "$path line [dict get $row :line]: $name is '[dict get $row $name]' in a row that did not fail"
            }
        }
    }
    transistors $sweep
    return $sweep
}

# Sign-off's report as make signoff-record keeps it, with the command,
# commit and date of its run from the commit file beside it
proc gigota::datasheet::read_report {path} {
    set run [Needs [read_run [string map {_report.json _commit.txt} $path] {}] \
        command commit date netlist]
    if {![file isfile $path]} {
        error "run file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "$path is not a JSON object"
    }
    foreach key {verdict figures checks inputs} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    if {[dict get $report verdict] ni {PASS OPEN FAIL ERROR}} {
        error "$path has the verdict '[dict get $report verdict]'"
    }
    return [dict replace $run path $path report $report]
}

proc gigota::datasheet::read_pending {path} {
    if {![file isfile $path]} {
        error "pending list $path is missing"
    }
    set channel [open $path]
    set items {}
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
                error "$path: '$line' has no reason"
            }
            lappend items $key [string trim $reason]
        }
    }
    close $channel
    return $items
}

# titles of the documents in doc/, to cite them by title
proc gigota::datasheet::document_titles {folder} {
    set titles [dict create]
    foreach path [glob -nocomplain -directory $folder *.rst] {
        set channel [open $path]
        if {[regexp -line {^[A-Za-z].*$} [read $channel] title]} {
            dict set titles doc/[file tail $path] [string trim $title]
        }
        close $channel
    }
    return $titles
}

# Reads and checks every record before anything is written. A record is
# named by its path in runs/ without the extension.
proc gigota::datasheet::collect {runs} {
    variable root
    set records [dict create]
    set names [lmap path [glob -nocomplain -directory [file join $runs signoff] *_report.json] {
        string range [file tail $path] 0 end-12
    }]
    foreach name [lsort $names] {
        dict set records signoff/${name}_report [read_report [file join $runs signoff ${name}_report.json]]
        set path [file join $runs signoff ${name}_values.csv]
        if {[file exists $path]} {
            dict set records signoff/${name}_values [Needs [read_run $path \
                {row word where text value number unit any netlist word}] command commit date netlist]
        }
    }
    if {![dict exists $records signoff/gigota_report]} {
        error "run file [file join $runs signoff gigota_report.json] is missing (make signoff-record)"
    }
    set path [file join $runs signoff gigota_pins.csv]
    if {[file exists $path]} {
        dict set records signoff/gigota_pins [Needs [read_run $path {pin word direction any use any
            layer word side text x1 number y1 number x2 number y2 number}] command commit date width height]
    }

    dict set records sweep-ibe [read_sweep [file join $runs sweep-ibe.csv]]
    set check [read_run [file join $runs model-check.csv] {corner corner ibe_ua number
        gmt_transistors_ms number gmt_model_ms number err_pct number
        code_transistors integer code_model integer}]
    transistors $check
    dict set records model-check $check

    # the points each curve and table needs at least
    set least {gmt_code 96 thd_amplitude 2 gmt_frequency 30 noise_spectrum 10 noise_corners 3
        gmt_temperature 2 gmt_supply 2 gain 6 supply_current 2}
    dict for {figure names} $gigota::characterise::columns {
        set columns [concat {*}[lmap name $names {
            list $name [expr {$name eq "corner" ? "corner" : $name eq "code" ? "integer" : "number"}]
        }]]
        set run [Needs [read_run [file join $runs characterise $figure.csv] $columns] \
            command commit date netlist]
        if {[llength [dict get $run rows]] < [dict get $least $figure]} {
            error "[dict get $run path] holds [llength [dict get $run rows]] rows,\
                at least [dict get $least $figure] needed"
        }
        dict set records characterise/$figure $run
    }

    return [dict create runs $runs records $records \
        pending [read_pending [file join $root signoff pending]] \
        titles [document_titles [file join $root doc]]]
}

proc gigota::datasheet::Record {data name} {
    if {![dict exists $data records $name]} {
        error "no record runs/$name"
    }
    return [dict get $data records $name]
}

# -----------------------------------------------------------------------------
# Sign-off rows
# -----------------------------------------------------------------------------

# A sign-off item: "0.449 % (at least -2, at most 2) at tt temp=27 sample 12;
# 20 values from -0.4293 to 0.449". Returns its value, unit, place and limits.
proc gigota::datasheet::parse_item {text} {
    if {![regexp {^(\S+)(?: ([^ (]+))? \(([^)]*)\) at ([^;]+?)(?:;.*)?$} $text -> value unit limits where]
            || ![IsNumber $value]} {
        error "cannot read sign-off's item '$text'"
    }
    set result [dict create value $value unit $unit where $where]
    foreach limit [split $limits ,] {
        if {![regexp {^\s*at (least|most) (\S+)\s*$} $limit -> side bound] || ![IsNumber $bound]} {
            error "cannot read the limit '$limit' of sign-off's item '$text'"
        }
        dict set result [dict get {least min most max} $side] $bound
    }
    return $result
}

# The judgement of one row, from the spec check's items or, for a stretch
# row, from its notes. Empty for a row that sign-off did not judge.
proc gigota::datasheet::judgement {report name} {
    if {![dict exists $report checks spec]} {
        return {}
    }
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq $name} {
            return [dict merge [parse_item [dict get $item text]] [dict create stretch 0]]
        }
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), \w+[^:]*: (.*)$} $note -> row text] && $row eq $name} {
            return [dict merge [parse_item $text] [dict create stretch 1]]
        }
    }
    return {}
}

proc gigota::datasheet::limit_text {judged} {
    set low  [Get $judged min]
    set high [Get $judged max]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    return [expr {$low ne "" ? "at least $low" : $high ne "" ? "at most $high" : ""}]
}

# Where a sign-off value was taken: "slow temp=27", "tt ibe=1e-05 sample 9"
proc gigota::datasheet::parse_where {where} {
    set words [split $where " "]
    set result [dict create corner [lindex $words 0] conditions {} sample ""]
    for {set index 1} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {$word eq "sample" && [string is integer -strict [lindex $words $index+1]]} {
            dict set result sample [lindex $words [incr index]]
        } elseif {[regexp {^\w+=\S+$} $word]} {
            dict lappend result conditions $word
        } else {
            error "cannot read the place '$where'"
        }
    }
    return $result
}

proc gigota::datasheet::condition_text {condition} {
    lassign [split $condition =] name value
    switch -- $name {
        ibe     { return "I_BE = [Trim [expr {$value * 1e6}]] uA" }
        temp    { return "$value C" }
        vdd     { return "$value V" }
        default { return "$name = $value" }
    }
}

# Min, typical and max of each group of a row's values, a group holding
# the values of one set of conditions. The typical value is the one at tt,
# or the mean over mismatch samples.
proc gigota::datasheet::row_figures {name values judged} {
    set groups [dict create]
    foreach row [dict get $values rows] {
        if {[dict get $row row] eq $name} {
            if {[catch {parse_where [dict get $row where]} place]} {
                error "[dict get $values path] line [dict get $row :line]: $place"
            }
            dict lappend groups [dict get $place conditions] [dict replace $place \
                value [dict get $row value] unit [dict get $row unit]]
        }
    }
    set result {}
    dict for {conditions entries} $groups {
        set numbers {}
        set corners {}
        set samples 0
        set typical ""
        set met 1
        foreach entry $entries {
            set value [dict get $entry value]
            lappend numbers $value
            if {[dict get $entry corner] ni $corners} {
                lappend corners [dict get $entry corner]
            }
            if {[dict get $entry sample] ne ""} {
                incr samples
            } elseif {[dict get $entry corner] eq "tt"} {
                set typical $value
            }
            if {([dict exists $judged min] && $value < [dict get $judged min])
                    || ([dict exists $judged max] && $value > [dict get $judged max])} {
                set met 0
            }
        }
        if {$samples} {
            set typical [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
        }
        lappend result [dict create conditions $conditions corners $corners samples $samples \
            min [tcl::mathfunc::min {*}$numbers] typ $typical max [tcl::mathfunc::max {*}$numbers] \
            unit [dict get [lindex $entries 0] unit] met $met]
    }
    return $result
}

# The table of the rows that a block of the template names, each with its
# description
proc gigota::datasheet::row_table {data configuration named} {
    variable covered
    set report [dict get [Record $data signoff/${configuration}_report] report]
    set values [Record $data signoff/${configuration}_values]
    set rows {}
    foreach {name about} $named {
        dict lappend covered $configuration $name
        set judged [judgement $report $name]
        set pending [expr {[dict exists [dict get $data pending] $configuration:spec:$name] ? ", pending" : ""}]
        set groups [row_figures $name $values $judged]
        if {![llength $groups]} {
            lappend rows [list $name $about "" "" "" "" [Get $judged unit] [limit_text $judged] "not measured$pending"]
        }
        foreach group $groups {
            set conditions [lmap condition [dict get $group conditions] {condition_text $condition}]
            if {[dict get $group samples]} {
                lappend conditions "[dict get $group samples] samples at [join [dict get $group corners] {, }]"
            } else {
                lappend conditions [join [dict get $group corners] ", "]
            }
            if {[dict get $group met]} {
                set status met
            } elseif {[Get $judged stretch] eq "1"} {
                set status "missed (stretch)"
            } else {
                set status "missed$pending"
            }
            lappend rows [list $name $about [join $conditions ", "] {*}[lmap key {min typ max} {
                number [dict get $group $key]
            }] [dict get $group unit] [limit_text $judged] $status]
        }
    }
    return [table {Row Parameter Conditions Min Typ Max Unit Limit Status} $rows]
}

# Every row that sign-off judged must be described by the template.
proc gigota::datasheet::check_covered {data} {
    variable covered
    dict for {configuration names} $covered {
        set report [dict get [Record $data signoff/${configuration}_report] report]
        foreach figure [dict keys [dict get $report figures] spec.*] {
            if {[string range $figure 5 end] ni $names} {
                error "sign-off row [string range $figure 5 end] of $configuration has no description in the template"
            }
        }
    }
}

# the netlist of a sign-off run, from the layouts among its inputs
proc gigota::datasheet::signoff_netlist {data configuration} {
    set inputs [dict keys [dict get [Record $data signoff/${configuration}_report] report inputs]]
    if {"build/layout/gigota.gds" in $inputs} {
        return "extracted macro"
    }
    return [expr {"build/layout/gigota_core.gds" in $inputs ? "extracted core" : "schematic"}]
}

# -----------------------------------------------------------------------------
# Numbers and reStructuredText
# -----------------------------------------------------------------------------

proc gigota::datasheet::Trim {value} {
    if {$value == round($value)} {
        return [expr {int(round($value))}]
    }
    format %g $value
}

# four significant digits
proc gigota::datasheet::number {value} {
    if {$value eq "" || $value == 0} {
        return [expr {$value eq "" ? "" : 0}]
    }
    format "%.[expr {max(0, 3 - int(floor(log10(abs($value)))))}]f" $value
}

proc gigota::datasheet::escape {text} {
    regsub -all {([*`|\\])} $text {\\\1} text
    regsub -all {(\w)_(\s|$|[,.;:)])} $text {\1\\_\2} text
    return $text
}

# a list-table, its cells escaped unless RAW
proc gigota::datasheet::table {heading rows {raw 0}} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $heading] {
        set marker "*"
        foreach cell $row {
            if {!$raw} {
                set cell [escape $cell]
            }
            lappend lines [string trimright "   $marker - $cell"]
            set marker " "
        }
    }
    return [join $lines \n]
}

proc gigota::datasheet::wrap {words indent} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $indent$line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    return [lappend lines $indent$line]
}

# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------
# The template is reStructuredText with a few additions. {{NAME ARGUMENTS}}
# is filled by the procedure NAME in gigota::datasheet::fill. Lines between
# ".. if:: TEST", ".. else::" and ".. endif::" are kept or dropped. Three
# blocks take indented lines: ".. rows:: CONFIGURATION" names sign-off rows
# with their descriptions, ".. pipe-table::" holds cells between "|", and
# ".. plot:: NAME SIZE" holds the gnuplot script of datasheet/NAME.png.

proc gigota::datasheet::Test {data test} {
    variable root
    lassign $test kind name
    switch -- $kind {
        recorded { return [dict exists $data records $name] }
        picture  { return [file isfile [file join $root doc $name]] }
        flagged  { return [expr {[fill::flagged $data $name] ne ""}] }
        mixed {
            set labels [lsort -unique [lmap row [dict get [Record $data signoff/${name}_values] rows] {
                dict get $row netlist
            }]]
            return [expr {$labels eq "schematic" && [signoff_netlist $data $name] ne "schematic"}]
        }
    }
    error "the template's test '$test' is unknown"
}

proc gigota::datasheet::Conditions {data lines} {
    set kept {}
    set stack {}
    foreach line $lines {
        set live [expr {![llength $stack] || [lindex $stack end 1]}]
        if {[regexp {^\.\. if:: (.+)$} $line -> test]} {
            lappend stack [list $live [expr {$live && [Test $data $test]}]]
        } elseif {$line in {".. else::" ".. endif::"}} {
            if {![llength $stack]} {
                error "the template has '$line' outside an if"
            }
            lassign [lindex $stack end] parent taken
            if {$line eq ".. endif::"} {
                set stack [lrange $stack 0 end-1]
            } else {
                lset stack end [list $parent [expr {$parent && !$taken}]]
            }
        } elseif {$live} {
            lappend kept $line
        }
    }
    if {[llength $stack]} {
        error "the template leaves an if open"
    }
    return $kept
}

proc gigota::datasheet::Fill {data text} {
    set result ""
    while {[regexp -indices {\{\{([^{}]+)\}\}} $text match inner]} {
        set words [string range $text {*}$inner]
        if {[info commands fill::[lindex $words 0]] eq ""} {
            error "the template's placeholder {{$words}} is unknown"
        }
        if {[catch {fill::[lindex $words 0] $data {*}[lrange $words 1 end]} value]} {
            error "{{$words}}: $value"
        }
        append result [string range $text 0 [lindex $match 0]-1] $value
        set text [string range $text [lindex $match 1]+1 end]
    }
    return $result$text
}

# The rows, pipe-table and plot blocks. A plot block is taken out of the
# text and kept as a gnuplot script, its indent removed.
proc gigota::datasheet::Blocks {data lines} {
    variable scripts
    set result {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {![regexp {^\.\. (rows|pipe-table|plot)::\s*(.*)$} [lindex $lines $index] -> kind argument]} {
            lappend result [lindex $lines $index]
            continue
        }
        set body {}
        while {[string match "   *" [lindex $lines $index+1]]
                || (![llength $body] && [string trim [lindex $lines $index+1]] eq "" && $index + 1 < [llength $lines])} {
            if {[string trim [lindex $lines [incr index]]] ne ""} {
                lappend body [string range [lindex $lines $index] 3 end]
            }
        }
        switch -- $kind {
            rows {
                set named [concat {*}[lmap entry $body {
                    list [lindex $entry 0] [string trim [regsub {^\s*\S+} $entry ""]]
                }]]
                lappend result {*}[split [row_table $data $argument $named] \n]
            }
            pipe-table {
                set cells [lmap entry $body {lmap cell [split $entry |] {string trim $cell}}]
                lappend result {*}[split [table [lindex $cells 0] [lrange $cells 1 end] 1] \n]
            }
            plot {
                dict set scripts [lindex $argument 0] [list [lindex $argument 1] [join $body \n]]
            }
        }
    }
    return $result
}

# Paragraphs and figure captions are wrapped anew once their placeholders
# are filled, and every other block stands as it is.
proc gigota::datasheet::Reflow {lines} {
    set result {}
    set block {}
    set previous ""
    foreach line [concat $lines {""}] {
        if {[string trim $line] ne ""} {
            lappend block $line
            continue
        }
        if {[llength $block]} {
            set words [regexp -all -inline {\S+} [join $block " "]]
            if {[regexp {^[A-Za-z0-9(`"]} [lindex $block 0]] && ![regexp -line {^[=~-]+$} [join $block \n]]} {
                set block [wrap $words ""]
            } elseif {[string match ".. figure::*" $previous] && [regexp {^   [A-Za-z]} [lindex $block 0]]} {
                set block [wrap $words "   "]
            }
            lappend result {*}$block
            set previous [lindex $block 0]
            set block {}
        }
        lappend result $line
    }
    return [lrange $result 0 end-1]
}

proc gigota::datasheet::render {data template out} {
    variable covered
    variable scripts
    variable root
    set covered {}
    set scripts {}
    if {![file isfile $template]} {
        error "template $template is missing"
    }
    set channel [open $template]
    set lines [split [read $channel] "\n"]
    close $channel

    # the template's banner stays behind
    while {[string match "..*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set text [Fill $data [join [Conditions $data $lines] \n]]
    set lines [Reflow [Blocks $data [split $text \n]]]
    check_covered $data

    # pictures other than the plots are committed in doc/
    set result [list ".. Generated by make datasheet (tcl/datasheet.tcl) from" \
        "   doc/[file tail $template] and the recorded runs in runs/. Edit the" \
        "   template or rerun the runs, not this file."]
    foreach line $lines {
        if {[regexp {^(\.\. (?:image|figure):: )(\S+)$} $line -> directive target]} {
            if {[regexp {^datasheet/(\w+)\.png$} $target -> plot]} {
                if {![dict exists $scripts $plot]} {
                    error "the template shows $target, which no plot block draws"
                }
            } elseif {![file isfile [file join $root doc $target]]} {
                error "the picture [file join $root doc $target] is missing (make picture)"
            } elseif {$out ne [file join $root doc]} {
                set line $directive[file join $root doc $target]
            }
        }
        lappend result $line
    }
    regsub -all {\n\n\n+} [string trimright [join $result \n]] "\n\n" text
    return $text\n
}

# -----------------------------------------------------------------------------
# Placeholders
# -----------------------------------------------------------------------------

proc gigota::datasheet::fill::path {data name} {
    set runs [file normalize [dict get $data runs]]
    set path [file normalize [dict get [gigota::datasheet::Record $data $name] path]]
    return "runs/[string range $path [string length $runs]+1 end]"
}

# "runs/x.csv at commit abc1234", the rest is in the table of runs
proc gigota::datasheet::fill::run {data name} {
    return "[path $data $name] at commit [field $data $name commit]"
}

proc gigota::datasheet::fill::field {data name key} {
    gigota::datasheet::provenance [gigota::datasheet::Record $data $name] $key
}

proc gigota::datasheet::fill::transistors {data name} {
    gigota::datasheet::transistors [gigota::datasheet::Record $data $name]
}

proc gigota::datasheet::fill::netlist {data name} {
    if {[regexp {^signoff/(\w+)_(values|report)$} $name -> configuration]} {
        return [gigota::datasheet::signoff_netlist $data $configuration]
    }
    set text [field $data $name netlist]
    if {[string match -nocase *extracted* $text]} {
        return "extracted core"
    }
    return [expr {[string match -nocase *schematic* $text] ? "schematic" : $text}]
}

# A record of transistors against the model names both netlists.
proc gigota::datasheet::fill::runs {data} {
    set rows {}
    dict for {name run} [dict get $data records] {
        set provenance [dict get $run provenance]
        set netlist {}
        foreach key {transistors model} {
            if {[dict exists $provenance $key]} {
                lappend netlist "$key: [join [dict get $provenance $key] { }]"
            }
        }
        foreach key {source netlist} {
            if {[dict exists $provenance $key]} {
                set netlist [list [join [dict get $provenance $key] " "]]
            }
        }
        lappend rows [list [path $data $name] {*}[lmap key {command commit date} {
            join [gigota::datasheet::Get $provenance $key] " "
        }] [join $netlist ". "]]
    }
    gigota::datasheet::table {Run Command Commit Date Netlist} $rows
}

# rows of a record whose columns match every NAME=VALUE filter
proc gigota::datasheet::fill::Select {data name filters} {
    set rows [dict get [gigota::datasheet::Record $data $name] rows]
    foreach filter $filters {
        lassign [split $filter =] column value
        set rows [lmap row $rows {
            set field [dict get $row $column]
            if {$field ne $value && !([string is double -strict $field] && [string is double -strict $value]
                    && abs($field - $value) < 1e-9)} continue
            set row
        }]
    }
    if {![llength $rows]} {
        error "no row of runs/$name matches '[join $filters { }]'"
    }
    return $rows
}

# Min | Typ | Max of COLUMN over the rows that the filters select, Typ at
# tt or at a "typical:NAME=VALUE" filter. For a sign-off row it is the
# mean over the samples.
proc gigota::datasheet::fill::spread {data name column args} {
    if {[string match signoff/* $name]} {
        set numbers [lmap row [Select $data $name [list row=$column]] {dict get $row value}]
        set typical [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
    } else {
        set filters [lsearch -all -inline -not $args typical:*]
        set typical [string range [lsearch -inline $args typical:*] 8 end]
        set numbers [lmap row [Select $data $name $filters] {dict get $row $column}]
        set picked [Select $data $name [concat $filters [expr {$typical eq "" ? "corner=tt" : $typical}]]]
        set typical [dict get [lindex $picked 0] $column]
    }
    set numbers [list [tcl::mathfunc::min {*}$numbers] $typical [tcl::mathfunc::max {*}$numbers]]
    join [lmap value $numbers {gigota::datasheet::number $value}] " | "
}

proc gigota::datasheet::fill::value {data name column args} {
    set rows [Select $data $name $args]
    if {[llength $rows] != 1} {
        error "[llength $rows] rows of runs/$name match '[join $args { }]', not 1"
    }
    gigota::datasheet::number [dict get [lindex $rows 0] $column]
}

proc gigota::datasheet::fill::range {data name column} {
    set numbers [lmap row [Select $data $name {}] {dict get $row $column}]
    return "[gigota::datasheet::Trim [tcl::mathfunc::min {*}$numbers]] to\
        [gigota::datasheet::Trim [tcl::mathfunc::max {*}$numbers]]"
}

proc gigota::datasheet::fill::drift {data name} {
    set points [lmap row [Select $data $name {}] {list [dict get $row temp_c] [dict get $row gmt_ms]}]
    format %.0f [gigota::characterise::drift $points]
}

proc gigota::datasheet::fill::count {data name row} {
    llength [Select $data $name [list row=$row]]
}

proc gigota::datasheet::fill::sigma {data name row} {
    set numbers [lmap entry [Select $data $name [list row=$row]] {dict get $entry value}]
    if {[llength $numbers] < 2} {
        error "runs/$name holds [llength $numbers] $row values, at least 2 needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
    set squares [tcl::mathop::+ {*}[lmap value $numbers {expr {($value - $mean) ** 2}}]]
    gigota::datasheet::number [expr {sqrt($squares / ([llength $numbers] - 1))}]
}

# the row whose COLUMN is largest in magnitude, the first of equals
proc gigota::datasheet::fill::Worst {data name column} {
    set worst {}
    foreach row [Select $data $name {}] {
        if {![llength $worst] || abs([dict get $row $column]) > abs([dict get $worst $column])} {
            set worst $row
        }
    }
    return $worst
}

proc gigota::datasheet::fill::worst {data name column} {
    gigota::datasheet::number [dict get [Worst $data $name $column] $column]
}

proc gigota::datasheet::fill::worst-place {data name column} {
    set row [Worst $data $name $column]
    return "[dict get $row corner], [gigota::datasheet::Trim [dict get $row ibe_ua]]"
}

# one column across against another
proc gigota::datasheet::fill::across {data name across label column title} {
    set rows [Select $data $name {}]
    gigota::datasheet::table [linsert [lmap row $rows {gigota::datasheet::Trim [dict get $row $across]}] 0 $label] \
        [list [linsert [lmap row $rows {gigota::datasheet::number [dict get $row $column]}] 0 $title]]
}

# COLUMN HEADING pairs down, words and whole numbers as they stand and
# other numbers with four digits
proc gigota::datasheet::fill::table {data name args} {
    set rows [Select $data $name {}]
    set columns [dict keys $args]
    set whole [lmap column $columns {
        expr {[lsearch -not [lmap row $rows {string is wideinteger [dict get $row $column]}] 1] < 0
            || ![string is double -strict [dict get [lindex $rows 0] $column]]}
    }]
    gigota::datasheet::table [dict values $args] [lmap row $rows {
        lmap column $columns plain $whole {
            if {$plain} {
                dict get $row $column
            } else {
                gigota::datasheet::number [dict get $row $column]
            }
        }
    }]
}

# -3 dB frequency against the lowest frequency's magnitude, interpolated
# in log frequency
proc gigota::datasheet::fill::f3db {data name ibe} {
    set points [lmap row [Select $data $name [list ibe_ua=$ibe]] {
        list [dict get $row freq_hz] [dict get $row gmt_ms]
    }]
    set level [expr {[lindex $points 0 1] / sqrt(2)}]
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous f0 m0
        lassign $point frequency magnitude
        if {$magnitude < $level} {
            set share [expr {($m0 - $level) / ($m0 - $magnitude)}]
            set corner [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            return "[gigota::datasheet::number [expr {$corner / 1e6}]] MHz"
        }
    }
    return "beyond the sweep"
}

proc gigota::datasheet::fill::flagged {data name} {
    set flagged [dict create]
    foreach row [Select $data $name {}] {
        if {[dict get $row failure] ne "none"} {
            dict lappend flagged [list [dict get $row corner] [dict get $row failure]] \
                [gigota::datasheet::Trim [dict get $row ibe_ua]]
        }
    }
    join [lmap {key currents} $flagged {
        format "%s at %s uA (%s)" [lindex $key 0] [join $currents ", "] [lindex $key 1]
    }] ", "
}

proc gigota::datasheet::fill::Report {data configuration} {
    dict get [gigota::datasheet::Record $data signoff/${configuration}_report] report
}

proc gigota::datasheet::fill::verdict {data configuration} {
    dict get [Report $data $configuration] verdict
}

proc gigota::datasheet::fill::figure {data configuration name} {
    if {![dict exists [Report $data $configuration] figures $name]} {
        error "runs/signoff/${configuration}_report.json has no figure $name"
    }
    gigota::datasheet::number [dict get [Report $data $configuration] figures $name]
}

# the one limit of a row
proc gigota::datasheet::fill::bound {data configuration row} {
    set bounds [dict values [dict filter [gigota::datasheet::judgement \
        [Report $data $configuration] $row] key min max]]
    if {[llength $bounds] != 1} {
        error "row $row of $configuration has [llength $bounds] limits, not 1"
    }
    return [lindex $bounds 0]
}

# each pin's direction, use, sides and layers over its rectangles
proc gigota::datasheet::fill::pins {data name} {
    set pins [dict create]
    foreach row [Select $data $name {}] {
        set pin [dict get $row pin]
        if {![dict exists $pins $pin]} {
            dict set pins $pin [list [dict get $row direction] [dict get $row use] {} {}]
        }
        foreach index {2 3} words [list [dict get $row side] [dict get $row layer]] {
            set have [lindex [dict get $pins $pin] $index]
            dict set pins $pin [lreplace [dict get $pins $pin] $index $index \
                [concat $have [lmap word $words {if {$word in $have} continue; set word}]]]
        }
    }
    gigota::datasheet::table {Pin Direction Use Side Layer} [lmap {pin entry} $pins {
        list $pin [lindex $entry 0] [lindex $entry 1] [join [lindex $entry 2] ", "] [join [lindex $entry 3] ", "]
    }]
}

# every check that judged something, one item by its text and more by count
proc gigota::datasheet::fill::checks {data} {
    set rows {}
    dict for {name run} [dict get $data records] {
        if {![regexp {^signoff/(\w+)_report$} $name -> configuration]} {
            continue
        }
        dict for {check entry} [dict get $run report checks] {
            set items [dict get $entry items]
            if {[dict get $entry status] eq "n/a"} {
                continue
            } elseif {[llength $items] == 1} {
                set result [dict get [lindex $items 0] text]
            } else {
                set passed [llength [lsearch -all [lmap item $items {dict get $item status}] pass]]
                set result "$passed of [llength $items] items pass"
            }
            lappend rows [list $configuration $check [dict get $entry status] $result]
        }
    }
    gigota::datasheet::table {Configuration Check Status Result} $rows
}

# Documents named by file in a reason are cited by title.
proc gigota::datasheet::fill::pending {data} {
    gigota::datasheet::table {Item Reason} [lmap {key reason} [dict get $data pending] {
        set reason [gigota::datasheet::escape $reason]
        dict for {file title} [dict get $data titles] {
            set reason [string map [list $file "*$title*"] $reason]
        }
        list [gigota::datasheet::escape $key] $reason
    }] 1
}

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

# A gnuplot data block of the COLUMNS of the rows that the filters select,
# indented to stay inside its plot block. Rows without a figure in the last
# column, as failed sweep points, are left out.
proc gigota::datasheet::fill::data {data block name args} {
    set filters [lsearch -all -inline $args *=*]
    set columns [lsearch -all -inline -not $args *=*]
    set lines [list "\$$block << EOD"]
    foreach row [Select $data $name $filters] {
        if {[gigota::datasheet::IsNumber [dict get $row [lindex $columns end]]]} {
            lappend lines [join [lmap column $columns {dict get $row $column}] " "]
        }
    }
    join [lappend lines EOD] "\n   "
}

proc gigota::datasheet::draw {scripts folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox); make datasheet draws its curves with it"
    }
    dict for {name script} $scripts {
        lassign $script size script
        set path [file join $folder $name.png]
        set text "set terminal pngcairo size $size font ',10'\nset output '$path'\nset grid\n$script"
        if {[catch {exec gnuplot << $text 2>@1} message]} {
            error "gnuplot failed on $name: $message"
        }
        if {![file isfile $path] || [file size $path] == 0} {
            error "gnuplot wrote no $path"
        }
    }
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc gigota::datasheet::main {arguments} {
    variable root
    set settings [gigota::options::parse [dict create --runs [file join $root runs] \
        --out [file join $root doc] --template [file join $root doc datasheet_template.rst]] \
        $arguments "usage: tclsh tcl/datasheet.tcl ?--runs DIR? ?--out DIR? ?--template FILE?"]
    set out [file normalize [dict get $settings --out]]
    set data [collect [file normalize [dict get $settings --runs]]]
    set text [render $data [file normalize [dict get $settings --template]] $out]
    variable scripts

    # the pictures and the text replace the old ones together
    set images [file join $out datasheet]
    file delete -force $images.new
    file mkdir $images.new
    if {[catch {draw $scripts $images.new} message]} {
        file delete -force $images.new
        error $message
    }
    set channel [open [file join $out datasheet.rst.new] w]
    puts -nonewline $channel $text
    close $channel
    file delete -force $images
    file rename $images.new $images
    file rename -force [file join $out datasheet.rst.new] [file join $out datasheet.rst]
    puts "datasheet: wrote [file join $out datasheet.rst] and [dict size $scripts] plots in $images"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gigota::datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
