# deck edits and figures of the cidac bench, which runs the c-ciDAC inside the column
# subcircuit; in_dac is read at the end of each slot as vN (N in us)

namespace eval cidacbench {
    variable fine_weights {1 2 4 8 16 32 64}
}

proc cidacbench::value {run name} {
    if {![dict exists $run $name]} {
        return -code error "$name is missing"
    }
    set value [dict get $run $name]
    if {![string is double -strict $value]} {
        return -code error "$name is not a number: \"$value\""
    }
    return $value
}

# in_dac step of a firing in slot n, positive for the polarity that fired
proc cidacbench::down {run slot} {
    return [expr {[value $run v[expr {$slot - 1}]] - [value $run v$slot]}]
}

proc cidacbench::up {run slot} {
    return [expr {[value $run v$slot] - [value $run v[expr {$slot - 1}]]}]
}

# Every cidac deck fires the same front after the xu lift: pull-down and pull-up units in
# slots 5 and 6, pull-down and pull-up 32 in slots 7 and 8
proc cidacbench::front {run} {
    return [dict create pd1 [down $run 5] pu1 [up $run 6] pd32 [down $run 7] pu32 [up $run 8]]
}

# pedestal in the given slot and eight coarse steps in the slots after it
proc cidacbench::coarse {run first} {
    set steps {}
    for {set slot [expr {$first + 1}]} {$slot <= $first + 8} {incr slot} {
        lappend steps [down $run $slot]
    }
    set step [lindex $steps 0]
    if {$step <= 0} {
        return -code error "the first coarse step is not a pull-down ($step V)"
    }
    set spread 0.0
    foreach other $steps {
        set spread [expr {max($spread, 100.0 * abs($other - $step) / $step)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$steps] / 8.0}]
    return [dict create pedestal [down $run $first] mean $mean spread $spread]
}

# Figures of the bench's main run. After the front the nodes are reset, and the run fires
# the pull-up groups 64+32+16 (slot 11) and 32+16+8 (slot 12), four units each way
# alternating (slots 13 to 20) and each weight 2 to 64 down and up (slots 21 to 32). Then,
# each after a reset of xc, xd and in_dac, come the pedestal and eight coarse steps at trim
# codes 64 (slot 35), 0 (46) and 127 (57). The code-127 part goes on with the fine
# pull-downs 1 to 32 and then 32 and 2 (slots 66 and 67), for the lowest xd (xd_min
# against xd_reset and vb_pd_idle).
proc cidacbench::figures {run} {
    variable fine_weights
    set front [front $run]
    set pd_steps {}
    set pu_steps {}
    for {set slot 13} {$slot <= 19} {incr slot 2} {
        lappend pd_steps [down $run $slot]
        lappend pu_steps [up $run [expr {$slot + 1}]]
    }
    set pd_unit [expr {[tcl::mathop::+ {*}$pd_steps] / 4.0}]
    set pu_unit [expr {[tcl::mathop::+ {*}$pu_steps] / 4.0}]
    if {$pd_unit <= 0 || $pu_unit <= 0} {
        return -code error "a unit step is not positive (pull-down $pd_unit V, pull-up $pu_unit V)"
    }
    set lsb [expr {($pd_unit + $pu_unit) / 2.0}]

    set codes [dict create]
    foreach {code first} {64 35 0 46 127 57} {
        dict set codes $code [coarse $run $first]
    }
    set coarse_mid [dict get $codes 64 mean]
    set spread 0.0
    foreach code {0 64 127} {
        set spread [expr {max($spread, [dict get $codes $code spread])}]
    }
    set xd_min [value $run xd_min]

    set figures [dict create]
    dict set figures xd_floor_margin_mv [expr {1000.0 * ($xd_min - [value $run vb_pd_idle])}]
    dict set figures lsb_uv [expr {1e6 * $lsb}]
    dict set figures coarse_lsb [expr {$coarse_mid / $lsb}]
    dict set figures coarse_spread_pct $spread
    dict set figures coarse_trim_low_pct [expr {100.0 * ([dict get $codes 0 mean] / $coarse_mid - 1)}]
    dict set figures coarse_trim_high_pct [expr {100.0 * ([dict get $codes 127 mean] / $coarse_mid - 1)}]
    dict set figures pedestal_lsb [expr {[dict get $codes 64 pedestal] / $lsb}]
    dict set figures pedestal_code_lsb \
        [expr {([dict get $codes 127 pedestal] - [dict get $codes 0 pedestal]) / 127.0 / $lsb}]
    dict set figures pu_pd_error_pct [expr {100.0 * ([dict get $front pu32] / [dict get $front pd32] - 1)}]
    dict set figures pu_pd_unit_error_pct [expr {100.0 * ($pu_unit / $pd_unit - 1)}]
    dict set figures xd_swing_mv [expr {1000.0 * ([value $run xd_reset] - $xd_min)}]

    # the unit cells against the LSB, weights 2 to 64 against their own polarity's unit
    dict set figures pd1_units [expr {$pd_unit / $lsb}]
    set slot 21
    foreach weight [lrange $fine_weights 1 end] {
        dict set figures pd${weight}_units [expr {[down $run $slot] / $pd_unit}]
        incr slot 2
    }
    dict set figures pu1_units [expr {$pu_unit / $lsb}]
    set slot 22
    foreach weight [lrange $fine_weights 1 end] {
        dict set figures pu${weight}_units [expr {[up $run $slot] / $pu_unit}]
        incr slot 2
    }
    dict set figures lift112_units [expr {[up $run 11] / $pu_unit}]
    dict set figures antipedestal56_units [expr {[up $run 12] / $pu_unit}]
    dict set figures window_ns [expr {1e9 * [value $run window]}]
    dict set figures fine_weight_error_units [fine_weight_error $figures]
    return $figures
}

# largest distance of a fine weight (pdN_units, puN_units) from its nominal multiple
proc cidacbench::fine_weight_error {figures} {
    variable fine_weights
    set worst 0.0
    foreach polarity {pd pu} {
        foreach weight $fine_weights {
            set units [value $figures ${polarity}${weight}_units]
            set worst [expr {max($worst, abs($units - $weight))}]
        }
    }
    return $worst
}

# largest relative move (%) of the front's four charges from one run to another
proc cidacbench::front_shift {reference other} {
    set before [front $reference]
    set after [front $other]
    set worst 0.0
    foreach name {pd1 pu1 pd32 pu32} {
        set charge [dict get $before $name]
        if {$charge <= 0} {
            return -code error "$name of the reference run is not positive ($charge V)"
        }
        set worst [expr {max($worst, 100.0 * abs([dict get $after $name] / $charge - 1))}]
    }
    return $worst
}

# a line-impedance section fires the pull-down and pull-up units and then the 64 cells,
# from the given slot on
proc cidacbench::line_weights {run first} {
    set pd_unit [down $run $first]
    set pu_unit [up $run [expr {$first + 1}]]
    if {$pd_unit <= 0 || $pu_unit <= 0} {
        return -code error "a unit step is not positive (pull-down $pd_unit V, pull-up $pu_unit V)"
    }
    return [dict create pd64_units [expr {[down $run [expr {$first + 2}]] / $pd_unit}] \
                pu64_units [expr {[up $run [expr {$first + 3}]] / $pu_unit}]]
}

# The column with its window start delayed further: the start node feeds the window
# through the given devices, which take win_start to win_start_late.
proc cidacbench::delayed_window {text devices} {
    set count [regsub -all -line {^(xwin\s+)win_start(\s+vbn\s+win\s)} $text {\1win_start_late\2} text]
    if {$count != 1} {
        return -code error "the column has $count window instances started by win_start, not one"
    }
    set lines [split $text \n]
    set ends [lsearch -all -regexp $lines {^\.ends column\s*$}]
    if {[llength $ends] != 1} {
        return -code error "the column subcircuit has [llength $ends] ends, not one"
    }
    return [join [linsert $lines [lindex $ends 0] {*}[split $devices \n]] \n]
}
