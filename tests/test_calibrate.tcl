source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root scripts calibrate.tcl]
set cases [file join $harness::root tests cases]

proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set good [calibrate::parse [read_case [file join $cases calibrate_good.txt]] 4]
harness::expect_equal good_trim_coarse [dict get $good trim_coarse] 61
harness::expect_equal good_trim_pedestal [dict get $good trim_pedestal] 58
harness::expect_equal good_trim_flag [dict get $good trim_flag] 0
harness::expect_equal good_codes [dict get $good codes] {3 314 629 941}
harness::expect_equal good_cycles [dict get $good calibration_cycles] 2871

# codes come back in drop order whatever order they were printed in
set shuffled [calibrate::parse "code_1 = 7\ntrim_flag = 1\ncode_0 = 900\ntrim_pedestal = 0\ntrim_coarse = 127\n" 2]
harness::expect_equal shuffled_codes [dict get $shuffled codes] {900 7}
harness::expect_equal shuffled_flag [dict get $shuffled trim_flag] 1
harness::expect_equal shuffled_coarse [dict get $shuffled trim_coarse] 127

# a harness that stopped early, printed twice or printed a garbled value must fail
harness::expect_error missing {calibrate::parse [read_case [file join $cases calibrate_missing.txt]] 4} {no code_2}
harness::expect_error repeated {calibrate::parse [read_case [file join $cases calibrate_repeated.txt]] 4} {trim_coarse twice}
harness::expect_error garbled {calibrate::parse [read_case [file join $cases calibrate_garbled.txt]] 4} {garbled value of trim_pedestal}
harness::expect_error negative {calibrate::parse "trim_coarse = -1\ntrim_pedestal = 5\ntrim_flag = 0\ncode_0 = 3" 1} {garbled value of trim_coarse}
harness::expect_error empty_value {calibrate::parse "trim_coarse = \ntrim_pedestal = 5\ntrim_flag = 0\ncode_0 = 3" 1} {garbled value of trim_coarse}
harness::expect_error empty {calibrate::parse "" 1} {no trim_coarse}
harness::expect_error extra_code {calibrate::parse [read_case [file join $cases calibrate_good.txt]] 3} {unexpected figure}
harness::expect_error fatal_line {calibrate::parse "FATAL: model: no parameter file\ntrim_coarse = 1" 0} {unexpected line}

# parameter files
set typed [calibrate::read_parameters [file join $cases model_tt.params]]
harness::expect_equal typed_count [dict size $typed] [llength $calibrate::names]
harness::expect_equal typed_lsb [dict get $typed step_pd_unit_v] 495.524e-6
harness::expect_error parameter_missing {calibrate::check_parameters [dict remove $typed seed]} {seed is missing}
harness::expect_error parameter_unknown {calibrate::check_parameters [dict replace $typed gain 2]} {unknown parameter gain}
harness::expect_error parameter_garbled {calibrate::check_parameters [dict replace $typed alpha 0.9x]} {alpha is not a number}
harness::expect_error seed_real {calibrate::check_parameters [dict replace $typed seed 1.5]} {seed is not a number}

# runs of the model under the sequencer RTL; a failed compile or run fails the test
proc run_model {name parameters arguments} {
    set folder [file join $harness::root build calibrate $name]
    if {[catch {calibrate::run $folder $parameters {0.0 0.1631155 0.3268653 0.4893602} {*}$arguments} result]} {
        harness::fail $name $result
        return {}
    }
    return $result
}

set plain [run_model reset_trims $typed -no_calibration]
if {$plain ne ""} {
    harness::expect_equal reset_trims [list [dict get $plain trim_coarse] [dict get $plain trim_pedestal] [dict get $plain trim_flag]] {64 64 0}
    harness::expect_equal reset_trims_rising [expr {[dict get $plain codes] eq [lsort -integer -unique [dict get $plain codes]]}] 1
}

# The coarse trial differences two fine searches, so a planted comparator
# offset must not move the coarse trim by more than one code.
set coarse {}
foreach offset_lsb {-5 0 5} {
    set planted [dict replace $typed offset_v [expr {$offset_lsb * 495.4e-6}]]
    set result [run_model offset_$offset_lsb $planted {}]
    if {$result ne ""} {
        lappend coarse [dict get $result trim_coarse]
    }
}
if {[llength $coarse] == 3} {
    harness::expect_near offset_coarse_spread [expr {[tcl::mathfunc::max {*}$coarse] - [tcl::mathfunc::min {*}$coarse]}] 0 1
}

harness::finish
