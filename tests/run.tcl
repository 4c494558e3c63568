# Runs every tests/test_*.tcl in its own tclsh and sums their results.
# A file that crashes, times out or prints no closing count fails.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# tests that fail for a known reason, as file:test, each with its reason
set known_misses {}

set passed 0
set failed 0
set missed 0

proc record {name outcome detail} {
    global known_misses passed failed missed
    if {[dict exists $known_misses $name]} {
        if {$outcome eq "FAIL"} {
            incr missed
            puts "MISS $name ([dict get $known_misses $name])"
        } else {
            incr failed
            puts "FAIL $name: listed as a known miss but passes, so the list is out of date"
        }
    } elseif {$outcome eq "PASS"} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
if {[llength $files] == 0} {
    puts "FAIL run: no test files found"
    incr failed
}

foreach path $files {
    set file [file rootname [file tail $path]]
    set status [catch {exec timeout 900 tclsh $path 2>@1} output options]
    set closing ""
    set counted 0
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) ([^:]+)(?::\s*(.*))?$} $line -> outcome name detail]} {
            record "$file:[string trim $name]" $outcome $detail
            incr counted
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> file_passed file_failed]} {
            set closing $line
        } elseif {$line ne ""} {
            puts "  $line"
        }
    }
    if {$closing eq ""} {
        record "$file:closing" FAIL "no closing count (exit status $status)"
    } elseif {$file_passed + $file_failed != $counted} {
        record "$file:closing" FAIL "closing count \"$closing\" does not match $counted results"
    } elseif {$file_failed == 0 && $status != 0} {
        record "$file:closing" FAIL "exit status $status with no failed test"
    }
}

foreach name [dict keys $known_misses] {
    lassign [split $name :] file
    if {![file exists [file join $root tests $file.tcl]]} {
        puts "FAIL $name: listed as a known miss but its file is gone"
        incr failed
    }
}

if {$missed > 0} {
    puts "$missed known misses, listed in tests/run.tcl"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
