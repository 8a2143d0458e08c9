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

    # column types, with their wording and their tests
    variable types {
        number   {"a number"               {[IsNumber $value]}}
        optional {"a number, nan or empty" {$value in {"" nan} || [IsNumber $value]}}
        integer  {"a whole number"         {[string is integer -strict $value]}}
        corner   {"tt, slow or fast"       {$value in $cornerNames}}
        word     {"a single word"          {[regexp {^[A-Za-z0-9_.+-]+$} $value]}}
        text     {"filled"                 {$value ne ""}}
        any      {"" 1}
    }

    # the points each curve and table needs at least
    variable least {gmt_code 96 thd_amplitude 2 gmt_frequency 30 noise_spectrum 10 noise_corners 3
        gmt_temperature 2 gmt_supply 2 gain 6 supply_current 2}
}

# placeholders, which see the procedures above by path
namespace eval gigota::datasheet::fill {
    namespace path ::gigota::datasheet
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

proc gigota::datasheet::Contents {path {what "run file"}} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A CSV record: provenance in '#' lines, then a heading and rows. COLUMNS
# pairs each column with its type, and NEEDS names the provenance lines it
# must have. A commit file has no columns and its lines go without '#'.
proc gigota::datasheet::read_run {path columns {needs {}}} {
    variable types
    variable cornerNames
    set provenance [dict create]
    set heading {}
    set rows {}
    set number 0
    foreach line [split [Contents $path] \n] {
        incr number
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[regexp {^#\s*written by (.+?) at commit (\S+) on (.+?)\s*$} $line -> command commit date]} {
            dict lappend provenance command $command
            dict lappend provenance commit $commit
            dict lappend provenance date $date
        } elseif {[regexp {^#\s*(\w+):\s*(.*?)\s*$} $line -> key value]
                || (![llength $columns] && [regexp {^(\w+):\s*(.*?)\s*$} $line -> key value])} {
            dict lappend provenance $key $value
        } elseif {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        } elseif {![llength $columns]} {
            error "$path line $number: cannot read '$line'"
        } elseif {![llength $heading]} {
            set heading $fields
            foreach name [dict keys $columns] {
                if {$name ni $heading} {
                    error "$path: the heading has no column $name"
                }
            }
        } elseif {[llength $fields] != [llength $heading]} {
            error "$path line $number: [llength $fields] fields where the heading has [llength $heading]"
        } else {
            set row [dict create :line $number]
            foreach name $heading value $fields {
                dict set row $name $value
            }
            dict for {name type} $columns {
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
    set run [dict create path $path provenance $provenance rows $rows]
    foreach key $needs {
        provenance $run $key
    }
    return $run
}

# a provenance line, which must be there
proc gigota::datasheet::provenance {run key} {
    if {![dict exists $run provenance $key]} {
        error "[dict get $run path] has no '$key:' line"
    }
    return [join [dict get $run provenance $key] "; "]
}

proc gigota::datasheet::Get {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
}

proc gigota::datasheet::IsNumber {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc gigota::datasheet::Mean {numbers} {
    expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}
}

# A failed point may hold nan or nothing, every other one a figure.
proc gigota::datasheet::read_sweep {path} {
    set sweep [read_run $path {corner corner ibe_ua number gmt_transistors_ms optional
        gmt_model_ms optional line_ms optional dev_pct optional failure text} transistors]
    foreach row [dict get $sweep rows] {
        foreach name {gmt_transistors_ms gmt_model_ms line_ms dev_pct} {
            if {[dict get $row failure] eq "none" && ![IsNumber [dict get $row $name]]} {
                error "$path line [dict get $row :line]: $name is '[dict get $row $name]' in a row that did not fail"
            }
        }
    }
    return $sweep
}

# sign-off's report, with the provenance of its commit file
proc gigota::datasheet::read_report {path} {
    set run [read_run [string map {_report.json _commit.txt} $path] {} {command commit date netlist}]
    set text [Contents $path]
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

# pending items and their reasons
proc gigota::datasheet::read_pending {path} {
    set items {}
    foreach line [split [Contents $path "pending list"] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*\S)} $line -> name reason]} {
            error "$path: '$line' has no reason"
        }
        lappend items $name $reason
    }
    return $items
}

# every record, named by its path in runs/ without the extension
proc gigota::datasheet::collect {runs} {
    variable root
    variable least
    set signoff [file join $runs signoff]
    set records [dict create]

    # sign-off's reports, each with its table
    set reports [glob -nocomplain -tails -directory $signoff *_report.json]
    foreach name [lsort [lmap report $reports {string range $report 0 end-12}]] {
        dict set records signoff/${name}_report [read_report [file join $signoff ${name}_report.json]]
        set path [file join $signoff ${name}_values.csv]
        if {[file exists $path]} {
            dict set records signoff/${name}_values [read_run $path \
                {row word where text value number unit any netlist word} {command commit date netlist}]
        }
    }
    if {![dict exists $records signoff/gigota_report]} {
        error "run file [file join $signoff gigota_report.json] is missing (make signoff-record)"
    }
    set path [file join $signoff gigota_pins.csv]
    if {[file exists $path]} {
        dict set records signoff/gigota_pins [read_run $path {pin word direction any use any layer word
            side text x1 number y1 number x2 number y2 number} {command commit date width height}]
    }

    # model against transistors
    dict set records sweep-ibe [read_sweep [file join $runs sweep-ibe.csv]]
    dict set records model-check [read_run [file join $runs model-check.csv] {corner corner
        ibe_ua number gmt_transistors_ms number gmt_model_ms number err_pct number
        code_transistors integer code_model integer} transistors]

    # characterisation
    dict for {figure names} $gigota::characterise::columns {
        set columns [concat {*}[lmap name $names {
            list $name [expr {$name eq "corner" ? "corner" : $name eq "code" ? "integer" : "number"}]
        }]]
        set run [read_run [file join $runs characterise $figure.csv] $columns {command commit date netlist}]
        if {[llength [dict get $run rows]] < [dict get $least $figure]} {
            error "[dict get $run path] holds [llength [dict get $run rows]] rows,\
                at least [dict get $least $figure] needed"
        }
        dict set records characterise/$figure $run
    }

    return [dict create runs $runs records $records \
        pending [read_pending [file join $root signoff pending]]]
}

proc gigota::datasheet::Record {data name} {
    if {![dict exists $data records $name]} {
        error "no record runs/$name"
    }
    return [dict get $data records $name]
}

proc gigota::datasheet::Report {data configuration} {
    dict get [Record $data signoff/${configuration}_report] report
}

# rows of a record whose columns match every NAME=VALUE filter
proc gigota::datasheet::Select {data name filters} {
    set rows [dict get [Record $data $name] rows]
    foreach filter $filters {
        lassign [split $filter =] column value
        set rows [lmap row $rows {
            set field [Get $row $column]
            if {$field ne $value && !([IsNumber $field] && [IsNumber $value] && $field == $value)} {
                continue
            }
            set row
        }]
    }
    if {![llength $rows]} {
        error "no row of runs/$name matches '[join $filters]'"
    }
    return $rows
}

# one column of the rows that the filters select, every value a number
proc gigota::datasheet::Numbers {data name column {filters {}}} {
    lmap row [Select $data $name $filters] {
        if {![IsNumber [Get $row $column]]} {
            error "runs/$name line [dict get $row :line]: $column is '[Get $row $column]', not a number"
        }
        dict get $row $column
    }
}

# -----------------------------------------------------------------------------
# Sign-off rows
# -----------------------------------------------------------------------------

# A sign-off item: "0.449 % (at least -2, at most 2) at tt temp=27 sample 12;
# 20 values from -0.4293 to 0.449"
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

# a row's limits, from its spec item or its stretch note
proc gigota::datasheet::judgement {report name} {
    foreach item [Get $report checks spec items] {
        if {[dict get $item name] eq $name} {
            return [dict replace [parse_item [dict get $item text]] stretch 0]
        }
    }
    foreach note [Get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), \w+[^:]*: (.*)$} $note -> row text] && $row eq $name} {
            return [dict replace [parse_item $text] stretch 1]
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

# place of a sign-off value, as "tt ibe=1e-05 sample 9"
proc gigota::datasheet::parse_where {where} {
    if {![regexp {^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$} $where -> corner conditions sample]} {
        error "cannot read the place '$where'"
    }
    return [dict create corner $corner conditions [string trim $conditions] sample $sample]
}

proc gigota::datasheet::condition_text {condition} {
    lassign [split $condition =] name value
    switch -- $name {
        ibe     { return "I_BE = [Trim [expr {$value * 1e6}]] uA" }
        temp    { return "$value C" }
        default { return "$name = $value" }
    }
}

# Min, typical and max of a row's values under each set of conditions. Typ
# is the value at tt, or the mean over mismatch samples.
proc gigota::datasheet::row_figures {name values judged} {
    set groups [dict create]
    foreach row [dict get $values rows] {
        if {[dict get $row row] ne $name} {
            continue
        }
        if {[catch {parse_where [dict get $row where]} place]} {
            error "[dict get $values path] line [dict get $row :line]: $place"
        }
        dict lappend groups [dict get $place conditions] [dict merge $row $place]
    }

    set result {}
    dict for {conditions entries} $groups {
        set numbers {}
        set corners {}
        set samples 0
        set typical ""
        foreach entry $entries {
            lappend numbers [dict get $entry value]
            if {[dict get $entry corner] ni $corners} {
                lappend corners [dict get $entry corner]
            }
            if {[dict get $entry sample] ne ""} {
                incr samples
            } elseif {[dict get $entry corner] eq "tt"} {
                set typical [dict get $entry value]
            }
        }
        if {$samples} {
            set typical [Mean $numbers]
        }
        set low  [tcl::mathfunc::min {*}$numbers]
        set high [tcl::mathfunc::max {*}$numbers]
        set met [expr {(![dict exists $judged min] || $low >= [dict get $judged min])
            && (![dict exists $judged max] || $high <= [dict get $judged max])}]
        lappend result [dict create conditions $conditions corners $corners samples $samples \
            min $low typ $typical max $high unit [dict get [lindex $entries 0] unit] met $met]
    }
    return $result
}

# the rows that a block of the template names, each with its description
proc gigota::datasheet::row_table {data configuration named} {
    variable covered
    set report [Report $data $configuration]
    set values [Record $data signoff/${configuration}_values]
    set rows {}
    foreach {name about} $named {
        dict lappend covered $configuration $name
        set judged [judgement $report $name]
        set limit [limit_text $judged]
        set pending [expr {[dict exists [dict get $data pending] $configuration:spec:$name] ? ", pending" : ""}]
        set groups [row_figures $name $values $judged]
        if {![llength $groups]} {
            lappend rows [list $name $about "" "" "" "" [Get $judged unit] $limit "not measured$pending"]
        }
        foreach group $groups {
            set conditions [lmap condition [dict get $group conditions] {condition_text $condition}]
            set corners [join [dict get $group corners] ", "]
            if {[dict get $group samples]} {
                set corners "[dict get $group samples] samples at $corners"
            }
            if {[dict get $group met]} {
                set status met
            } elseif {[Get $judged stretch]} {
                set status "missed (stretch)"
            } else {
                set status "missed$pending"
            }
            set figures [lmap key {min typ max} {number [dict get $group $key]}]
            lappend rows [list $name $about [join [linsert $conditions end $corners] ", "] {*}$figures \
                [dict get $group unit] $limit $status]
        }
    }
    return [list_table {Row Parameter Conditions Min Typ Max Unit Limit Status} $rows]
}

# every judged row described
proc gigota::datasheet::check_covered {data} {
    variable covered
    dict for {configuration names} $covered {
        foreach figure [dict keys [dict get [Report $data $configuration] figures] spec.*] {
            if {[string range $figure 5 end] ni $names} {
                error "sign-off row [string range $figure 5 end] of $configuration has no description in the template"
            }
        }
    }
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
proc gigota::datasheet::list_table {heading rows {raw 0}} {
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

proc gigota::datasheet::wrap {lines indent} {
    set result {}
    set line ""
    foreach word [regexp -all -inline {\S+} [join $lines]] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend result $indent$line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    return [lappend result $indent$line]
}

# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------
# {{NAME ARGUMENTS}} is filled by the procedure NAME in fill, and
# ".. if:: NAME ARGUMENTS" keeps its lines when that fills to neither "" nor
# 0. The paragraph after ".. rows:: CONFIGURATION" names sign-off rows, the
# one after ".. pipe-table::" holds cells between "|", and the one after
# ".. plot:: NAME SIZE" is the gnuplot script of datasheet/NAME.png.

# The stack holds one flag per open if, and a line is kept when all are set.
proc gigota::datasheet::Conditions {data lines} {
    set kept {}
    set stack {}
    foreach line $lines {
        set live [expr {0 ni $stack}]
        if {[regexp {^\.\. if:: (\S+)(.*)$} $line -> name arguments]} {
            if {[info commands fill::$name] eq ""} {
                error "the template's test '$name$arguments' is unknown"
            }
            lappend stack [expr {$live && [fill::$name $data {*}$arguments] ni {"" 0}}]
        } elseif {$line in {".. else::" ".. endif::"} && ![llength $stack]} {
            error "the template has '$line' outside an if"
        } elseif {$line eq ".. else::"} {
            lset stack end [expr {![lindex $stack end]}]
        } elseif {$line eq ".. endif::"} {
            set stack [lrange $stack 0 end-1]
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

# Paragraphs and captions are wrapped again once they are filled.
proc gigota::datasheet::render {data template out} {
    variable covered
    variable scripts
    variable root
    set covered {}
    set scripts {}

    # the template's banner stays behind
    set lines [split [Contents $template template] \n]
    while {[string match "..*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    set text [Fill $data [join [Conditions $data $lines] \n]]

    # paragraphs
    set paragraphs {}
    set paragraph {}
    foreach line [linsert [split $text \n] end ""] {
        if {[string trim $line] ne ""} {
            lappend paragraph $line
        } elseif {[llength $paragraph]} {
            lappend paragraphs $paragraph
            set paragraph {}
        }
    }

    set result [list [list ".. Generated by make datasheet (tcl/datasheet.tcl) from" \
        "   doc/[file tail $template] and the recorded runs in runs/. Edit the" \
        "   template or rerun the runs, not this file."]]
    set shown {}
    set previous ""
    for {set index 0} {$index < [llength $paragraphs]} {incr index} {
        set paragraph [lindex $paragraphs $index]
        set first [lindex $paragraph 0]
        if {[regexp {^\.\. (rows|pipe-table|plot)::\s*(.*)$} $first -> kind argument]} {
            set body [lmap line [lindex $paragraphs [incr index]] {string range $line 3 end}]
            if {$kind eq "plot"} {
                dict set scripts [lindex $argument 0] [list [lindex $argument 1] [join $body \n]]
                continue
            } elseif {$kind eq "rows"} {
                set named [concat {*}[lmap entry $body {
                    list [lindex $entry 0] [string trim [regsub {^\S+} $entry ""]]
                }]]
                set paragraph [split [row_table $data $argument $named] \n]
            } else {
                set cells [lmap entry $body {lmap cell [split $entry |] {string trim $cell}}]
                set paragraph [split [list_table [lindex $cells 0] [lrange $cells 1 end] 1] \n]
            }
        } elseif {[regexp {^[A-Za-z0-9(`"]} $first] && ![regexp -line {^[=~-]+$} [join $paragraph \n]]} {
            set paragraph [wrap $paragraph ""]
        } elseif {[string match ".. figure::*" $previous] && [regexp {^   [A-Za-z]} $first]} {
            set paragraph [wrap $paragraph "   "]
        } elseif {[regexp {^(\.\. (?:image|figure):: )(\S+)$} $first -> directive target]} {

            # pictures other than the plots are committed in doc/
            if {[regexp {^datasheet/(\w+)\.png$} $target -> plot]} {
                lappend shown $plot
            } elseif {![file isfile [file join $root doc $target]]} {
                error "the picture [file join $root doc $target] is missing (make picture)"
            } elseif {$out ne [file join $root doc]} {
                lset paragraph 0 $directive[file join $root doc $target]
            }
        }
        lappend result $paragraph
        set previous $first
    }

    check_covered $data
    foreach plot $shown {
        if {![dict exists $scripts $plot]} {
            error "the template shows datasheet/$plot.png, which no plot block draws"
        }
    }
    return [join [lmap paragraph $result {join $paragraph \n}] \n\n]\n
}

# -----------------------------------------------------------------------------
# Placeholders
# -----------------------------------------------------------------------------

proc gigota::datasheet::fill::path {data name} {
    set runs [file normalize [dict get $data runs]]
    set path [file normalize [dict get [Record $data $name] path]]
    return "runs/[string range $path [string length $runs]+1 end]"
}

# "runs/x.csv at commit abc1234", the rest is in the table of runs
proc gigota::datasheet::fill::run {data name} {
    return "[path $data $name] at commit [field $data $name commit]"
}

proc gigota::datasheet::fill::field {data name key} {
    provenance [Record $data $name] $key
}

proc gigota::datasheet::fill::recorded {data name} {
    dict exists $data records $name
}

# A sign-off run names its netlist by the layouts among its inputs.
proc gigota::datasheet::fill::netlist {data name} {
    if {[regexp {^signoff/(\w+)_(values|report)$} $name -> configuration]} {
        set inputs [dict keys [dict get [Report $data $configuration] inputs]]
        if {"build/layout/gigota.gds" in $inputs} {
            return "macro extracted flat"
        }
        set drawn {}
        foreach {cell label} {gigota_core core gigota_bias "bias cell" gigota_trim "trim array"} {
            if {"build/layout/$cell.gds" in $inputs} {
                lappend drawn $label
            }
        }
        switch -- [llength $drawn] {
            0 { return schematic }
            3 { return "extracted layout" }
        }
        return "extracted [join $drawn { and }]"
    }
    set text [field $data $name netlist]
    if {[string match -nocase *extracted* $text]} {
        if {[string match -nocase *schematic* $text]} {
            return "extracted core"
        }
        return "extracted layout"
    }
    return [expr {[string match -nocase *schematic* $text] ? "schematic" : $text}]
}

# Sign-off labels a table "schematic" when only the core in it is extracted.
proc gigota::datasheet::fill::mixed {data configuration} {
    set rows [Select $data signoff/${configuration}_values {}]
    set labels [lsort -unique [lmap row $rows {dict get $row netlist}]]
    expr {$labels eq "schematic" && [netlist $data signoff/${configuration}_values] ne "schematic"}
}

# A record of transistors against the model names both netlists.
proc gigota::datasheet::fill::runs {data} {
    set rows {}
    dict for {name run} [dict get $data records] {
        set provenance [dict get $run provenance]
        set netlist {}
        foreach key {transistors model} {
            if {[dict exists $provenance $key]} {
                lappend netlist "$key: [join [dict get $provenance $key]]"
            }
        }
        foreach key {source netlist} {
            if {[dict exists $provenance $key]} {
                set netlist [list [join [dict get $provenance $key]]]
            }
        }
        set stamp [lmap key {command commit date} {join [Get $provenance $key]}]
        lappend rows [list [path $data $name] {*}$stamp [join $netlist ". "]]
    }
    list_table {Run Command Commit Date Netlist} $rows
}

# Min | Typ | Max of COLUMN over the rows that the filters select, Typ at tt
# or at a "typical:NAME=VALUE" filter. In a sign-off table COLUMN names a
# row, whose Typ is the mean over its samples.
proc gigota::datasheet::fill::spread {data name column args} {
    if {[string match signoff/* $name]} {
        set numbers [Numbers $data $name value [list row=$column]]
        set typical [Mean $numbers]
    } else {
        set filters [lsearch -all -inline -not $args typical:*]
        set typical [string range [lsearch -inline $args typical:*] 8 end]
        set numbers [Numbers $data $name $column $filters]
        lappend filters [expr {$typical eq "" ? "corner=tt" : $typical}]
        set typical [lindex [Numbers $data $name $column $filters] 0]
    }
    set numbers [list [tcl::mathfunc::min {*}$numbers] $typical [tcl::mathfunc::max {*}$numbers]]
    join [lmap value $numbers {number $value}] " | "
}

proc gigota::datasheet::fill::value {data name column args} {
    set numbers [Numbers $data $name $column $args]
    if {[llength $numbers] != 1} {
        error "[llength $numbers] rows of runs/$name match '[join $args]', not 1"
    }
    number [lindex $numbers 0]
}

proc gigota::datasheet::fill::range {data name column} {
    set numbers [Numbers $data $name $column]
    return "[Trim [tcl::mathfunc::min {*}$numbers]] to [Trim [tcl::mathfunc::max {*}$numbers]]"
}

proc gigota::datasheet::fill::count {data name row} {
    llength [Select $data $name [list row=$row]]
}

proc gigota::datasheet::fill::sigma {data name row} {
    set numbers [Numbers $data $name value [list row=$row]]
    if {[llength $numbers] < 2} {
        error "runs/$name holds [llength $numbers] $row values, at least 2 needed"
    }
    set mean [Mean $numbers]
    set squares [lmap value $numbers {expr {($value - $mean) ** 2}}]
    number [expr {sqrt([tcl::mathop::+ {*}$squares] / ([llength $numbers] - 1))}]
}

proc gigota::datasheet::fill::drift {data name} {
    set points [lmap temp [Numbers $data $name temp_c] gm [Numbers $data $name gmt_ms] {list $temp $gm}]
    format %.0f [gigota::characterise::drift $points]
}

# COLUMN's value largest in magnitude, the first of equals, or with more
# columns named, their values in its row
proc gigota::datasheet::fill::worst {data name column args} {
    set worst {}
    foreach row [Select $data $name {}] value [Numbers $data $name $column] {
        if {![llength $worst] || abs($value) > abs([dict get $worst $column])} {
            set worst $row
        }
    }
    if {![llength $args]} {
        return [number [dict get $worst $column]]
    }
    join [lmap key $args {
        if {[IsNumber [dict get $worst $key]]} {
            Trim [dict get $worst $key]
        } else {
            dict get $worst $key
        }
    }] ", "
}

# one column across against another
proc gigota::datasheet::fill::across {data name across label column title} {
    set heading [lmap value [Numbers $data $name $across] {Trim $value}]
    set values [lmap value [Numbers $data $name $column] {number $value}]
    list_table [linsert $heading 0 $label] [list [linsert $values 0 $title]]
}

# COLUMN HEADING pairs down, words and whole numbers as they stand and
# other numbers with four digits
proc gigota::datasheet::fill::table {data name args} {
    set rows [Select $data $name {}]
    set plain [lmap column [dict keys $args] {
        expr {![string is double -strict [dict get [lindex $rows 0] $column]]
            || [lsearch -not [lmap row $rows {string is wideinteger [dict get $row $column]}] 1] < 0}
    }]
    list_table [dict values $args] [lmap row $rows {
        lmap column [dict keys $args] whole $plain {
            if {$whole} {
                dict get $row $column
            } else {
                number [dict get $row $column]
            }
        }
    }]
}

# -3 dB frequency against the lowest frequency's magnitude, interpolated
# in log frequency
proc gigota::datasheet::fill::f3db {data name ibe} {
    set frequencies [Numbers $data $name freq_hz [list ibe_ua=$ibe]]
    set magnitudes [Numbers $data $name gmt_ms [list ibe_ua=$ibe]]
    set level [expr {[lindex $magnitudes 0] / sqrt(2)}]
    foreach f0 [lrange $frequencies 0 end-1] m0 [lrange $magnitudes 0 end-1] \
            f1 [lrange $frequencies 1 end] m1 [lrange $magnitudes 1 end] {
        if {$m1 < $level} {
            set corner [expr {exp(log($f0) + ($m0 - $level) / ($m0 - $m1) * (log($f1) - log($f0)))}]
            return "[number [expr {$corner / 1e6}]] MHz"
        }
    }
    return "beyond the sweep"
}

proc gigota::datasheet::fill::flagged {data name} {
    set flagged [dict create]
    foreach row [Select $data $name {}] {
        if {[dict get $row failure] ne "none"} {
            dict lappend flagged [list [dict get $row corner] [dict get $row failure]] \
                [Trim [dict get $row ibe_ua]]
        }
    }
    join [lmap {key currents} $flagged {
        format "%s at %s uA (%s)" [lindex $key 0] [join $currents ", "] [lindex $key 1]
    }] ", "
}

# a field of a sign-off report, a number with four digits
proc gigota::datasheet::fill::report {data configuration args} {
    set report [Report $data $configuration]
    if {![dict exists $report {*}$args]} {
        error "runs/signoff/${configuration}_report.json has no [join $args]"
    }
    set value [dict get $report {*}$args]
    if {[IsNumber $value]} {
        return [number $value]
    }
    return $value
}

# the one limit of a row
proc gigota::datasheet::fill::bound {data configuration row} {
    set bounds [dict values [dict filter [judgement [Report $data $configuration] $row] key min max]]
    if {[llength $bounds] != 1} {
        error "row $row of $configuration has [llength $bounds] limits, not 1"
    }
    return [lindex $bounds 0]
}

# each pin's direction, use, sides and layers over its rectangles
proc gigota::datasheet::fill::pins {data name} {
    set pins [dict create]
    foreach row [Select $data $name {}] {
        foreach key {direction use side layer} {
            set have [Get $pins [dict get $row pin] $key]
            if {[dict get $row $key] ni $have} {
                dict set pins [dict get $row pin] $key [linsert $have end [dict get $row $key]]
            }
        }
    }
    list_table {Pin Direction Use Side Layer} [lmap {pin fields} $pins {
        list $pin {*}[lmap key {direction use side layer} {join [dict get $fields $key] ", "}]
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
    list_table {Configuration Check Status Result} $rows
}

# Documents in doc/ named in a reason are cited by their titles.
proc gigota::datasheet::fill::pending {data} {
    set titles {}
    foreach path [glob -nocomplain -directory [file join $gigota::datasheet::root doc] *.rst] {
        if {[regexp -line {^[A-Za-z].*$} [Contents $path] title]} {
            lappend titles doc/[file tail $path] "*[string trim $title]*"
        }
    }
    list_table {Item Reason} [lmap {name reason} [dict get $data pending] {
        list [escape $name] [string map $titles [escape $reason]]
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
        if {[IsNumber [dict get $row [lindex $columns end]]]} {
            lappend lines [join [lmap column $columns {dict get $row $column}]]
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
    variable scripts
    set settings [gigota::options::parse [dict create --runs [file join $root runs] \
        --out [file join $root doc] --template [file join $root doc datasheet_template.rst]] \
        $arguments "usage: tclsh tcl/datasheet.tcl ?--runs DIR? ?--out DIR? ?--template FILE?"]
    set out [file normalize [dict get $settings --out]]
    set data [collect [file normalize [dict get $settings --runs]]]
    set text [render $data [file normalize [dict get $settings --template]] $out]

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
