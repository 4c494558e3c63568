source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root scripts replay.tcl]

set cases [file join $harness::root tests cases]
set build [file join $harness::root build replay_test]
file delete -force $build
file mkdir $build

# the record is a waveform, so it is made here from the cosimulation deck, not committed
set good [file join $build replay_good.vcd]
if {[catch {exec tclsh [file join $harness::root tests cosim make_replay_case.tcl] $good 2>@1} message]} {
    harness::fail make_record $message
}
set clean_log [file join $cases replay_clean.log]
set stop 72000000

proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of the good record with one edit, which must apply exactly once
proc planted {name from to} {
    global build good
    set text [read_case $good]
    set first [string first $from $text]
    if {$first < 0 || [string first $from $text [expr {$first + 1}]] >= 0} {
        return -code error "planted $name: the edit does not match exactly once"
    }
    set path [file join $build $name.vcd]
    set channel [open $path w]
    puts -nonewline $channel [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
    close $channel
    return $path
}

proc replay_case {name path args} {
    global build clean_log stop
    set trims {69 1}
    if {[llength $args] > 0} {
        set trims $args
    }
    return [replay::check [file join $build $name] $path $clean_log {*}$trims $stop]
}

proc expect_mismatches {name path count} {
    if {[catch {replay_case $name $path} result]} {
        harness::fail $name "replay failed: $result"
        return
    }
    harness::expect_equal $name [dict get $result replay_mismatches] $count
}

# known answer: wake-up and one conversion of the cosimulation deck
if {[catch {replay_case good $good} result]} {
    harness::fail good $result
} else {
    harness::expect_equal good_mismatches [dict get $result replay_mismatches] 0
    harness::expect_equal good_input_events [dict get $result replay_input_events] 219
    harness::expect_equal good_output_edges [dict get $result replay_output_edges] 182
    harness::expect_near good_largest_shift [dict get $result replay_largest_shift_ns] 0.001 0.001
    harness::expect_equal good_reversals [dict get $result time_reversals] 0
}
harness::expect_equal reversal_count [replay::count_reversals [file join $cases replay_reversal.log]] 2

# planted output faults: az_n rises 5 ns late, 0.5 ns late (within the tolerance), busy never rises
set late [planted az_late "#2205500\n1+\n12\n" "#2205500\n12\n#2210500\n1+\n"]
if {[catch {replay_case az_late $late} result]} {
    harness::fail az_late $result
} else {
    harness::expect_equal az_late [dict get $result replay_mismatches] 1
    harness::expect_near az_late_shift [dict get $result replay_largest_shift_ns] 5.0 0.002
}
set slight [planted az_slight "#2205500\n1+\n12\n" "#2205500\n12\n#2206000\n1+\n"]
if {[catch {replay_case az_slight $slight} result]} {
    harness::fail az_slight $result
} else {
    harness::expect_equal az_slight [dict get $result replay_mismatches] 0
    harness::expect_near az_slight_shift [dict get $result replay_largest_shift_ns] 0.5 0.002
}
expect_mismatches busy_flipped [planted busy_flipped "#4505499\n0+\n02\n16\n" "#4505499\n0+\n02\n06\n"] 2

# the replay follows the recorded inputs, so a lost rst_n rise or other trims must show
if {[catch {replay_case no_reset [planted no_reset "#2204500\n1\"\n" ""]} result]} {
    harness::fail no_reset $result
} elseif {[dict get $result replay_mismatches] > 0} {
    harness::pass no_reset
} else {
    harness::fail no_reset "no mismatch found"
}
if {[catch {replay_case other_trims $good 64 64} result]} {
    harness::fail other_trims $result
} else {
    harness::expect_equal other_trims [dict get $result replay_mismatches] 4
}

# the command line exits 1 with the mismatch on stderr
set status [catch {exec tclsh [file join $harness::root scripts replay.tcl] [file join $build command] \
    $late $clean_log 69 1 $stop} output]
if {$status == 0} {
    harness::fail command_mismatch "exit status 0"
} elseif {![regexp {replay_mismatches = 1} $output] || ![regexp {az_n_d: record has 1} $output]} {
    harness::fail command_mismatch "unexpected output: $output"
} else {
    harness::pass command_mismatch
}

# records that cannot be used
set empty [file join $build empty.vcd]
close [open $empty w]
set lines [split [read_case $good] \n]
set truncated [file join $build truncated.vcd]
set channel [open $truncated w]
puts $channel [join [lrange $lines 0 199] \n]
close $channel
harness::expect_error missing_record {replay_case missing [file join $build no_such.vcd]} {cannot read}
harness::expect_error empty_record {replay_case empty $empty} {ends in its header}
harness::expect_error truncated_record {replay_case truncated $truncated} {record ends before 72.0 us}
harness::expect_error garbled_time {replay_case garbled_time [planted garbled_time "#2504500\n" "#25O4500\n"]} \
    {not a record line: "#25O4500"}
harness::expect_error garbled_value {replay_case garbled_value [planted garbled_value "#2205500\n1+\n" "#2205500\n1+3\n"]} \
    {unknown identifier \+3}
harness::expect_error lacking_output {replay_case lacking [planted lacking " busy_d \$end" " busy \$end"]} \
    {record lacks busy_d}
harness::expect_error missing_log {replay::check [file join $build no_log] $good [file join $build no_such.log] 69 1 $stop} \
    {cannot read}

# a replay that cannot run
harness::expect_error bad_trim {replay_case bad_trim $good 69 x} {trim_p is not a trim code}
set saved $replay::root
set replay::root [file join $build no_such_root]
harness::expect_error no_rtl {replay_case no_rtl $good} {iverilog failed}
set replay::root $saved

harness::finish
