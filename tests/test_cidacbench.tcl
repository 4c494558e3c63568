source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root scripts spicelog.tcl]
source [file join $harness::root scripts cidacbench.tcl]

set cases [file join $harness::root tests cases]
set names {window xd_reset xd_min vb_pd_idle}
for {set slot 4} {$slot <= 69} {incr slot} {
    lappend names v$slot
}
set known [spicelog::read_log [file join $cases cidac_known.log] $names]

# known answer: units of 0.5 mV each way, a 64 pull-down 0.2 unit short, coarse steps of
# 56 mV at code 64 (one 0.112 mV long), 49 mV at code 0 (one 0.049 mV long), 63 mV at 127
set figures [cidacbench::figures $known]
set coarse_mid [expr {(7 * 56e-3 + 56.112e-3) / 8}]
set coarse_low [expr {(7 * 49e-3 + 49.049e-3) / 8}]
foreach {name expected tolerance} [list \
        lsb_uv 500 1e-3 \
        pd1_units 1 1e-5 pu1_units 1 1e-5 \
        pd2_units 2 1e-4 pd64_units 63.8 1e-4 pu64_units 64.1 1e-4 \
        fine_weight_error_units 0.2 1e-4 \
        coarse_lsb [expr {$coarse_mid / 0.5e-3}] 1e-3 \
        coarse_spread_pct 0.2 1e-4 \
        coarse_trim_low_pct [expr {100 * ($coarse_low / $coarse_mid - 1)}] 1e-4 \
        coarse_trim_high_pct [expr {100 * (63e-3 / $coarse_mid - 1)}] 1e-4 \
        pedestal_lsb 120 1e-3 \
        pedestal_code_lsb [expr {20.0 / 127 / 0.5}] 1e-5 \
        pu_pd_error_pct 2.0 1e-4 \
        pu_pd_unit_error_pct 0 1e-4 \
        xd_swing_mv 600 1e-6 \
        xd_floor_margin_mv 150 1e-6 \
        lift112_units 112 1e-3 \
        antipedestal56_units 56 1e-3 \
        window_ns 180 1e-6] {
    harness::expect_near known_$name [dict get $figures $name] $expected $tolerance
}
harness::expect_equal every_figure [llength [dict keys $figures]] 29

# the largest coarse spread wins whichever trim code has it
set swapped $known
foreach {slot value} {39 -56e-3 50 -49.112e-3} {
    dict set swapped v$slot [expr {[dict get $swapped v[expr {$slot - 1}]] + $value}]
    for {set next [expr {$slot + 1}]} {$next <= [expr {$slot < 44 ? 43 : 54}]} {incr next} {
        dict set swapped v$next [expr {[dict get $swapped v[expr {$next - 1}]] - ($slot < 44 ? 56e-3 : 49e-3)}]
    }
}
harness::expect_near spread_other_code [dict get [cidacbench::figures $swapped] coarse_spread_pct] \
    [expr {100 * 0.112 / 49}] 1e-4

# the worst fine weight, in both orders
harness::expect_near weight_worst_pd \
    [cidacbench::fine_weight_error {pd1_units 1 pd2_units 2 pd4_units 4 pd8_units 8 pd16_units 16
        pd32_units 32 pd64_units 63.7 pu1_units 1 pu2_units 2.05 pu4_units 4 pu8_units 8
        pu16_units 16 pu32_units 32 pu64_units 64}] 0.3 1e-9
harness::expect_near weight_worst_pu \
    [cidacbench::fine_weight_error {pd1_units 1 pd2_units 2.05 pd4_units 4 pd8_units 8 pd16_units 16
        pd32_units 32 pd64_units 64 pu1_units 1 pu2_units 2 pu4_units 4 pu8_units 8
        pu16_units 16 pu32_units 32 pu64_units 63.7}] 0.3 1e-9
harness::expect_near weight_worst_unit \
    [cidacbench::fine_weight_error {pd1_units 1.12 pd2_units 2 pd4_units 4 pd8_units 8 pd16_units 16
        pd32_units 32 pd64_units 64 pu1_units 0.88 pu2_units 2 pu4_units 4 pu8_units 8
        pu16_units 16 pu32_units 32 pu64_units 63.95}] 0.12 1e-9

# window-delay shift: a unit 0.05 % larger and a 32 cell 0.02 % smaller, then reversed
set front {v4 1.0 v5 0.9995 v6 1.0 v7 0.984 v8 1.0}
set unit_moved {v4 1.0 v5 0.99949975 v6 1.0 v7 0.984 v8 1.0}
set cell_moved {v4 1.0 v5 0.9995 v6 1.0 v7 0.9840032 v8 1.0}
harness::expect_near shift_none [cidacbench::front_shift $front $front] 0 1e-9
harness::expect_near shift_unit [cidacbench::front_shift $front $unit_moved] 0.05 1e-4
harness::expect_near shift_cell [cidacbench::front_shift $front $cell_moved] 0.02 1e-4
harness::expect_near shift_reversed [cidacbench::front_shift $unit_moved $front] 0.05 1e-4
# pu1 moves with v6 against v5, so the pull-up unit is checked as well
harness::expect_near shift_pull_up [cidacbench::front_shift $front {v4 1.0 v5 0.9995 v6 1.0000005 v7 0.984 v8 1.0}] 0.1 1e-4

# line-impedance weights, from two different first slots
set weights [cidacbench::line_weights {v4 1.0 v5 0.9995 v6 1.0 v7 0.968 v8 1.0005} 5]
harness::expect_near line_pd64 [dict get $weights pd64_units] 64 1e-6
harness::expect_near line_pu64 [dict get $weights pu64_units] 65 1e-6
set weights [cidacbench::line_weights {v75 0.2 v76 0.1995 v77 0.2 v78 0.16816 v79 0.2} 76]
harness::expect_near line_later_pd64 [dict get $weights pd64_units] 63.68 1e-6
harness::expect_near line_later_pu64 [dict get $weights pu64_units] 63.68 1e-6
harness::expect_error line_unit_not_positive {cidacbench::line_weights {v4 1.0 v5 1.0 v6 1.0 v7 0.968 v8 1.0} 5} {unit step is not positive}
harness::expect_error line_missing {cidacbench::line_weights {v4 1.0 v5 0.9995 v6 1.0} 5} {v7 is missing}

# window start through the delay devices
set column ".subckt column a b\nxws a win_start 0 inv\nxwin win_start vbn win vdda_win_sw vssa inject_window\n.ends column"
harness::expect_equal delay_known [cidacbench::delayed_window $column "xdl win_start win_start_late delay"] \
    ".subckt column a b\nxws a win_start 0 inv\nxwin win_start_late vbn win vdda_win_sw vssa inject_window\nxdl win_start win_start_late delay\n.ends column"

# missing and garbled inputs fail
set missing [dict remove $known v31]
harness::expect_error missing_slot {cidacbench::figures $missing} {v31 is missing}
set garbled [dict replace $known xd_min abc]
harness::expect_error garbled_value {cidacbench::figures $garbled} {xd_min is not a number}
harness::expect_error missing_window {cidacbench::figures [dict remove $known window]} {window is missing}
set flat $known
for {set slot 13} {$slot <= 20} {incr slot} {
    dict set flat v$slot [dict get $known v12]
}
harness::expect_error unit_not_positive {cidacbench::figures $flat} {unit step is not positive}
harness::expect_error log_missing_slot {
    spicelog::figures "v4 = 1.0\nv5 = 0.9995\n" {v4 v5 v6}
} {v6 is missing}
harness::expect_error weight_missing {
    cidacbench::fine_weight_error {pd1_units 1 pd2_units 2}
} {pd4_units is missing}
harness::expect_error weight_garbled {
    cidacbench::fine_weight_error {pd1_units 1 pd2_units 2 pd4_units x4 pd8_units 8 pd16_units 16
        pd32_units 32 pd64_units 64 pu1_units 1 pu2_units 2 pu4_units 4 pu8_units 8
        pu16_units 16 pu32_units 32 pu64_units 64}
} {pd4_units is not a number}
harness::expect_error shift_zero_reference {cidacbench::front_shift {v4 1.0 v5 1.0 v6 1.0 v7 0.984 v8 1.0} $front} {pd1 of the reference}
harness::expect_error shift_missing {cidacbench::front_shift $front {v4 1.0 v5 0.9995 v6 1.0 v7 0.984}} {v8 is missing}
harness::expect_error delay_no_window {cidacbench::delayed_window ".subckt column a\n.ends column" x} {0 window instances}
harness::expect_error delay_no_ends {
    cidacbench::delayed_window "xwin win_start vbn win vdda vssa inject_window\n" x
} {0 ends}

harness::finish
