# ------------------------------------------------------------------
# run.tcl   Runs every test file and totals the results
# ------------------------------------------------------------------

set tests_dir [file dirname [file normalize [info script]]]
set root      [file dirname $tests_dir]
cd $root

# Listed misses
proc read_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set number  0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "$path:$number: a miss needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# One test file in its own tclsh
# The file runs under a short bootstrap so that passing tests are named too,
# which lets a listed miss that now passes be caught.
proc run_file {path} {
    set bootstrap [string map [list @PATH@ [list $path]] {
        package require tcltest 2
        tcltest::configure -verbose {body pass error}
        set argv0 @PATH@
        set argv  {}
        if {[catch {source @PATH@} message]} {
            puts stderr $message
            exit 2
        }
        exit 0
    }]

    set channel [open |[list [info nameofexecutable] << $bootstrap 2>@1] r]
    set output  [read $channel]
    set status  [catch {close $channel}]

    set passed {}
    set failed {}
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total pass_count skip_count fail_count]} {
            set counts [list $total $pass_count $skip_count $fail_count]
        }
    }

    set result [dict create passed $passed failed $failed problem ""]
    if {$status} {
        set last [lindex [split [string trim $output] \n] end]
        dict set result problem "exited with an error: $last"
    } elseif {![llength $counts]} {
        dict set result problem "printed no tcltest summary"
    } elseif {[lindex $counts 1] != [llength $passed]
            || [lindex $counts 3] != [llength $failed]} {
        dict set result problem "summary does not match the test lines"
    }
    return $result
}

# Run every file
set failed_count 0
set passed_count 0
set problems     0
set all_passed   {}
set all_failed   {}

if {[catch {read_misses [file join $tests_dir misses]} misses]} {
    puts "misses list unreadable: $misses"
    set misses {}
    incr problems
}

set files [lsort [glob -nocomplain -directory $tests_dir *.test]]
foreach path $files {
    set name   [file tail $path]
    set result [run_file $path]

    if {[dict get $result problem] ne ""} {
        puts "crashed: $name [dict get $result problem]"
        incr failed_count
        incr problems
    }
    lappend all_passed {*}[dict get $result passed]
    foreach test [dict get $result failed] {
        lappend all_failed $test
        if {![dict exists $misses $test]} {
            puts "failed: $test ($name)"
            incr failed_count
        }
    }
}
incr passed_count [llength $all_passed]

# Misses against the results
set listed_failed {}
dict for {test reason} $misses {
    if {$test in $all_failed} {
        lappend listed_failed $test
    } elseif {$test in $all_passed} {
        puts "listed miss now passes: $test"
        incr problems
    } else {
        puts "listed miss not run: $test"
        incr problems
    }
}
puts [string trim "listed misses: [llength $listed_failed] [join $listed_failed { }]"]

if {[llength $all_passed] + [llength $all_failed] == 0} {
    puts "no test ran"
    incr problems
}

puts "$passed_count passed, $failed_count failed"
exit [expr {$failed_count > 0 || $problems > 0}]
