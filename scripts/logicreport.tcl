# figures of the sequencer's Icarus bench, from the lines it prints
namespace eval logicreport {
    variable patterns {
        failures          {^failures = (\d+)$}
        unknown_outputs   {^unknown_outputs = (\d+)$}
        conversion_cycles {^start to code_valid: (\d+) cycles$}
    }
}

# Every figure must appear exactly once; a missing or repeated one is an error,
# because a bench that stopped early prints some lines and not others.
proc logicreport::figures {text} {
    variable patterns
    set result [dict create]
    foreach {name pattern} $patterns {
        set found {}
        foreach line [split $text \n] {
            if {[regexp $pattern [string trim $line] -> value]} {
                lappend found $value
            }
        }
        if {[llength $found] == 0} {
            return -code error "the bench printed no $name"
        }
        if {[llength $found] > 1} {
            return -code error "the bench printed $name [llength $found] times"
        }
        dict set result $name [lindex $found 0]
    }
    return $result
}
