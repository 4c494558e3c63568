namespace eval replay {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # d_cosim ports in bit order: din[0] to din[8], control[0] to control[31], status[0] to status[15]
    variable input_names {clk_d rst_n_d pd_d start_d mode0_d mode1_d dec_d scan_in_d scan_en_d}
    variable output_names {}
    foreach name {sample_n az_n rst_cd_n rst_u_n rst_cs_n dn inj0 inj1 inj2 inj3 inj4 inj5 inj6
                  inj_c inj_p en_amp_n clk_cmp pd_a tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6
                  code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
                  code_valid busy trim_flag scan_out row_rst row_tx} {
        lappend output_names ${name}_d
    }

    # d_cosim puts every output change its delay parameter (1 ns unless the model sets it)
    # after the Icarus time of the change.
    variable cosim_delay_ps 1000

    # A clean replay agrees within 2 ps, because the record truncates times to 1 ps and
    # the shim rounds ngspice's time to Icarus ticks. A shim that is behind takes an input
    # late by up to the reversal, and every output of that input moves with it. Shifts up
    # to 1 ns are accepted. That is below the delay and ramp with which the bridges stand
    # in for gate delays, and edges from different clock edges are half a cycle apart. A
    # changed value fails at any shift.
    variable tolerance_ps 1000

    variable clock_period_ps 1000000
    variable vvp_timeout 600
}

proc replay::read_file {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Reads an eprvcd record. Returns a dict: scale_ps, initial (name -> value) and
# changes (name -> list of time_ps value, one value a time, changes only).
proc replay::parse_record {text} {
    set units {fs 0.001 ps 1 ns 1000 us 1000000}
    set names [dict create]
    set initial [dict create]
    set raw [dict create]
    set scale ""
    set state header
    set dumping 0
    set time -1
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        switch -- $state {
            comment {
                if {[regexp {\$end$} $line]} {
                    set state header
                }
            }
            header {
                if {[regexp {^\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end$} $line -> id name]} {
                    if {[dict exists $names $id]} {
                        return -code error "line $number: identifier $id used twice"
                    }
                    dict for {other used} $names {
                        if {$used eq $name} {
                            return -code error "line $number: $name recorded twice"
                        }
                    }
                    dict set names $id $name
                } elseif {[regexp {^\$timescale\s+(1|10|100)\s*(fs|ps|ns|us)\s+\$end$} $line -> count unit]} {
                    set scale [expr {$count * [dict get $units $unit]}]
                } elseif {[regexp {^\$enddefinitions\s+\$end$} $line]} {
                    set state body
                } elseif {[regexp {^\$(date|version|comment)\M} $line -> keyword]} {
                    if {$keyword eq "comment" && ![regexp {\$end$} $line]} {
                        set state comment
                    }
                } else {
                    return -code error "line $number: not a record header line: \"$line\""
                }
            }
            body {
                if {[regexp {^#([0-9]+)$} $line -> value]} {
                    if {$value < $time} {
                        return -code error "line $number: time $value goes back"
                    }
                    set time $value
                } elseif {$line eq "\$dumpvars"} {
                    set dumping 1
                } elseif {$line eq "\$end" && $dumping} {
                    set dumping 0
                } elseif {[regexp {^([01xzXZ])(\S+)$} $line -> value id]} {
                    if {![dict exists $names $id]} {
                        return -code error "line $number: unknown identifier $id"
                    }
                    set name [dict get $names $id]
                    set value [string tolower $value]
                    if {$dumping} {
                        dict set initial $name $value
                    } elseif {$time < 0} {
                        return -code error "line $number: change before any time"
                    } else {
                        dict lappend raw $name $time $value
                    }
                } else {
                    return -code error "line $number: not a record line: \"$line\""
                }
            }
        }
    }
    if {$state ne "body"} {
        return -code error "record ends in its header"
    }
    if {$scale eq ""} {
        return -code error "record has no time scale"
    }

    set changes [dict create]
    dict for {id name} $names {
        if {![dict exists $initial $name]} {
            return -code error "$name has no initial value"
        }
        set previous [dict get $initial $name]
        set list {}
        set pending {}
        if {[dict exists $raw $name]} {
            set events [dict get $raw $name]
        } else {
            set events {}
        }
        # the record can hold several values of one node at one time, and the last one stands
        foreach {time value} [concat $events {-1 end}] {
            if {[llength $pending] > 0 && $time != [lindex $pending 0]} {
                lassign $pending pending_time pending_value
                if {$pending_value ne $previous} {
                    lappend list [expr {$pending_time * $scale}] $pending_value
                    set previous $pending_value
                }
            }
            set pending [list $time $value]
        }
        dict set changes $name $list
    }
    return [dict create scale_ps $scale initial $initial changes $changes]
}

# Input events of the replay: one "time_ps din" line for time 0 and every later change,
# din written from bit 8 down.
proc replay::input_lines {record} {
    variable input_names
    set initial [dict get $record initial]
    set changes [dict get $record changes]
    set bits {}
    set times [dict create 0 {}]
    foreach name $input_names {
        lappend bits [dict get $initial $name]
        foreach {time value} [dict get $changes $name] {
            dict lappend times [expr {round($time)}] $name $value
        }
    }
    set lines {}
    foreach time [lsort -integer [dict keys $times]] {
        foreach {name value} [dict get $times $time] {
            lset bits [lsearch -exact $input_names $name] $value
        }
        lappend lines "$time [join [lreverse $bits] {}]"
    }
    return $lines
}

# Runs the sequencer RTL in Icarus on the input events and returns its output
# changes as a dict name -> list of time_ps value, with the d_cosim delay added.
proc replay::simulate {folder lines trim_c trim_p stop_ps} {
    variable root
    variable output_names
    variable cosim_delay_ps
    variable vvp_timeout

    file mkdir $folder
    set inputs [file join $folder replay_inputs.txt]
    set channel [open $inputs w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    # a warning is an error, so iverilog must print nothing
    set image [file join $folder replay.vvp]
    set status [catch {
        exec iverilog -g2012 -Wall -o $image -s replay_tb \
            -P replay_tb.TRIM_C_INIT=$trim_c -P replay_tb.TRIM_P_INIT=$trim_p \
            [file join $root rtl acacolumnsar_seq.sv] [file join $root rtl acacolumnsar_cosim.sv] \
            [file join $root scripts replay_tb.sv] 2>@1
    } output]
    if {$status != 0 || [string trim $output] ne ""} {
        return -code error "iverilog failed or warned:\n$output"
    }

    set status [catch {exec timeout $vvp_timeout vvp -n $image +inputs=$inputs +stop=$stop_ps 2>@1} output]
    set channel [open [file join $folder replay.log] w]
    puts -nonewline $channel $output
    close $channel
    if {$status != 0} {
        return -code error "vvp failed:\n[string range $output 0 2000]"
    }

    set previous [lrepeat [llength $output_names] 0]
    set changes [dict create]
    foreach name $output_names {
        dict set changes $name {}
    }
    set finished 0
    set last_time -1
    set last_bits {}
    foreach line [concat [split $output \n] {{out -1 flush}}] {
        if {[regexp {^end ([0-9]+)$} $line -> time]} {
            set finished 1
            continue
        }
        if {[regexp {^out (-1) flush$} $line -> time]} {
            set bits {}
        } elseif {[regexp {^out ([0-9]+) ([01xz]{32}) ([01xz]{16})$} $line -> time control status]} {
            set bits [concat [lreverse [split $control {}]] [lreverse [split $status {}]]]
        } elseif {[string trim $line] eq ""} {
            continue
        } else {
            return -code error "replay printed an unexpected line: \"$line\""
        }
        # outputs printed more than once in a time step keep their last values
        if {$last_time >= 0 && $time != $last_time} {
            set index 0
            foreach name $output_names value $last_bits {
                if {$value ne [lindex $previous $index]} {
                    dict lappend changes $name [expr {$last_time + $cosim_delay_ps}] $value
                    lset previous $index $value
                }
                incr index
            }
        }
        set last_time $time
        set last_bits $bits
    }
    if {!$finished} {
        return -code error "replay did not reach its end:\n[string range $output end-2000 end]"
    }
    return $changes
}

proc replay::count_reversals {log} {
    return [regexp -all {time reversal \(} [read_file $log]]
}

# Replays a record and compares every output. Returns a dict of figures and the first
# mismatches. Errors on a record or replay that cannot be used.
proc replay::check {folder record_path log trim_c trim_p stop_ps} {
    variable input_names
    variable output_names
    variable tolerance_ps
    variable clock_period_ps

    foreach {name value} [list trim_c $trim_c trim_p $trim_p] {
        if {![regexp {^[0-9]+$} $value] || $value > 127} {
            return -code error "$name is not a trim code: \"$value\""
        }
    }
    if {![regexp {^[0-9]+$} $stop_ps] || $stop_ps <= $clock_period_ps} {
        return -code error "stop time is not a time in ps: \"$stop_ps\""
    }
    set reversals [count_reversals $log]
    set record [parse_record [read_file $record_path]]

    set changes [dict get $record changes]
    set missing {}
    foreach name [concat $input_names $output_names] {
        if {![dict exists $changes $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        return -code error "record lacks [join $missing {, }]"
    }
    set clock [dict get $changes clk_d]
    if {[llength $clock] == 0 || [lindex $clock end-1] < $stop_ps - $clock_period_ps} {
        return -code error "record ends before [expr {$stop_ps / 1e6}] us"
    }
    set input_count 0
    foreach name $input_names {
        if {[dict get $record initial $name] ni {0 1}} {
            return -code error "input $name starts unknown"
        }
        incr input_count [expr {[llength [dict get $changes $name]] / 2}]
    }

    set replayed [simulate $folder [input_lines $record] $trim_c $trim_p $stop_ps]

    # edges within one tolerance of the stop time may fall either side of it
    set limit [expr {$stop_ps - $tolerance_ps}]
    set edges 0
    set mismatches 0
    set largest 0.0
    set details {}
    foreach name $output_names {
        set recorded {}
        foreach {time value} [dict get $changes $name] {
            if {$time <= $limit} { lappend recorded $time $value }
        }
        set ours {}
        foreach {time value} [dict get $replayed $name] {
            if {$time <= $limit} { lappend ours $time $value }
        }
        incr edges [expr {[llength $recorded] / 2}]

        # d_cosim starts every output at 0
        if {[dict get $record initial $name] ne "0"} {
            incr mismatches
            lappend details "$name starts at [dict get $record initial $name]"
        }
        # Edges are taken in time order. Two edges of one value with no other edge of
        # their lists between them are one edge, shifted. Any other edge is unmatched.
        set count [expr {[llength $recorded] / 2}]
        set other_count [expr {[llength $ours] / 2}]
        set i 0
        set j 0
        while {$i < $count || $j < $other_count} {
            if {$i < $count && $j < $other_count} {
                lassign [lrange $recorded [expr {2 * $i}] [expr {2 * $i + 1}]] time value
                lassign [lrange $ours [expr {2 * $j}] [expr {2 * $j + 1}]] other_time other_value
                set next Inf
                if {$i + 1 < $count} { set next [lindex $recorded [expr {2 * $i + 2}]] }
                set other_next Inf
                if {$j + 1 < $other_count} { set other_next [lindex $ours [expr {2 * $j + 2}]] }
                if {$value eq $other_value && (($time <= $other_time && $next > $other_time)
                        || ($other_time < $time && $other_next > $time))} {
                    set shift [expr {abs($time - $other_time)}]
                    if {$shift > $largest} {
                        set largest $shift
                    }
                    if {$shift > $tolerance_ps} {
                        incr mismatches
                        lappend details [format "%s: record has %s at %.6f us, replay at %.6f us" \
                            $name $value [expr {$time / 1e6}] [expr {$other_time / 1e6}]]
                    }
                    incr i
                    incr j
                    continue
                }
                set record_first [expr {$time <= $other_time}]
            } else {
                set record_first [expr {$i < $count}]
            }
            incr mismatches
            if {$record_first} {
                lassign [lrange $recorded [expr {2 * $i}] [expr {2 * $i + 1}]] time value
                lappend details [format "%s: record has %s at %.6f us, replay has no such edge" \
                    $name $value [expr {$time / 1e6}]]
                incr i
            } else {
                lassign [lrange $ours [expr {2 * $j}] [expr {2 * $j + 1}]] other_time other_value
                lappend details [format "%s: replay has %s at %.6f us, record has no such edge" \
                    $name $other_value [expr {$other_time / 1e6}]]
                incr j
            }
        }
    }
    return [dict create time_reversals $reversals replay_input_events $input_count \
        replay_output_edges $edges replay_mismatches $mismatches \
        replay_largest_shift_ns [expr {$largest / 1000.0}] \
        replay_tolerance_ns [expr {$tolerance_ps / 1000.0}] details $details]
}

proc replay::report {result} {
    foreach name {time_reversals replay_input_events replay_output_edges replay_mismatches} {
        puts "$name = [dict get $result $name]"
    }
    puts [format "replay_largest_shift_ns = %.4f" [dict get $result replay_largest_shift_ns]]
    puts [format "replay_tolerance_ns = %.4f" [dict get $result replay_tolerance_ns]]
}

# command line: tclsh replay.tcl FOLDER RECORD LOG TRIM_C TRIM_P STOP_PS
proc replay::main {arguments} {
    if {[llength $arguments] != 6} {
        puts stderr "usage: tclsh replay.tcl FOLDER RECORD LOG TRIM_C TRIM_P STOP_PS"
        exit 2
    }
    if {[catch {check {*}$arguments} result]} {
        puts stderr "replay: $result"
        exit 1
    }
    report $result
    if {[dict get $result replay_mismatches] > 0} {
        puts stderr "replay: [dict get $result replay_mismatches] output edges differ from the replay"
        foreach line [lrange [dict get $result details] 0 9] {
            puts stderr "  $line"
        }
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    replay::main $::argv
}
