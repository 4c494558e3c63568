namespace eval harness {
    variable passed 0
    variable failed 0
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc harness::pass {name} {
    variable passed
    incr passed
    puts "PASS $name"
}

proc harness::fail {name message} {
    variable failed
    incr failed
    puts "FAIL $name: $message"
}

proc harness::expect_equal {name actual expected} {
    if {$actual eq $expected} {
        pass $name
    } else {
        fail $name "got \"$actual\", expected \"$expected\""
    }
}

proc harness::expect_near {name actual expected tolerance} {
    if {![string is double -strict $actual]} {
        fail $name "got \"$actual\", not a number"
    } elseif {abs($actual - $expected) <= $tolerance} {
        pass $name
    } else {
        fail $name "got $actual, expected $expected within $tolerance"
    }
}

# the script must raise an error whose message matches the pattern
proc harness::expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        fail $name "no error, returned \"$message\""
    } elseif {![regexp -- $pattern $message]} {
        fail $name "error \"$message\" does not match \"$pattern\""
    } else {
        pass $name
    }
}

proc harness::finish {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
