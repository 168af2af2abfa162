package require tcltest 2

set here [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv

# listed misses, one test name a line
set listed {}
set listFile [file join $here known_misses.txt]
if {[file exists $listFile]} {
    set channel [open $listFile r]
    foreach line [split [read $channel] \n] {
        set name [string trim [lindex [split $line #] 0]]
        if {$name ne ""} {
            lappend listed $name
        }
    }
    close $channel
}

# Wrap the test command to tally every test by name. Each test file resets
# the tcltest counters in cleanupTests, so they cannot be read at the end.
array set tally {passed 0 failed 0 skipped 0}
set failures {}
rename tcltest::test tcltest::PlainTest
proc tcltest::test {name args} {
    variable numTests
    set before [array get numTests]
    uplevel 1 [list tcltest::PlainTest $name {*}$args]
    foreach {key outcome} {Passed passed Failed failed Skipped skipped} {
        if {$numTests($key) > [dict get $before $key]} {
            incr ::tally($outcome)
            if {$outcome eq "failed"} {
                lappend ::failures $name
            }
        }
    }
}

# a test file that calls exit would end the run without a verdict
rename exit ExitRunner
proc exit {{code 0}} {
    error "exit $code called from a test file"
}

set broken 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    set broken 1
}
foreach file $files {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] did not load: $message"
        set broken 1
    }
}

# listed misses count with the skipped tests
set missed 0
set unlisted 0
foreach name $failures {
    if {$name in $listed} {
        puts "listed miss: $name"
        incr missed
    } else {
        incr unlisted
    }
}
if {$unlisted > 0} {
    set broken 1
}
if {$tally(passed) + $tally(failed) == 0} {
    puts "no test ran"
    set broken 1
}
puts "$tally(passed) passed, $unlisted failed, [expr {$missed + $tally(skipped)}] skipped"
ExitRunner $broken
