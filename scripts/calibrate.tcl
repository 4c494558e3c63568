# the model's calibration and conversions under the sequencer RTL in Icarus
namespace eval calibrate {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {
        vdd vcm alpha step_pd_unit_v step_pu_unit_v
        step_coarse_0_v step_coarse_64_v step_coarse_127_v
        step_pedestal_0_v step_pedestal_64_v step_pedestal_127_v
        group56_ratio group112_ratio offset_v noise_v seed
    }
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable integer_pattern {^[-+]?[0-9]+$}
    variable vvp_timeout 600
}

proc calibrate::check_parameters {parameters} {
    variable names
    variable number_pattern
    variable integer_pattern
    if {[catch {dict size $parameters}]} {
        return -code error "parameters are not a dict"
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            return -code error "parameter $name is missing"
        }
        set value [dict get $parameters $name]
        set pattern [expr {$name eq "seed" ? $integer_pattern : $number_pattern}]
        if {![regexp $pattern $value]} {
            return -code error "parameter $name is not a number: \"$value\""
        }
    }
    foreach name [dict keys $parameters] {
        if {$name ni $names} {
            return -code error "unknown parameter $name"
        }
    }
}

# one "name value" a line, blank lines and # comments allowed
proc calibrate::read_parameters {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            return -code error "$path:$number: expected a name and a value, got \"$line\""
        }
        lassign $fields name value
        if {[dict exists $parameters $name]} {
            return -code error "$path:$number: parameter $name given twice"
        }
        dict set parameters $name $value
    }
    check_parameters $parameters
    return $parameters
}

proc calibrate::write_parameters {path parameters} {
    variable names
    check_parameters $parameters
    set channel [open $path w]
    foreach name $names {
        puts $channel "$name [dict get $parameters $name]"
    }
    close $channel
}

# Every line of the harness must be known. The trims and each of the count
# codes appear exactly once, so a harness that stopped early, printed twice or
# printed a garbled value is an error.
proc calibrate::parse {text count} {
    set required [list trim_coarse trim_pedestal trim_flag]
    for {set k 0} {$k < $count} {incr k} {
        lappend required code_$k
    }
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([a-z_0-9]+) =(.*)$} $line -> name value]} {
            return -code error "unexpected line from the harness: \"$line\""
        }
        if {$name ni $required && $name ne "calibration_cycles"} {
            return -code error "unexpected figure from the harness: \"$line\""
        }
        set value [string trim $value]
        if {![regexp {^[0-9]+$} $value]} {
            return -code error "garbled value of $name: \"$value\""
        }
        if {[dict exists $result $name]} {
            return -code error "the harness printed $name twice"
        }
        dict set result $name [scan $value %d]
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            return -code error "the harness printed no $name"
        }
    }
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        lappend codes [dict get $result code_$k]
        dict unset result code_$k
    }
    dict set result codes $codes
    return $result
}

# Options: -no_calibration converts with the reset trims, and -dark_target N
# sets the sequencer's DARK_CODE_TARGET. Without it the RTL's default stands.
proc calibrate::run {folder parameters drops args} {
    variable root
    variable number_pattern
    variable vvp_timeout

    set calibration 1
    set dark_target ""
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            -no_calibration { set calibration 0 }
            -dark_target {
                if {[llength $args] == 0} {
                    return -code error "-dark_target needs a value"
                }
                set args [lassign $args dark_target]
                if {![regexp {^[0-9]+$} $dark_target]} {
                    return -code error "-dark_target is not a code: \"$dark_target\""
                }
            }
            default { return -code error "unknown option $option" }
        }
    }
    if {[llength $drops] == 0} {
        return -code error "no drops given"
    }
    foreach drop $drops {
        if {![regexp $number_pattern $drop]} {
            return -code error "drop is not a number: \"$drop\""
        }
    }

    file mkdir $folder
    set parameter_file [file join $folder model.params]
    write_parameters $parameter_file $parameters

    set sequencer [file join $root rtl acacolumnsar_seq.sv]
    set defines {}
    if {$dark_target ne ""} {
        lappend defines -DDARK_CODE_TARGET=$dark_target
    }

    # a warning is an error, so iverilog must print nothing
    set image [file join $folder calibration_tb.vvp]
    set status [catch {
        exec iverilog -g2012 -Wall {*}$defines -o $image -s calibration_tb $sequencer \
            [file join $root model acacolumnsar_model.sv] [file join $root model calibration_tb.sv] 2>@1
    } output]
    if {$status != 0 || [string trim $output] ne ""} {
        return -code error "iverilog failed or warned:\n$output"
    }

    set plusargs [list +params=$parameter_file +drops=[join $drops ,]]
    if {!$calibration} {
        lappend plusargs +no_calibration
    }
    set status [catch {exec timeout $vvp_timeout vvp -n $image {*}$plusargs 2>@1} output]
    set channel [open [file join $folder calibration.log] w]
    puts -nonewline $channel $output
    close $channel
    if {$status != 0} {
        return -code error "vvp failed:\n$output"
    }
    return [parse $output [llength $drops]]
}
