# A child process for tests/pool.test: NAME MODE FOLDER.
#   ok, stop, broken   prints "out NAME" and exits 0
#   slow               the same after 200 ms
#   wait               the same once FOLDER/go exists (at most 1000 looks,
#                      10 ms apart), else exit 1
#   fail               two lines on standard error, exit 1
#   silent             nothing at all, exit 1
lassign $argv name mode folder
switch -- $mode {
    ok - stop - broken {
        puts "out $name"
    }
    slow {
        after 200
        puts "out $name"
    }
    wait {
        for {set look 0} {$look < 1000} {incr look} {
            if {[file exists [file join $folder go]]} {
                puts "out $name"
                exit 0
            }
            after 10
        }
        puts stderr "no go file in $folder"
        exit 1
    }
    fail {
        puts stderr "first words of $name"
        puts stderr "last words of $name"
        exit 1
    }
    silent {
        exit 1
    }
    default {
        puts stderr "unknown mode $mode"
        exit 2
    }
}
