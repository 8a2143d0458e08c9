# =============================================================================
# datasheet.tcl       gigota datasheet from the recorded runs
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl options.tcl]
source [file join $root tcl characterise.tcl]

namespace eval gigota::datasheet {
    variable root $::root
    variable cornerNames {tt slow fast}
    variable verdicts {PASS OPEN FAIL ERROR}
    variable currentsSwept {10 50 100}
}

# -----------------------------------------------------------------------------
# Run files
# -----------------------------------------------------------------------------

# Reads a CSV run record: '#' lines, of which "# key: value" ones are kept
# as its provenance, then a heading and rows. COLUMNS pairs each column the
# reader needs with its type. Any line that does not fit is an error that
# names the file.
proc gigota::datasheet::read_run {path columns} {
    if {![file isfile $path]} {
        error "run file $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set provenance [dict create]
    set heading {}
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            Provenance provenance $line
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {![llength $heading]} {
            set heading $fields
            foreach {name type} $columns {
                if {$name ni $heading} {
                    error "$path: the heading has no column $name"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $heading]} {
            error "$path line $number: [llength $fields] fields where the heading has [llength $heading]"
        }
        set row [dict create :line $number]
        foreach name $heading field $fields {
            dict set row $name $field
        }
        foreach {name type} $columns {
            CheckField $path $number $name $type [dict get $row $name]
        }
        lappend rows $row
    }
    if {![llength $heading]} {
        error "$path has no heading"
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return [dict create path $path provenance $provenance rows $rows]
}

# Comment lines of the form "# key: value", or "# written by COMMAND at
# commit HASH on DATE"
proc gigota::datasheet::Provenance {provenanceVar line} {
    upvar 1 $provenanceVar provenance
    if {[regexp {^#\s*written by (.+?) at commit (\S+) on (.+?)\s*$} $line -> command commit date]} {
        dict lappend provenance command $command
        dict lappend provenance commit $commit
        dict lappend provenance date $date
    } elseif {[regexp {^#\s*(\w+):\s*(.*?)\s*$} $line -> key value]} {
        dict lappend provenance $key $value
    }
}

proc gigota::datasheet::CheckField {path number name type value} {
    variable cornerNames
    switch -- $type {
        number {
            set good [IsNumber $value]
        }
        optional {
            set good [expr {$value in {"" nan} || [IsNumber $value]}]
        }
        integer {
            set good [string is integer -strict $value]
        }
        corner {
            set good [expr {$value in $cornerNames}]
        }
        word {
            set good [regexp {^[A-Za-z0-9_.+-]+$} $value]
        }
        text {
            set good [expr {$value ne ""}]
        }
        any {
            set good 1
        }
        default {
            error "unknown column type $type"
        }
    }
    if {!$good} {
        set what [dict get {number "a number" optional "a number, nan or empty" integer "a whole number"
            corner "tt, slow or fast" word "a single word" text "filled" any ""} $type]
        error "$path line $number: $name is '$value', not $what"
    }
}

proc gigota::datasheet::IsNumber {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc gigota::datasheet::Get {dictionary key {default ""}} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# Each record must say which netlist its figures come from.
proc gigota::datasheet::provenance {run key} {
    set provenance [dict get $run provenance]
    if {![dict exists $provenance $key]} {
        error "[dict get $run path] has no '# $key:' line"
    }
    return [join [dict get $provenance $key] "; "]
}

# the netlist of a record that holds transistor and model figures
proc gigota::datasheet::transistors {run} {
    set provenance [dict get $run provenance]
    foreach key {netlist transistors} {
        if {[dict exists $provenance $key]} {
            return [join [dict get $provenance $key] "; "]
        }
    }
    error "[dict get $run path] has neither a '# netlist:' nor a '# transistors:' line"
}

proc gigota::datasheet::read_verdict {path} {
    variable verdicts
    if {![file isfile $path]} {
        error "run file $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set provenance [dict create]
    set found {}
    foreach line $lines {
        if {[string index $line 0] eq "#"} {
            Provenance provenance $line
        } elseif {[string trim $line] ne ""} {
            lappend found [string trim $line]
        }
    }
    if {[llength $found] != 1 || [lindex $found 0] ni $verdicts} {
        error "$path holds no single verdict ([join $verdicts {, }])"
    }
    return [dict create path $path provenance $provenance verdict [lindex $found 0]]
}

# -----------------------------------------------------------------------------
# Configuration and project files
# -----------------------------------------------------------------------------

# The subset of TOML that the sign-off files use: tables, arrays of tables
# and one-line keys with strings, numbers, booleans, arrays and inline
# tables. Returns the tables in order, each a dict with its name under
# :table.
proc gigota::datasheet::read_toml {path} {
    if {![file isfile $path]} {
        error "configuration $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel

    set tables [list [dict create :table ""]]
    set number 0
    set pending ""
    foreach line $lines {
        incr number
        set line [string trim [StripComment $line]]

        # an array may run over several lines
        if {$pending ne ""} {
            set line [string trim "$pending $line"]
            set pending ""
        } else {
            set first $number
        }
        if {[Open $line]} {
            set pending $line
            continue
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]$} $line -> name]
                || [regexp {^\[\s*([\w.-]+)\s*\]$} $line -> name]} {
            lappend tables [dict create :table $name]
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.+)$} $line -> key text]} {
            error "$path line $number: cannot read '$line'"
        }
        if {[catch {TomlValue $text} value]} {
            error "$path line $number: $value"
        }
        set table [lindex $tables end]
        dict set table $key $value
        lset tables end $table
    }
    if {$pending ne ""} {
        error "$path line $first: '[string range $pending 0 40]' is not closed"
    }
    return $tables
}

# One pass over a line outside TOML strings: the depth of brackets and
# braces left open, and the index of the first comment sign (-1 for none)
proc gigota::datasheet::Scan {line} {
    set depth 0
    set quoted 0
    set escaped 0
    set index 0
    foreach char [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "#"} {
            return [list $depth $index]
        } elseif {!$quoted && $char in {\[ \{}} {
            incr depth
        } elseif {!$quoted && $char in {\] \}}} {
            incr depth -1
        }
        incr index
    }
    return [list $depth -1]
}

# brackets and braces left open outside strings
proc gigota::datasheet::Open {line} {
    return [expr {[lindex [Scan $line] 0] > 0}]
}

proc gigota::datasheet::StripComment {line} {
    set comment [lindex [Scan $line] 1]
    if {$comment < 0} {
        return $line
    }
    return [string range $line 0 [expr {$comment - 1}]]
}

proc gigota::datasheet::TomlValue {text} {
    set index 0
    set value [ParseValue $text index]
    set rest [string trim [string range $text $index end]]
    if {$rest ne ""} {
        error "cannot read '$rest' after a value"
    }
    return $value
}

proc gigota::datasheet::ParseValue {text indexVar} {
    upvar 1 $indexVar index
    set length [string length $text]
    while {$index < $length && [string is space [string index $text $index]]} {
        incr index
    }
    set char [string index $text $index]
    if {$char eq "\""} {
        set value ""
        incr index
        while {$index < $length} {
            set char [string index $text $index]
            incr index
            if {$char eq "\\"} {
                append value [string map {n "\n" t "\t"} [string index $text $index]]
                incr index
            } elseif {$char eq "\""} {
                return $value
            } else {
                append value $char
            }
        }
        error "a string is not closed"
    }
    if {$char eq "\[" || $char eq "\{"} {
        set close [expr {$char eq "\[" ? "\]" : "\}"}]
        set value {}
        incr index
        while 1 {
            while {$index < $length && [string is space [string index $text $index]]} {
                incr index
            }
            if {$index >= $length} {
                error "'$char' is not closed"
            }
            if {[string index $text $index] eq $close} {
                incr index
                return $value
            }
            if {$close eq "\}"} {
                if {![regexp -start $index {\A([\w-]+)\s*=\s*} $text match key]} {
                    error "cannot read an inline table at '[string range $text $index end]'"
                }
                incr index [string length $match]
                lappend value $key [ParseValue $text index]
            } else {
                lappend value [ParseValue $text index]
            }
            while {$index < $length && [string is space [string index $text $index]]} {
                incr index
            }
            if {[string index $text $index] eq ","} {
                incr index
            }
        }
    }
    if {![regexp -start $index {\A[^,\]\}\s]+} $text word]} {
        error "no value at '[string range $text $index end]'"
    }
    incr index [string length $word]
    if {$word in {true false}} {
        return $word
    }
    if {![IsNumber $word]} {
        error "cannot read the value '$word'"
    }
    return $word
}

# Rows of the specification come from the locked limits that the
# configuration includes, own rows from the configuration itself.
proc gigota::datasheet::read_configuration {path} {
    variable root
    set own [read_toml $path]
    set include [dict get [lindex $own 0] include]
    set limits [read_toml [file join $root $include]]
    set result [dict create specification {} own {} corners {} cells {}]
    foreach {part tables} [list specification $limits own $own] {
        foreach table $tables {
            switch -- [dict get $table :table] {
                spec {
                    foreach key {name figure about} {
                        if {![dict exists $table $key]} {
                            error "a spec row in [expr {$part eq "own" ? $path : $include}] has no $key"
                        }
                    }
                    dict lappend result $part $table
                }
                corner {
                    dict lappend result corners $table
                }
                cell {
                    dict lappend result cells $table
                }
            }
        }
    }
    if {[llength [dict get $result corners]] != 3} {
        error "$include holds [llength [dict get $result corners]] corners, not 3"
    }
    return $result
}

proc gigota::datasheet::read_pending {path} {
    if {![file isfile $path]} {
        error "pending list $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set items {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            error "$path: '$line' has no reason"
        }
        lappend items $key [string trim $reason]
    }
    return $items
}

# The description, the block diagram, the pin table and the drawn size
# are taken from the README, so they are kept in one place.
proc gigota::datasheet::read_readme {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set sections [dict create]
    set titles [dict create]
    set current intro
    foreach line [split $text "\n"] {
        if {[regexp {^## (\d+) (.*)$} $line -> number title]} {
            set current $number
            dict set titles $number $title
            dict set sections $number {}
            continue
        }
        if {[regexp {^# } $line]} {
            continue
        }
        dict lappend sections $current $line
    }
    foreach number {intro 1 2} {
        if {![dict exists $sections $number]} {
            error "$path has no section $number"
        }
    }

    set paragraphs {}
    set paragraph {}
    foreach line [dict get $sections intro] {
        if {[string trim $line] eq ""} {
            if {[llength $paragraph]} {
                lappend paragraphs [join $paragraph " "]
            }
            set paragraph {}
        } else {
            lappend paragraph [string trim $line]
        }
    }
    if {[llength $paragraph]} {
        lappend paragraphs [join $paragraph " "]
    }

    set diagram {}
    set inside 0
    foreach line [dict get $sections 1] {
        if {[string match "```*" $line]} {
            if {$inside} {
                break
            }
            set inside 1
            continue
        }
        if {$inside} {
            lappend diagram $line
        }
    }

    set pins {}
    foreach line [dict get $sections 2] {
        if {[regexp {^\|(.*)\|\s*$} $line -> inner] && ![regexp {^[\s|:-]+$} $inner]} {
            lappend pins [lmap cell [split $inner |] {string trim $cell}]
        }
    }

    set size {}
    set sizeSection ""
    dict for {number lines} $sections {
        if {$number ne "intro" && [regexp {drawn core is ([0-9.]+) x ([0-9.]+) um \(([0-9,]+) um2} \
                [join $lines " "] -> width height area]} {
            set size [list $width $height [string map {, ""} $area]]
            set sizeSection "$number [dict get $titles $number]"
        }
    }
    if {![llength $paragraphs] || ![llength $diagram] || [llength $pins] < 2 || ![llength $size]} {
        error "$path lacks the description, the block diagram, the pin table or the drawn size"
    }
    return [dict create paragraphs $paragraphs diagram $diagram pins $pins size $size \
        sizeSection $sizeSection]
}

proc gigota::datasheet::read_trim_settings {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set settings [dict create]
    foreach name {ibe iref vd target untrimmed bits source_ohms} {
        if {![regexp -line "^set\\s+$name\\s+(\\S+)\\s*$" $text -> value] || ![IsNumber $value]} {
            error "$path sets no $name"
        }
        dict set settings $name $value
    }
    return $settings
}

# titles of the documents in doc/, to cite them by title
proc gigota::datasheet::document_titles {folder} {
    set titles [dict create]
    foreach path [glob -nocomplain -directory $folder *.rst] {
        if {[file tail $path] eq "datasheet.rst"} {
            continue
        }
        set channel [open $path]
        set lines [split [read $channel] "\n"]
        close $channel
        foreach line $lines {
            if {[string trim $line] ne "" && ![regexp {^[=\-~]+$} $line]} {
                dict set titles doc/[file tail $path] [string trim $line]
                break
            }
        }
    }
    return $titles
}

# -----------------------------------------------------------------------------
# All inputs
# -----------------------------------------------------------------------------

proc gigota::datasheet::characterise_columns {figure} {
    set columns {}
    foreach name [dict get $gigota::characterise::columns $figure] {
        lappend columns $name [expr {$name eq "corner" ? "corner" : $name eq "code" ? "integer" : "number"}]
    }
    return $columns
}

# A point that failed may hold nan or nothing, every other one a figure.
proc gigota::datasheet::read_sweep {path} {
    set sweep [read_run $path {corner corner ibe_ua number
        gmt_transistors_ms optional gmt_model_ms optional line_ms optional dev_pct optional
        failure text}]
    foreach row [dict get $sweep rows] {
        if {[dict get $row failure] eq "none"} {
            foreach name {gmt_transistors_ms gmt_model_ms line_ms dev_pct} {
                if {![IsNumber [dict get $row $name]]} {
                    error "[dict get $sweep path] line [dict get $row :line]: $name is\
                        '[dict get $row $name]' in a row that did not fail"
                }
            }
        }
    }
    transistors $sweep
    return $sweep
}

# Reads and checks every input before anything is written.
proc gigota::datasheet::collect {runs} {
    variable root
    set data [dict create runs $runs]

    set values [read_run [file join $runs signoff gigota_values.csv] \
        {row word where text value number unit any netlist word}]
    foreach key {command commit date} {
        provenance $values $key
    }
    dict set data values $values
    dict set data verdict [read_verdict [file join $runs signoff gigota_verdict.txt]]
    dict set data coreVerdict [read_verdict [file join $runs signoff gigota_core_verdict.txt]]

    dict set data sweep [read_sweep [file join $runs sweep-ibe.csv]]

    set check [read_run [file join $runs model-check.csv] {corner corner ibe_ua number
        gmt_transistors_ms number gmt_model_ms number err_pct number
        code_transistors integer code_model integer}]
    transistors $check
    dict set data modelCheck $check

    foreach figure [dict keys $gigota::characterise::columns] {
        set run [read_run [file join $runs characterise $figure.csv] [characterise_columns $figure]]
        foreach key {command commit date netlist} {
            provenance $run $key
        }
        dict set data characterise $figure $run
    }
    CheckCharacterise [dict get $data characterise]

    dict set data configuration [read_configuration [file join $root signoff gigota.toml]]
    dict set data pending [read_pending [file join $root signoff pending]]
    dict set data readme [read_readme [file join $root README.md]]
    dict set data trim [read_trim_settings [file join $root benches trim.tcl]]
    dict set data titles [document_titles [file join $root doc]]
    set picture [file join $root doc gigota_core.png]
    if {![file isfile $picture]} {
        error "the layout picture $picture is missing (make picture)"
    }
    dict set data picture $picture
    return $data
}

# the points each curve and table needs
proc gigota::datasheet::CheckCharacterise {runs} {
    variable cornerNames
    variable currentsSwept
    set expect [dict create]
    foreach corner $cornerNames {
        dict set expect gmt_code $corner 32
        dict set expect noise_corners $corner 1
        dict set expect gain "$corner 10" 1
        dict set expect gain "$corner 100" 1
    }
    foreach ibe $currentsSwept {
        dict set expect gmt_frequency $ibe 10
    }
    foreach {figure key} {gmt_code corner noise_corners corner gain {corner ibe_ua}
            gmt_frequency ibe_ua} {
        set run [dict get $runs $figure]
        set counts [dict create]
        foreach row [dict get $run rows] {
            set name [lmap column $key {dict get $row $column}]
            if {[llength $name] == 1} {
                set name [lindex $name 0]
                if {[string is double -strict $name]} {
                    set name [expr {$name == round($name) ? int(round($name)) : $name}]
                }
            } else {
                set name "[lindex $name 0] [expr {int(round([lindex $name 1]))}]"
            }
            dict incr counts $name
        }
        dict for {name least} [dict get $expect $figure] {
            set count [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
            if {$count < $least} {
                error "[dict get $run path] holds $count rows for $name, at least $least needed"
            }
        }
    }
    foreach {figure least} {noise_spectrum 10 gmt_temperature 2 gmt_supply 2
            supply_current 2 thd_amplitude 2} {
        set run [dict get $runs $figure]
        if {[llength [dict get $run rows]] < $least} {
            error "[dict get $run path] holds [llength [dict get $run rows]] rows, at least $least needed"
        }
    }
}

# -----------------------------------------------------------------------------
# Row figures
# -----------------------------------------------------------------------------

# Where a sign-off value was taken: "slow temp=27", "tt ibe=1e-05 sample 9"
proc gigota::datasheet::parse_where {where} {
    set words [split $where " "]
    set result [dict create corner [lindex $words 0] conditions {} sample ""]
    set rest [lrange $words 1 end]
    while {[llength $rest]} {
        set word [lindex $rest 0]
        if {$word eq "sample" && [string is integer -strict [lindex $rest 1]]} {
            dict set result sample [lindex $rest 1]
            set rest [lrange $rest 2 end]
        } elseif {[regexp {^\w+=\S+$} $word]} {
            dict lappend result conditions $word
            set rest [lrange $rest 1 end]
        } else {
            error "cannot read the place '$where'"
        }
    }
    return $result
}

proc gigota::datasheet::condition_text {condition} {
    lassign [split $condition =] name value
    switch -- $name {
        ibe  { return "I_BE = [Trim [expr {$value * 1e6}]] uA" }
        temp { return "$value C" }
        vdd  { return "$value V" }
    }
    return "$name = $value"
}

proc gigota::datasheet::Trim {value} {
    if {$value == round($value)} {
        return [expr {int(round($value))}]
    }
    return [format %g $value]
}

# Min, typical and max of each group of a row's values. A group holds the
# values of one set of conditions. The typical value is the one at tt, or
# the mean over mismatch samples.
proc gigota::datasheet::row_figures {spec values} {
    set name [dict get $spec name]
    set groups [dict create]
    foreach row [dict get $values rows] {
        if {[dict get $row row] ne $name} {
            continue
        }
        if {[catch {parse_where [dict get $row where]} place]} {
            error "[dict get $values path] line [dict get $row :line]: $place"
        }
        set key [dict get $place conditions]
        dict lappend groups $key [dict merge $place [dict create value [dict get $row value] \
            unit [dict get $row unit] netlist [dict get $row netlist]]]
    }

    set result {}
    dict for {conditions entries} $groups {
        set numbers [lmap entry $entries {dict get $entry value}]
        set samples [lsearch -all -inline -not -exact [lmap entry $entries {dict get $entry sample}] ""]
        set corners {}
        set typical ""
        foreach entry $entries {
            if {[dict get $entry corner] ni $corners} {
                lappend corners [dict get $entry corner]
            }
            if {[dict get $entry sample] eq "" && [dict get $entry corner] eq "tt"} {
                set typical [dict get $entry value]
            }
        }
        if {[llength $samples]} {
            set typical [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
        }
        lappend result [dict create conditions $conditions corners $corners \
            samples [llength $samples] count [llength $numbers] \
            min [tcl::mathfunc::min {*}$numbers] typ $typical max [tcl::mathfunc::max {*}$numbers] \
            unit [dict get [lindex $entries 0] unit] \
            netlists [lsort -unique [lmap entry $entries {dict get $entry netlist}]] \
            status [Status $spec $numbers]]
    }
    return $result
}

proc gigota::datasheet::Status {spec numbers} {
    set met 1
    foreach value $numbers {
        if {([dict exists $spec min] && $value < [dict get $spec min])
                || ([dict exists $spec max] && $value > [dict get $spec max])} {
            set met 0
        }
    }
    return [expr {$met ? "met" : "missed"}]
}

proc gigota::datasheet::limit_text {spec} {
    set low  [Get $spec min]
    set high [Get $spec max]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return "at least $low"
    } elseif {$high ne ""} {
        return "at most $high"
    }
    return ""
}

# four significant digits
proc gigota::datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format "%.${decimals}f" $value]
}

# Sign-off labels a netlist "schematic" while any cell in it is not drawn,
# though the core in it is the extracted layout once the core has one.
proc gigota::datasheet::netlist_label {netlist configuration} {
    set drawn 0
    foreach cell [dict get $configuration cells] {
        if {[dict get $cell name] eq "gigota_core" && [dict exists $cell layout]} {
            set drawn 1
        }
    }
    switch -- $netlist {
        schematic { return [expr {$drawn ? "extracted core" : "schematic"}] }
        layout    { return "extracted core" }
    }
    return $netlist
}

proc gigota::datasheet::short_netlist {text} {
    if {[string match -nocase "*extracted*" $text]} {
        return "extracted core"
    }
    if {[string match -nocase "*schematic*" $text]} {
        return "schematic"
    }
    return $text
}

# -----------------------------------------------------------------------------
# reStructuredText
# -----------------------------------------------------------------------------

proc gigota::datasheet::escape {text} {
    regsub -all {([*`|\\])} $text {\\\1} text
    regsub -all {(\w)_(\s|$|[,.;:)])} $text {\1\\_\2} text
    return $text
}

proc gigota::datasheet::heading {title rule} {
    return "$title\n[string repeat $rule [string length $title]]\n"
}

proc gigota::datasheet::table {heading rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $heading] {
        set marker "*"
        foreach cell $row {
            set text [escape $cell]
            lappend lines [string trimright "   $marker - $text"]
            set marker " "
        }
    }
    return "[join $lines \n]\n"
}

proc gigota::datasheet::paragraph {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

# Markdown code spans of the README become literals, and documents named by
# file become their titles.
proc gigota::datasheet::prose {text titles} {
    set text [escape $text]
    regsub -all {\\`([^`\\]+)\\`} $text {``\1``} text
    dict for {file title} $titles {
        set text [string map [list $file "*$title*"] $text]
    }
    return $text
}

proc gigota::datasheet::run_name {data run} {
    set path [dict get $run path]
    set runs [file normalize [dict get $data runs]]
    set relative [string range [file normalize $path] [string length $runs]+1 end]
    return "runs/$relative"
}

# "runs/x.csv at commit abc1234", the rest is in the table of runs
proc gigota::datasheet::run_text {data run} {
    set text [run_name $data $run]
    set provenance [dict get $run provenance]
    if {[dict exists $provenance commit]} {
        append text " at commit [join [dict get $provenance commit] { }]"
    }
    return $text
}

# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

proc gigota::datasheet::section_description {data} {
    set readme [dict get $data readme]
    set text [heading "1 Description" =]
    # The README's description states that the macro has no logic; the
    # datasheet must say so too, so a description without it stops the writer.
    set stated 0
    foreach item [dict get $readme paragraphs] {
        set item [prose $item {}]
        if {[string match "*no logic*OpenROAD*" $item]} {set stated 1}
        append text "\n" [paragraph $item]
    }
    if {!$stated} {
        error "README.md: the description no longer says that gigota has no logic and no OpenROAD flow"
    }
    append text "\n" [paragraph "Section 7 describes the model."]
    append text "\n" [paragraph "The block diagram below shows the cells. The core is\
        drawn, and the bias and trim cells are simulated from their schematics."]
    append text "\n::\n\n"
    foreach line [dict get $readme diagram] {
        append text [string trimright "    $line"] "\n"
    }
    return $text
}

proc gigota::datasheet::section_pins {data} {
    set pins [dict get $data readme pins]
    set text [heading "2 Pins" =]
    append text "\n" [paragraph "The top cell gigota has the pins below, in the order of\
        its subcircuit."] "\n"
    append text [table [lindex $pins 0] [lrange $pins 1 end]]
    return $text
}

proc gigota::datasheet::section_conditions {data} {
    set corners [dict get $data configuration corners]
    set supplies [lmap corner $corners {dict get $corner vdd}]
    set temperatures [lmap corner $corners {dict get $corner temp}]
    set typical [lindex $corners [lsearch -exact [lmap corner $corners {dict get $corner name}] tt]]
    set vcm [dict get $typical params vcm]

    set text [heading "3 Operating conditions" =]
    append text "\n" [paragraph "The macro is specified over the conditions below. The\
        outputs are held at VCM, by the CMFB in use and by sources at VCM on the\
        benches, which take gmT as the output current into them."] "\n"
    append text [table {Parameter Min Typ Max Unit} [list \
        [list "Supply VDD" [tcl::mathfunc::min {*}$supplies] [dict get $typical vdd] \
            [tcl::mathfunc::max {*}$supplies] V] \
        [list "Temperature" [tcl::mathfunc::min {*}$temperatures] [dict get $typical temp] \
            [tcl::mathfunc::max {*}$temperatures] C] \
        [list "Common mode VCM" "" $vcm "" V] \
        [list "Tuning current I_BE" 10 "" 100 uA] \
        [list "Reference current I_REF" "" 10 "" uA] \
        [list "Source resistance of each input" "" 500 "" ohm] \
        [list "Trim code (untrimmed)" 0 [dict get $data trim untrimmed] 31 ""]]]
    append text "\n" [paragraph "Every row of section 4 is judged at the three locked\
        corners below. Rows with mismatch samples run them at tt."] "\n"
    set rows {}
    foreach corner $corners {
        set res [Get $corner res typical]
        set cap [Get $corner cap typical]
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $res $cap]
    }
    append text [table {Corner Process "VDD (V)" "Temperature (C)" Resistors Capacitors} $rows]
    return $text
}

proc gigota::datasheet::section_runs {data} {
    set text [heading "4.1 Runs" -]
    append text "\n" [paragraph "Every figure in this datasheet comes from one of the\
        recorded runs below, which the tables and captions name by file. The\
        characterisation runs use no mismatch (seed 0). Mismatch samples were run only\
        where a row of sign-off asks for them."] "\n"
    set rows {}
    foreach run [concat [list [dict get $data values]] [list [dict get $data sweep]] \
            [list [dict get $data modelCheck]] [dict values [dict get $data characterise]]] {
        set provenance [dict get $run provenance]
        set fields [list [run_name $data $run]]
        foreach key {command commit date} {
            lappend fields [join [Get $provenance $key] " "]
        }

        # a record of transistors against the model names both
        set netlist [join [Get $provenance netlist] " "]
        if {$netlist eq ""} {
            set parts {}
            foreach key {transistors model} {
                if {[dict exists $provenance $key]} {
                    lappend parts "$key: [join [dict get $provenance $key] { }]"
                }
            }
            set netlist [join $parts ". "]
        }
        lappend rows [concat $fields [list $netlist]]
    }
    append text [table {Run Command Commit Date Netlist} $rows]
    return $text
}

proc gigota::datasheet::row_table {data part} {
    set configuration [dict get $data configuration]
    set values [dict get $data values]
    set pending [dict get $data pending]
    set rows {}
    set netlists {}
    foreach spec [dict get $configuration $part] {
        set name [dict get $spec name]
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
        set listed [dict exists $pending "gigota:spec:$name"]
        set unit [Get $spec unit]
        set groups [row_figures $spec $values]
        if {![llength $groups]} {
            set status "not measured"
            if {$listed} {
                append status ", pending"
            }
            lappend rows [list $name [dict get $spec about] "" "" "" "" $unit [limit_text $spec] $status]
            continue
        }
        foreach group $groups {
            set conditions [lmap condition [dict get $group conditions] {condition_text $condition}]
            if {[dict get $group samples]} {
                lappend conditions "[dict get $group samples] samples at [join [dict get $group corners] {, }]"
            } else {
                lappend conditions [join [dict get $group corners] ", "]
            }
            set status [dict get $group status]
            if {$status eq "missed" && $stretch} {
                append status " (stretch)"
            } elseif {$status eq "missed" && $listed} {
                append status ", pending"
            }
            foreach netlist [dict get $group netlists] {
                set label [netlist_label $netlist $configuration]
                if {$label ni $netlists} {
                    lappend netlists $label
                }
            }
            lappend rows [list $name [dict get $spec about] [join $conditions ", "] \
                [number [dict get $group min]] [number [dict get $group typ]] \
                [number [dict get $group max]] [dict get $group unit] [limit_text $spec] $status]
        }
    }
    return [list $rows $netlists]
}

proc gigota::datasheet::section_characteristics {data} {
    set values [dict get $data values]
    set source [run_text $data $values]
    set text [heading "4 Electrical characteristics" =]
    append text "\n" [section_runs $data]

    set columns {Row Parameter Conditions Min Typ Max Unit Limit Status}
    lassign [row_table $data specification] rows netlists
    append text "\n" [heading "4.2 Specification" -]
    append text "\n" [paragraph "The table below gives every row of the specification with\
        its limit and the figures that sign-off recorded in $source. Min and Max are\
        taken over the locked corners or over the mismatch samples. Typ is the value at\
        tt, or the mean over the samples. [NetlistSentence $netlists]"] "\n"
    append text [table $columns $rows]

    lassign [row_table $data own] rows netlists
    append text "\n" [heading "4.3 Own rows" -]
    append text "\n" [paragraph "The design adds the rows below to the specification's, with\
        figures from the same run. [NetlistSentence $netlists]"] "\n"
    append text [table $columns $rows]

    append text "\n" [heading "4.4 Further figures" -]
    append text "\n" [paragraph "No row bounds the figures below. They come from the runs\
        named in the table, at code 12 unless stated. R_out and C_out are per side with\
        no DC load, and C_out includes the CMFB's Miller and sense capacitors, which a\
        filter's own capacitor adds to."] "\n"
    append text [table {Parameter Conditions Min Typ Max Unit Run Netlist} [further_rows $data]]

    append text "\n" [section_sweeps $data]
    return $text
}

proc gigota::datasheet::NetlistSentence {netlists} {
    if {$netlists eq [list "extracted core"]} {
        return "Sign-off labels these figures \"schematic\" because the bias and trim cells\
            are not drawn, but the core in them is the extracted layout. Every figure comes\
            from the extracted core with the bias and trim cells from their schematics."
    }
    if {![llength $netlists]} {
        return ""
    }
    return "The figures come from the [join $netlists { and }] netlists."
}

proc gigota::datasheet::rows_of {data figure} {
    dict get $data characterise $figure rows
}

proc gigota::datasheet::Spread {numbers typical} {
    list [number [tcl::mathfunc::min {*}$numbers]] [number $typical] \
        [number [tcl::mathfunc::max {*}$numbers]]
}

proc gigota::datasheet::further_rows {data} {
    set characterise [dict get $data characterise]
    set rows {}

    set run [dict get $characterise noise_corners]
    set numbers {}
    foreach row [dict get $run rows] {
        lappend numbers [dict get $row noise_nv]
        if {[dict get $row corner] eq "tt"} {
            set typical [dict get $row noise_nv]
        }
    }
    lappend rows [list "Input noise density at 1 MHz" "I_BE = 50 uA, 500 ohm sources, tt, slow, fast" \
        {*}[Spread $numbers $typical] nV/rtHz [run_name $data $run] \
        [short_netlist [provenance $run netlist]]]

    set run [dict get $characterise gmt_temperature]
    set points [lmap row [dict get $run rows] {list [dict get $row temp_c] [dict get $row gmt_ms]}]
    set temperatures [lmap point $points {lindex $point 0}]
    lappend rows [list "Temperature drift of gmT" \
        "I_BE = 50 uA, tt, [tcl::mathfunc::min {*}$temperatures] to [tcl::mathfunc::max {*}$temperatures] C, least-squares slope over the mean" \
        "" [format %.0f [gigota::characterise::drift $points]] "" ppm/C [run_name $data $run] \
        [short_netlist [provenance $run netlist]]]

    set run [dict get $characterise gmt_supply]
    set numbers {}
    set supplies {}
    set typical ""
    foreach row [dict get $run rows] {
        lappend numbers [dict get $row gmt_ms]
        lappend supplies [dict get $row vdd_v]
        if {abs([dict get $row vdd_v] - 1.8) < 1e-6} {
            set typical [dict get $row gmt_ms]
        }
    }
    lappend rows [list "gmT over supply" \
        "I_BE = 50 uA, tt, 27 C, VDD [tcl::mathfunc::min {*}$supplies] to [tcl::mathfunc::max {*}$supplies] V" \
        {*}[Spread $numbers $typical] mS [run_name $data $run] [short_netlist [provenance $run netlist]]]

    set run [dict get $characterise gain]
    foreach {column label unit} {rout_kohm "R_out per side" kOhm cout_ff "C_out per side" fF
            a0_db "Integrator gain A0 = gmT R_out" dB} {
        foreach ibe {10 100} {
            set numbers {}
            set typical ""
            foreach row [dict get $run rows] {
                if {abs([dict get $row ibe_ua] - $ibe) < 1e-6} {
                    lappend numbers [dict get $row $column]
                    if {[dict get $row corner] eq "tt"} {
                        set typical [dict get $row $column]
                    }
                }
            }
            lappend rows [list $label "I_BE = $ibe uA, tt, slow, fast" {*}[Spread $numbers $typical] \
                $unit [run_name $data $run] [short_netlist [provenance $run netlist]]]
        }
    }

    set run [dict get $characterise supply_current]
    foreach row [dict get $run rows] {
        set ibe [Trim [dict get $row ibe_ua]]
        if {$ibe in {10 50 100}} {
            lappend rows [list "Supply current I(VDD) + I_BE + I_REF" "I_BE = $ibe uA, code 16, tt" \
                "" [number [dict get $row itotal_ua]] "" uA [run_name $data $run] \
                [short_netlist [provenance $run netlist]]]
        }
    }

    # the untrimmed spread over the sign-off samples
    set values [dict get $data values]
    set numbers {}
    foreach row [dict get $values rows] {
        if {[dict get $row row] eq "untrimmed_mismatch"} {
            lappend numbers [dict get $row value]
        }
    }
    if {[llength $numbers] < 2} {
        error "[dict get $values path] holds [llength $numbers] untrimmed_mismatch values, at least 2 needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
    set squares 0.0
    foreach value $numbers {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ([llength $numbers] - 1))}]
    set netlist [netlist_label [lindex [dict get [lindex [dict get $values rows] 0] netlist] 0] \
        [dict get $data configuration]]
    lappend rows [list "Untrimmed gmT against 0.5 mS" \
        "I_BE = 50 uA, 27 C, [llength $numbers] mismatch samples at tt" \
        {*}[Spread $numbers $mean] % [run_name $data $values] $netlist]
    lappend rows [list "Untrimmed gmT against 0.5 mS, sigma" \
        "the same samples" "" [number $sigma] "" % [run_name $data $values] $netlist]
    return $rows
}

proc gigota::datasheet::section_sweeps {data} {
    set characterise [dict get $data characterise]
    set text [heading "4.5 Temperature, supply and tuning current" -]

    set run [dict get $characterise gmt_temperature]
    append text "\n" [paragraph "gmT at I_BE = 50 uA and code 12 at tt and 1.8 V falls with\
        temperature as below ([run_text $data $run], [short_netlist [provenance $run netlist]])."] "\n"
    append text [table [concat [list "Temperature (C)"] [lmap row [dict get $run rows] {Trim [dict get $row temp_c]}]] \
        [list [concat [list "gmT (mS)"] [lmap row [dict get $run rows] {number [dict get $row gmt_ms]}]]]]

    set run [dict get $characterise gmt_supply]
    append text "\n" [paragraph "Over the supply range at tt and 27 C it moves as below\
        ([run_text $data $run], [short_netlist [provenance $run netlist]])."] "\n"
    append text [table [concat [list "VDD (V)"] [lmap row [dict get $run rows] {dict get $row vdd_v}]] \
        [list [concat [list "gmT (mS)"] [lmap row [dict get $run rows] {number [dict get $row gmt_ms]}]]]]

    set run [dict get $characterise supply_current]
    append text "\n" [paragraph "The supply current I(VDD) + I_BE + I_REF at tt and code 16,\
        with the next stage's load on the outputs, grows with I_BE as below\
        ([run_text $data $run], [short_netlist [provenance $run netlist]])."] "\n"
    append text [table [concat [list "I_BE (uA)"] [lmap row [dict get $run rows] {Trim [dict get $row ibe_ua]}]] \
        [list [concat [list "Current (uA)"] [lmap row [dict get $run rows] {number [dict get $row itotal_ua]}]]]]
    return $text
}

# -3 dB frequency against the lowest frequency's magnitude, interpolated
# in log frequency
proc gigota::datasheet::corner_frequency {points} {
    set reference [lindex $points 0 1]
    set previous {}
    foreach point $points {
        lassign $point frequency magnitude
        if {$magnitude < $reference / sqrt(2) && $previous ne ""} {
            lassign $previous f0 m0
            set level [expr {$reference / sqrt(2)}]
            set share [expr {($m0 - $level) / ($m0 - $magnitude)}]
            return [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
        }
        set previous $point
    }
    return ""
}

proc gigota::datasheet::section_curves {data images plots} {
    upvar 1 $plots scripts
    set characterise [dict get $data characterise]
    set text [heading "5 Curves" =]

    # gmT against I_BE
    set sweep [dict get $data sweep]
    set flagged [dict create]
    foreach row [dict get $sweep rows] {
        if {[dict get $row failure] ne "none"} {
            dict lappend flagged "[dict get $row corner]:[dict get $row failure]" \
                [Trim [dict get $row ibe_ua]]
        }
    }
    lappend scripts gmt_ibe [plot_ibe $sweep]
    append text "\n" [heading "5.1 gmT against I_BE" -] "\n"
    set caption "gmT against I_BE at the untrimmed code at the three locked corners, on\
        the transistors (points) and on the model (lines), from [run_text $data $sweep].\
        Its record gives the transistors' netlist as \"[transistors $sweep]\"."
    if {[dict size $flagged]} {
        set parts {}
        dict for {key currents} $flagged {
            lassign [split $key :] corner reason
            lappend parts "$corner at [join $currents {, }] uA ($reason)"
        }
        append caption " The sweep flags these points, and a point without a figure is\
            not drawn: [join $parts {, }]."
    }
    append text [figure $images gmt_ibe.png $caption]

    set run [dict get $characterise gmt_code]
    lappend scripts gmt_code [plot_code $run]
    append text "\n" [heading "5.2 gmT against trim code" -] "\n"
    append text [figure $images gmt_code.png "gmT against the trim code at I_BE = 50 uA and\
        27 C at the three locked corners, with the target of 0.5 mS, from\
        [run_text $data $run] on the [short_netlist [provenance $run netlist]]."]

    set run [dict get $characterise gmt_frequency]
    lappend scripts gmt_frequency [plot_frequency $run]
    set corners {}
    foreach ibe $gigota::datasheet::currentsSwept {
        set points {}
        foreach row [dict get $run rows] {
            if {abs([dict get $row ibe_ua] - $ibe) < 1e-6} {
                lappend points [list [dict get $row freq_hz] [dict get $row gmt_ms]]
            }
        }
        set corner [corner_frequency $points]
        lappend corners [expr {$corner eq "" ? "beyond the sweep at $ibe uA" \
            : "[number [expr {$corner / 1e6}]] MHz at $ibe uA"}]
    }
    append text "\n" [heading "5.3 gmT against frequency" -] "\n"
    append text [figure $images gmt_frequency.png "Magnitude and phase of gmT against\
        frequency at I_BE = 10, 50 and 100 uA, code 12, tt, from [run_text $data $run] on\
        the [short_netlist [provenance $run netlist]]. The -3 dB frequency is\
        [join [lrange $corners 0 end-1] {, }] and [lindex $corners end]."]

    set run [dict get $characterise thd_amplitude]
    lappend scripts thd_amplitude [plot_thd $run]
    append text "\n" [heading "5.4 THD against amplitude" -] "\n"
    append text [figure $images thd_amplitude.png "THD of the output current against the\
        differential input amplitude at 1 MHz, I_BE = 100 uA, code 12, tt, from\
        [run_text $data $run] on the [short_netlist [provenance $run netlist]]. The\
        specification bounds it at 200 mVpp."]

    set run [dict get $characterise noise_spectrum]
    lappend scripts noise_spectrum [plot_noise $run]
    append text "\n" [heading "5.5 Input noise" -] "\n"
    append text [figure $images noise_spectrum.png "Input-referred noise density at\
        I_BE = 50 uA, code 12, tt, with the two 500 ohm source resistors, from\
        [run_text $data $run] on the [short_netlist [provenance $run netlist]]."]
    return $text
}

proc gigota::datasheet::figure {images name caption} {
    return ".. figure:: $images/$name\n\n   [string map {"\n" "\n   "} [string trimright [paragraph [escape $caption]]]]\n"
}

proc gigota::datasheet::section_trim {data} {
    set trim [dict get $data trim]
    set untrimmed [dict get $trim untrimmed]
    set bits [dict get $trim bits]
    set code [format %0${bits}b $untrimmed]
    set text [heading "6 Trim procedure" =]
    append text "\n" [paragraph "gmT is trimmed once in production at 27 C. The tester\
        forces I_BE = [Trim [expr {[dict get $trim ibe] * 1e6}]] uA and\
        I_REF = [Trim [expr {[dict get $trim iref] * 1e6}]] uA, applies a differential\
        input of +[Trim [expr {[dict get $trim vd] * 1000}]] mV and then\
        -[Trim [expr {[dict get $trim vd] * 1000}]] mV DC about VCM, each input from\
        [Trim [dict get $trim source_ohms]] ohm, and takes gmT as the change of the output\
        current difference over the [Trim [expr {[dict get $trim vd] * 2000}]] mV step."]
    append text "\n" [paragraph "gmT falls as the code rises, because the code adds to OTA2's\
        current I_B2. A binary search over the $bits-bit code, from TRIM4 down to TRIM0,\
        keeps each bit while gmT stays at or above\
        [Trim [expr {[dict get $trim target] * 1e3}]] mS, and then takes the next code up\
        if it lies nearer the target. The untrimmed code is $untrimmed ($code)."]
    append text "\n" [paragraph "``make trim CORNER=tt SEED=0`` runs the procedure on the\
        extracted core at one corner and mismatch sample and prints the chosen code, the\
        untrimmed and residual errors, gmT at both codes, the span, the largest step and\
        the exponent beta of gmT against I_B2 at the lowest and highest codes.\
        ``make trim VIEW=schematic`` runs it on the schematic and ``make trim VIEW=model``\
        on the model."]
    return $text
}

proc gigota::datasheet::section_model {data} {
    set run [dict get $data modelCheck]
    set limit ""
    foreach spec [dict get $data configuration specification] {
        if {[dict get $spec name] eq "model_agreement" && [dict exists $spec max]} {
            set limit [dict get $spec max]
        }
    }
    set text [heading "7 Model" =]
    append text "\n" [paragraph "The behavioural view is a real-number SystemVerilog model\
        (model/gigota.sv) run in Icarus Verilog. Its inputs are the differential input\
        voltage, I_BE and the five trim bits, and its output is the differential output\
        current. It computes gmT = Gm1 Gm3 / (Gm2 + G_L). OTA1's and OTA3's tail currents\
        are straight lines in I_BE, and I_B2 is the trim cell's base current plus the\
        weight of every bit that is set. Each pair's gm is a power law of its own tail\
        current whose exponent drifts with the logarithm of the current, because the\
        pairs move from moderate toward strong inversion over the tuning range. G_L holds\
        OTA1's output conductance and OTA2's loads and sense resistors, as lines in the\
        tail currents. These parameters come from each cell alone, simulated from its\
        schematic at the corner, with the bias voltages that the other cells make."]
    append text "\n" [paragraph "The model adds third-order compression and two poles. OTA1\
        and OTA3 compress and OTA2's diode-connected pair expands, each by the square of\
        its own signal over its own overdrive, with one coefficient. The first pole is\
        that of L, from its conductance and capacitance, and the second lumps the input\
        and the cascode nodes. The coefficient and both poles are fitted on the whole\
        macro with the extracted core: the compression at I_BE = 10 and 100 uA with\
        100 mV and 10 mV inputs, and the poles from gmT at 100 MHz at 100 uA. No parameter\
        is carried from one corner to another. ``make model-check`` runs the fits and\
        the comparison at one corner, and the sign-off row model_agreement runs them at\
        every locked corner."]
    append text "\n" [paragraph "At the slow and fast corners the model is 1 to 2 % off,\
        mostly because the kit scales its corner shift of the threshold voltage with a\
        device's whole width. A drawn finger and the same finger inside a multi-finger\
        schematic device therefore carry about 1.5 % different current at those corners,\
        and the model's cells are schematics while the macro it is compared with is\
        extracted."]

    set worst ""
    set rows {}
    foreach row [dict get $run rows] {
        set error [dict get $row err_pct]
        if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error [dict get $row corner] [Trim [dict get $row ibe_ua]]]
        }
        lappend rows [list [dict get $row corner] [Trim [dict get $row ibe_ua]] \
            [number [dict get $row gmt_transistors_ms]] [number [dict get $row gmt_model_ms]] \
            [number $error] [dict get $row code_transistors] [dict get $row code_model]]
    }
    set sentence "The table below compares the model with the transistors at five values\
        of I_BE at each locked corner, from [run_text $data $run]. Its record gives the\
        transistors' netlist as \"[transistors $run]\". The largest error is\
        [number [lindex $worst 0]] % ([lindex $worst 1], [lindex $worst 2] uA)"
    if {$limit ne ""} {
        append sentence ", against a limit of $limit %"
    }
    append text "\n" [paragraph "$sentence. The trim codes are those that the procedure of\
        section 6 chooses on each, at the corner's own temperature and supply."] "\n"
    append text [table {Corner "I_BE (uA)" "gmT transistors (mS)" "gmT model (mS)" "Error (%)" \
        "Code, transistors" "Code, model"} $rows]
    return $text
}

proc gigota::datasheet::section_layout {data picture} {
    lassign [dict get $data readme size] width height readmeArea
    set area ""
    foreach row [dict get $data values rows] {
        if {[dict get $row row] eq "gigota_core.area_um2"} {
            set area [dict get $row value]
        }
    }
    if {$area ne ""} {
        set areaText "[format %.0f $area] um2 as sign-off of the drawn core measures it\
            ([run_text $data [dict get $data values]])"
    } else {
        set areaText "$readmeArea um2 (README, section [dict get $data readme sizeSection])"
    }
    set text [heading "8 Layout" =]
    append text "\n" [paragraph "The core (OTA1, OTA2 with its CM loop, OTA3 and the CMFB) is\
        drawn by one Magic script and measures $width x $height um, an area of $areaText.\
        Every matched pair but OTA2's CM amplifier pair is common-centroid, with dummies\
        at the ends. The bias and trim\
        cells are not drawn, and every figure above simulates them from their schematics\
        with estimated wire loads."]
    append text "\n.. image:: $picture\n   :alt: drawn core of gigota\n"
    return $text
}

proc gigota::datasheet::section_verification {data} {
    set verdict [dict get $data verdict]
    set core [dict get $data coreVerdict]
    set meaning [dict create \
        PASS "so every check passed" \
        OPEN "so every failure stands on the pending list below" \
        FAIL "so at least one failure is not on the pending list" \
        ERROR "so the configuration could not be read"]
    set text [heading "9 Verification" =]
    append text "\n" [paragraph "The recorded sign-off of the macro\
        ([run_text $data $verdict]) ended SIGNOFF [dict get $verdict verdict],\
        [dict get $meaning [dict get $verdict verdict]]. The sign-off of the drawn core\
        alone, with its DRC, LVS, extraction and one gmT row\
        ([run_text $data $core]), ended SIGNOFF [dict get $core verdict]. Only\
        SIGNOFF PASS is signed off."]
    append text "\n" [paragraph "The items below are pending, each with its reason as the\
        project lists it."] "\n"
    set rows {}
    foreach {key reason} [dict get $data pending] {
        lappend rows [list $key [prose $reason [dict get $data titles]]]
    }
    append text [RawTable {Item Reason} $rows]
    return $text
}

# a table whose cells are already reStructuredText
proc gigota::datasheet::RawTable {heading rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $heading] {
        set marker "*"
        foreach cell $row {
            lappend lines [string trimright "   $marker - $cell"]
            set marker " "
        }
    }
    return "[join $lines \n]\n"
}

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

proc gigota::datasheet::Block {name rows columns} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join [lmap column $columns {dict get $row $column}] " "]
    }
    lappend lines EOD
    return "[join $lines \n]\n"
}

proc gigota::datasheet::Select {rows column value} {
    lmap row $rows {
        if {[dict get $row $column] ne $value && !([string is double -strict $value]
                && abs([dict get $row $column] - $value) < 1e-6)} {
            continue
        }
        set row
    }
}

# rows whose COLUMN holds a figure, as a failed point may not
proc gigota::datasheet::Drawn {rows column} {
    lmap row $rows {
        if {![IsNumber [dict get $row $column]]} {
            continue
        }
        set row
    }
}

proc gigota::datasheet::plot_ibe {run} {
    set text ""
    set series {}
    set color 1
    foreach corner $gigota::datasheet::cornerNames {
        set rows [Select [dict get $run rows] corner $corner]
        append text [Block ${corner}_points [Drawn $rows gmt_transistors_ms] {ibe_ua gmt_transistors_ms}]
        append text [Block ${corner}_model [Drawn $rows gmt_model_ms] {ibe_ua gmt_model_ms}]
        lappend series "\$${corner}_points using 1:2 with points pt 7 ps 0.6 lc $color title '$corner, transistors'"
        lappend series "\$${corner}_model using 1:2 with lines lc $color title '$corner, model'"
        incr color
    }
    append text "set key top left\nset xlabel 'I_{BE} (uA)'\nset ylabel 'g_{mT} (mS)'\n"
    append text "plot [join $series {, }]\n"
    return $text
}

proc gigota::datasheet::plot_code {run} {
    set text ""
    set series {}
    set color 1
    foreach corner $gigota::datasheet::cornerNames {
        append text [Block code_$corner [Select [dict get $run rows] corner $corner] {code gmt_ms}]
        lappend series "\$code_$corner using 1:2 with linespoints pt 7 ps 0.5 lc $color title '$corner'"
        incr color
    }
    lappend series "0.5 with lines dt 2 lc rgb 'gray40' title '0.5 mS'"
    append text "set key top right\nset xlabel 'trim code'\nset ylabel 'g_{mT} (mS)'\n"
    append text "set xrange \[0:31\]\nplot [join $series {, }]\n"
    return $text
}

proc gigota::datasheet::plot_frequency {run} {
    set text ""
    set magnitude {}
    set phase {}
    set color 1
    foreach ibe $gigota::datasheet::currentsSwept {
        append text [Block ac_$ibe [Select [dict get $run rows] ibe_ua $ibe] {freq_hz gmt_ms phase_deg}]
        lappend magnitude "\$ac_$ibe using 1:2 with lines lw 1.5 lc $color title 'I_{BE} = $ibe uA'"
        lappend phase "\$ac_$ibe using 1:3 with lines lw 1.5 lc $color title 'I_{BE} = $ibe uA'"
        incr color
    }
    append text "set multiplot layout 2,1\nset logscale x\nset autoscale xfix\nset format x '10^{%L}'\n"
    append text "set key bottom left\nset logscale y\nset ylabel 'g_{mT} (mS)'\nunset xlabel\n"
    append text "plot [join $magnitude {, }]\n"
    append text "unset logscale y\nset ylabel 'phase (deg)'\nset xlabel 'frequency (Hz)'\n"
    append text "plot [join $phase {, }]\nunset multiplot\n"
    return $text
}

proc gigota::datasheet::plot_thd {run} {
    set text [Block thd [dict get $run rows] {vpp_mv thd_db}]
    append text "unset key\nset xlabel 'differential input (mVpp)'\nset ylabel 'THD (dB)'\n"
    append text "plot \$thd using 1:2 with linespoints pt 7 ps 0.6 lc 1\n"
    return $text
}

proc gigota::datasheet::plot_noise {run} {
    set text [Block noise [dict get $run rows] {freq_hz noise_nv}]
    append text "unset key\nset logscale xy\nset autoscale xfix\nset format x '10^{%L}'\n"
    append text "set xlabel 'frequency (Hz)'\nset ylabel 'input noise (nV/sqrt(Hz))'\n"
    append text "plot \$noise using 1:2 with lines lw 1.5 lc 1\n"
    return $text
}

proc gigota::datasheet::draw {scripts folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox); make datasheet draws its curves with it"
    }
    foreach {name script} $scripts {
        set size [expr {$name eq "gmt_frequency" ? "640,560" : "640,400"}]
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
# Document
# -----------------------------------------------------------------------------

proc gigota::datasheet::render {data images picture plotsVar} {
    upvar 1 $plotsVar plots
    set plots {}
    set title "gigota datasheet"
    set rule [string repeat = 78]
    set text ".. Generated by make datasheet (tcl/datasheet.tcl) from the recorded runs in\n"
    append text "   runs/. Edit the generator or rerun the runs, not this file.\n\n"
    append text "$rule\n$title\n$rule\n\n"
    append text [paragraph "This datasheet was generated by ``make datasheet`` from the\
        recorded runs listed in section 4.1."]
    foreach part [list [section_description $data] [section_pins $data] \
            [section_conditions $data] [section_characteristics $data] \
            [section_curves $data $images plots] [section_trim $data] [section_model $data] \
            [section_layout $data $picture] [section_verification $data]] {
        append text "\n" $part
    }
    return $text
}

proc gigota::datasheet::main {arguments} {
    variable root
    set settings [gigota::options::parse \
        [dict create --runs [file join $root runs] --out [file join $root doc]] $arguments \
        "usage: tclsh tcl/datasheet.tcl ?--runs DIR? ?--out DIR?"]
    set runs [file normalize [dict get $settings --runs]]
    set out  [file normalize [dict get $settings --out]]

    set data [collect $runs]

    # the layout picture is committed in doc/
    set picture [dict get $data picture]
    if {[file normalize [file dirname $picture]] eq $out} {
        set picture [file tail $picture]
    }
    set text [render $data datasheet $picture plots]

    # the pictures and the text replace the old ones together
    set images [file join $out datasheet]
    set fresh $images.new
    file delete -force $fresh
    file mkdir $fresh
    if {[catch {draw $plots $fresh} message]} {
        file delete -force $fresh
        error $message
    }
    set channel [open [file join $out datasheet.rst.new] w]
    puts -nonewline $channel $text
    close $channel
    file delete -force $images
    file rename $fresh $images
    file rename -force [file join $out datasheet.rst.new] [file join $out datasheet.rst]
    puts "datasheet: wrote [file join $out datasheet.rst] and [llength [dict keys $plots]] plots in $images"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gigota::datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
