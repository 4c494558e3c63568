source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root scripts spicelog.tcl]

set cases [file join $harness::root tests cases]
set good [file join $cases spicelog_good.log]
set failed [file join $cases spicelog_failed.log]

# values
set figures [spicelog::read_log $good {fit energy dn_delay_rise first_code netlist_ok}]
harness::expect_near fit_value [dict get $figures fit] 1.234 1e-12
harness::expect_near meas_value [dict get $figures energy] 0.5913778 1e-12
harness::expect_near meas_not_prefix [dict get [spicelog::read_log $good energy_total] energy_total] 9.0 0
harness::expect_near trig_targ_value [dict get $figures dn_delay_rise] 3.5e-9 1e-21
harness::expect_near echo_value [dict get $figures first_code] 42 0
harness::expect_near at_value [dict get $figures netlist_ok] 1.0 0
harness::expect_equal only_requested [lsort [dict keys $figures]] \
    [lsort {fit energy dn_delay_rise first_code netlist_ok}]
harness::expect_near upper_case_name [dict get [spicelog::read_log $good {OFFSET}] OFFSET] 7 0

# a name printed twice keeps its last value, in either order
harness::expect_near last_value [dict get [spicelog::read_log $good drop] drop] 0.03125 1e-15
harness::expect_near last_value_reversed \
    [dict get [spicelog::figures "drop = 3.125000e-02\ndrop = -2.500000e-04\n" drop] drop] -2.5e-4 1e-15

# failures
harness::expect_error missing {spicelog::read_log $good {fit power}} {power is missing}
harness::expect_error missing_prefix {spicelog::read_log $good {ener}} {ener is missing}
harness::expect_error netlist_meas_failed {spicelog::read_log $failed {netlist_bad}} {netlist_bad failed}
harness::expect_error failed_after_value {spicelog::read_log $failed {settle}} {settle failed}
harness::expect_error error_line_before_value {spicelog::read_log $failed {peak}} {peak failed}
harness::expect_error empty_value {spicelog::read_log $failed {first_code}} {first_code is not a number}
harness::expect_error nan_value {spicelog::read_log $failed {gain}} {gain is not a number}
harness::expect_error hex_value {spicelog::read_log $failed {slope}} {slope is not a number}
harness::expect_error garbled_value {spicelog::read_log $failed {ratio}} {ratio is not a number}
harness::expect_error failed_value {spicelog::read_log $failed {hold}} {hold is not a number}
harness::expect_error one_bad_of_many {spicelog::read_log $good {fit energy power}} {power is missing}
harness::expect_error empty_log {spicelog::figures "" {fit}} {fit is missing}
harness::expect_error missing_file {spicelog::read_log [file join $cases no_such.log] {fit}} {no such file}

# command line
set script [file join $harness::root scripts spicelog.tcl]
set status [catch {exec tclsh $script $good fit first_code 2>@1} output]
harness::expect_equal command_status $status 0
harness::expect_equal command_output [string trim $output] "fit = 1.234\nfirst_code = 42.0"
set status [catch {exec tclsh $script $failed settle 2>@1} output]
harness::expect_equal command_failure_status $status 1

harness::finish
