# =============================================================================
# commit.tcl          the commit that a record of a run names
# =============================================================================

namespace eval gigota::commit {}

# Returns the short hash of HEAD in the checkout at REPOSITORY, with
# "+changes" appended when a tracked source differs from HEAD, so that a record
# never names a commit whose sources it did not run. Records and generated
# documents (runs/, doc/) and untracked files (build/) are no sources of a
# run and do not count. No git, or no checkout, is an error: a record
# without its commit is not written.
proc gigota::commit::stamp {repository} {
    if {[catch {
        set hash [exec git -C $repository rev-parse --short HEAD]
        set edits [exec git -C $repository status --porcelain --untracked-files=no]
    } message]} {
        error "git gave no commit: $message"
    }
    set sources [lsearch -all -inline -not -regexp [split $edits "\n"] {^$|^.. (runs|doc)/}]
    if {[llength $sources]} {
        append hash +changes
    }
    return $hash
}
