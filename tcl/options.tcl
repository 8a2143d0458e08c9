# =============================================================================
# options.tcl         option pairs of the bench scripts
# =============================================================================

namespace eval gigota::options {}

# Returns DEFAULTS (a dict of option names and values) updated by the
# "--name value" pairs in ARGUMENTS. An odd count or an unknown name is an
# error whose message starts with USAGE or with "unknown option".
proc gigota::options::parse {defaults arguments usage} {
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# The command lines of make sim and make trim: NAMES positional arguments,
# then --res, --cap and --view, the view one of VIEWS with the Makefile's
# default of extracted. Returns a dict of NAMES, res, cap and view.
proc gigota::options::bench {names arguments views usage} {
    if {[llength $arguments] < [llength $names]} {
        error $usage
    }
    set settings [dict create]
    foreach name $names value [lrange $arguments 0 [llength $names]-1] {
        dict set settings $name $value
    }
    set options [parse {--res "" --cap "" --view extracted} \
        [lrange $arguments [llength $names] end] $usage]
    set view [dict get $options --view]
    if {$view ni $views} {
        set known [join [lrange $views 0 end-1] ", "]
        error "view must be $known or [lindex $views end], got '$view'"
    }
    return [dict merge $settings [dict create res [dict get $options --res] \
        cap [dict get $options --cap] view $view]]
}
