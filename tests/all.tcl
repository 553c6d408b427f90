# ----------------------------------------------------------------------
# all.tcl  runs every tcltest file of the project
# ----------------------------------------------------------------------

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] -file *.test
tcltest::configure {*}$argv

namespace eval tally {
    variable files  {}
    variable counts {}
    variable total  0
}

# ----------------------------------------------------------------------
# Counts for each file
# ----------------------------------------------------------------------

# runAllTests counts a file just before it runs it, and adds the file's
# cases to the total as it runs them or reads the file's report. The
# total at each file count thus splits the cases among the files.
proc tally::file_started {args} {
    variable files
    variable counts

    # The count is set back to 0 once the run is over.
    if {$tcltest::numTestFiles == 0} {
        return
    }

    set name "test file [expr {[llength $files] + 1}]"
    if {[uplevel 1 {info exists tail}]} {
        set name [uplevel 1 {set tail}]
    }
    lappend files $name
    lappend counts $tcltest::numTests(Total)
}

# runAllTests clears its counts before it returns, so the total is
# taken in the cleanup hook, which runs last for the whole run.
proc tcltest::cleanupTestsHook {} {
    set ::tally::total $::tcltest::numTests(Total)
}

proc tally::check {} {
    variable files
    variable counts
    variable total

    if {[llength $files] == 0} {
        puts [tcltest::outputChannel] "all.tcl: no test file was run"
        return 1
    }

    set failed 0
    lappend counts $total
    foreach name $files start [lrange $counts 0 end-1] stop [lrange $counts 1 end] {
        if {$stop - $start == 0} {
            puts [tcltest::outputChannel] "all.tcl: $name reported no test cases"
            set failed 1
        }
    }
    return $failed
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

trace add variable ::tcltest::numTestFiles write tally::file_started

# A test file sourced into this interpreter could end the whole run
# with its own exit code, so exit is refused until the run is over.
if {[tcltest::singleProcess]} {
    rename ::exit ::tally::exit
    proc ::exit {args} {
        error "a test file called exit"
    }
}

set failed [tcltest::runAllTests]

if {[tcltest::singleProcess]} {
    rename ::exit {}
    rename ::tally::exit ::exit
}
trace remove variable ::tcltest::numTestFiles write tally::file_started

# runAllTests returns 1 when a case fails or a test file dies.
if {[tally::check]} {
    set failed 1
}
exit $failed
