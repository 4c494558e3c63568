namespace eval spicelog {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc spicelog::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# Figures are the "name = value" lines that ngspice prints for meas, print
# and echo. A name printed twice keeps its last value. ngspice lowers the
# case of names, so names are compared in lower case.
proc spicelog::figures {text names} {
    set values [dict create]
    set failed [dict create]

    foreach line [split $text \n] {
        if {[regexp {^\s*\.?meas(?:ure)?\s+\S+\s+(\S+).*\mfailed!?\s*$} $line -> name]} {
            dict set failed [string tolower $name] $line
            continue
        }
        if {[regexp {^\s*Error:\s+measure\s+(\S+)} $line -> name]} {
            dict set failed [string tolower $name] $line
            continue
        }
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S*)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }

    set result [dict create]
    set problems {}
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $failed $key]} {
            lappend problems "$name failed: [string trim [dict get $failed $key]]"
        } elseif {![dict exists $values $key]} {
            lappend problems "$name is missing"
        } elseif {![is_number [dict get $values $key]]} {
            lappend problems "$name is not a number: \"[dict get $values $key]\""
        } else {
            dict set result $name [expr {double([dict get $values $key])}]
        }
    }
    if {[llength $problems] > 0} {
        return -code error [join $problems \n]
    }
    return $result
}

proc spicelog::read_log {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [figures $text $names]
}

# command line: tclsh spicelog.tcl LOG NAME...
proc spicelog::main {arguments} {
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh spicelog.tcl LOG NAME..."
        exit 2
    }
    if {[catch {read_log [lindex $arguments 0] [lrange $arguments 1 end]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spicelog::main $::argv
}
