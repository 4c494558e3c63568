source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root scripts logicreport.tcl]
set cases [file join $harness::root tests cases]

proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set good [logicreport::figures [read_case [file join $cases logic_good.txt]]]
harness::expect_equal good_failures [dict get $good failures] 0
harness::expect_equal good_unknown [dict get $good unknown_outputs] 0
harness::expect_equal good_cycles [dict get $good conversion_cycles] 28

# unequal counts in both orders, so a swapped field shows
set mixed [logicreport::figures "failures = 3\nunknown_outputs = 7\nstart to code_valid: 41 cycles\n"]
harness::expect_equal mixed_failures [dict get $mixed failures] 3
harness::expect_equal mixed_unknown [dict get $mixed unknown_outputs] 7
harness::expect_equal mixed_cycles [dict get $mixed conversion_cycles] 41
set reversed [logicreport::figures "start to code_valid: 7 cycles\nunknown_outputs = 3\nfailures = 41\n"]
harness::expect_equal reversed_failures [dict get $reversed failures] 41
harness::expect_equal reversed_unknown [dict get $reversed unknown_outputs] 3
harness::expect_equal reversed_cycles [dict get $reversed conversion_cycles] 7

# a bench that stopped early, printed twice, or printed nothing must fail
harness::expect_error truncated {logicreport::figures [read_case [file join $cases logic_truncated.txt]]} {no unknown_outputs}
harness::expect_error repeated {logicreport::figures [read_case [file join $cases logic_repeated.txt]]} {failures 2 times}
harness::expect_error empty {logicreport::figures ""} {no failures}
harness::expect_error garbled {logicreport::figures "failures = none\nunknown_outputs = 0\nstart to code_valid: 28 cycles"} {no failures}

harness::finish
