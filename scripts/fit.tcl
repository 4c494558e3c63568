namespace eval fit {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc fit::check_pairs {pairs} {
    variable number_pattern
    if {[llength $pairs] < 3} {
        return -code error "need at least 3 pairs of drop and code, got [llength $pairs]"
    }
    set seen [dict create]
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            return -code error "not a pair of drop and code: \"$pair\""
        }
        lassign $pair drop code
        foreach value [list $drop $code] {
            if {![regexp $number_pattern $value]} {
                return -code error "not a number: \"$value\" in \"$pair\""
            }
        }
        set key [expr {double($drop)}]
        if {[dict exists $seen $key]} {
            return -code error "drop $drop appears twice"
        }
        dict set seen $key 1
    }
}

# least-squares line code = intercept + slope * drop
proc fit::line {pairs} {
    check_pairs $pairs
    set count [llength $pairs]
    set drop_sum 0.0
    set code_sum 0.0
    foreach pair $pairs {
        lassign $pair drop code
        set drop_sum [expr {$drop_sum + $drop}]
        set code_sum [expr {$code_sum + $code}]
    }
    set drop_mean [expr {$drop_sum / $count}]
    set code_mean [expr {$code_sum / $count}]

    set covariance 0.0
    set variance 0.0
    foreach pair $pairs {
        lassign $pair drop code
        set drop_offset [expr {$drop - $drop_mean}]
        set covariance [expr {$covariance + $drop_offset * ($code - $code_mean)}]
        set variance [expr {$variance + $drop_offset * $drop_offset}]
    }
    set slope [expr {$covariance / $variance}]
    set intercept [expr {$code_mean - $slope * $drop_mean}]
    return [list $intercept $slope]
}

# largest distance of a code from the line, in LSB
proc fit::error_lsb {pairs} {
    lassign [line $pairs] intercept slope
    set worst 0.0
    foreach pair $pairs {
        lassign $pair drop code
        set distance [expr {abs($code - ($intercept + $slope * $drop))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# one "drop code" pair a line, blank lines and # comments allowed
proc fit::read_pairs {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            return -code error "$path:$number: expected a drop and a code, got \"$line\""
        }
        lappend pairs $fields
    }
    return $pairs
}

proc fit::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh fit.tcl FILE"
        exit 2
    }
    if {[catch {error_lsb [read_pairs [lindex $arguments 0]]} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "fit_error_lsb = %.6g" $result]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    fit::main $::argv
}
