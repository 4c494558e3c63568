source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root scripts characterize.tcl]

# A target of alpha 0.970 times 505 uV is 489.85 uV on in_dac. The pull-down
# steps 440 and 540 uV at 1.00 and 1.10 V put vb_pd at 1.04985 V; the pull-up
# steps 505 and 425 uV at drops of 1.25 and 1.15 V put the drop at 1.2310625 V.
set steps {pd_steps {440e-6 540e-6} pu_steps {505e-6 425e-6}}
set lines [characterize::bias_lines $steps 1.8]
harness::expect_near vb_pd_known [dict get $lines vb_pd] 1.04985 1e-9
harness::expect_near vb_pu_known [dict get $lines vb_pu] [expr {1.8 - 1.2310625}] 1e-9

# a stronger cell needs a lower line, in both polarities
set lines [characterize::bias_lines {pd_steps {540e-6 640e-6} pu_steps {605e-6 525e-6}} 1.8]
harness::expect_near vb_pd_stronger [dict get $lines vb_pd] 0.94985 1e-9
harness::expect_near vb_pu_stronger [dict get $lines vb_pu] [expr {1.8 - 1.1060625}] 1e-9

# the supply moves vb_pu, not vb_pd
set lines [characterize::bias_lines $steps 1.65]
harness::expect_near vb_pd_supply [dict get $lines vb_pd] 1.04985 1e-9
harness::expect_near vb_pu_supply [dict get $lines vb_pu] [expr {1.65 - 1.2310625}] 1e-9

# steps that do not grow with the line's drive cannot be interpolated
harness::expect_error pd_swapped {
    characterize::bias_lines {pd_steps {540e-6 440e-6} pu_steps {505e-6 425e-6}} 1.8
} {pull-down step does not grow}
harness::expect_error pu_swapped {
    characterize::bias_lines {pd_steps {440e-6 540e-6} pu_steps {425e-6 505e-6}} 1.8
} {pull-up step does not grow}
harness::expect_error pd_flat {
    characterize::bias_lines {pd_steps {440e-6 440e-6} pu_steps {505e-6 425e-6}} 1.8
} {pull-down step does not grow}
harness::expect_error missing_pu {
    characterize::bias_lines {pd_steps {440e-6 540e-6}} 1.8
} {pu_steps}
harness::expect_error garbled_step {
    characterize::bias_lines {pd_steps {440e-6 abc} pu_steps {505e-6 425e-6}} 1.8
} {}

# Closes timed at 196.2 and 198.9 ns give breakpoints from 170 to 220 ns, 5 ns apart: 25 ns
# before the earliest close and 20 ns after the latest, rounded outwards to the spacing
harness::expect_equal band_known [characterize::measured_band {196.2 198.9}] {170 220 5}
harness::expect_equal band_order [characterize::measured_band {198.9 196.2}] {170 220 5}
harness::expect_equal band_one [characterize::measured_band {180.0}] {155 200 5}
harness::expect_error band_empty {characterize::measured_band {}} {no window close}
harness::expect_error band_garbled {characterize::measured_band {196.2 late}} {}

# breakpoints at the band's times after each start (us), every start once, in order
set text [characterize::close_points {3 2 2} {170 180 5}]
set times [regexp -all -inline {[0-9.]+n} $text]
harness::expect_equal points_times $times {2170.0000n 2175.0000n 2180.0000n 3170.0000n 3175.0000n 3180.0000n}
harness::expect_equal points_source [lindex [split $text \n] 0] {vpace pace 0 pwl(0 0}
harness::expect_equal points_default [llength [regexp -all -inline {[0-9.]+n} [characterize::close_points {1}]]] 29

# every deck of the column subcircuit takes the static view of the trim shifters, which
# defines the block that the column instantiates, and every control, the trim bits too,
# reaches the column without an output cell
harness::expect_equal static_view_exists [file exists $characterize::static_trims] 1
set handle [open $characterize::static_trims r]
set view [read $handle]
close $handle
set handle [open [file join $harness::root spice column.spice] r]
set column [read $handle]
close $handle
harness::expect_equal static_view_defines [regexp -line {^\.subckt trim_shifters } $view] 1
harness::expect_equal column_uses_block [regexp -line {^\+ .* trim_shifters$} $column] 1
harness::expect_equal static_view_bits [regexp -all -line {^b(tc|tp)[0-6] } $view] 14
# the view's output inverters are the shifter cell's, at its sizes
set handle [open [file join $harness::root build netlist level_shifter.spice] r]
set cell [read $handle]
close $handle
foreach {device view_prefix} {XMOP1 xop XMON1 xon} {
    regexp -line "^$device out q_b \\S+ \\S+ (\\S+) (w=\\S+ l=\\S+)" $cell -> model size
    harness::expect_equal view_${view_prefix}_size \
        [llength [regexp -all -inline -line "^${view_prefix}_t\[cp\]\[0-6\] t\[cp\]\[0-6\] q_b_t\[cp\]\[0-6\] \\S+ \\S+ $model $size " $view]] 14
}
set folder [file join $harness::root build characterize_test]
file delete -force $folder
file mkdir $folder
set deck [open [file join $folder core.sp] w]
characterize::write_head $deck "core" header.spice cells.spice $harness::root
set waves [characterize::script {{5 inj5 1}} 4.0 4.5 6.0]
set waves [dict merge $waves [characterize::trim_waves tc {64}] [characterize::trim_waves tp {64}]]
characterize::column_core $deck $waves 1.8
close $deck
set handle [open [file join $folder core.sp] r]
set text [read $handle]
close $handle
harness::expect_equal core_includes_view [expr {[string first ".include $characterize::static_trims" $text] >= 0}] 1
harness::expect_equal core_view_once [llength [regexp -all -inline {trim_shifters_static} $text]] 1
harness::expect_equal core_no_shifter_file [regexp {spice/trim_shifters\.spice} $text] 0
harness::expect_equal core_trim_direct [regexp -all -line {^rbuf_t[cp][0-6] l_t[cp][0-6] b_t[cp][0-6] 1$} $text] 14
harness::expect_equal core_controls_direct [regexp -all -line {^rbuf_(\w+) l_\1 b_\1 1$} $text] 32
harness::expect_equal core_no_output_cells [regexp -all -line {sg13g2_buf_1} $text] 0
harness::expect_equal core_edge_ns [regexp {pwl\(0 0 4\.0000u 0 4\.0002u \{vddd\}\)} $text] 1

# every ngspice run is timed, and its CPU seconds add up in the namespace
set tiny [file join $folder tiny.sp]
set channel [open $tiny w]
puts $channel "tiny\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end"
close $channel
set before $characterize::cpu_seconds
set here [pwd]
cd $folder
set failed [catch {characterize::timed_ngspice tiny.sp [file join $folder tiny.log]} seconds]
cd $here
harness::expect_equal timed_runs $failed 0
harness::expect_equal timed_number [string is double -strict $seconds] 1
harness::expect_equal timed_sum [expr {abs($characterize::cpu_seconds - $before - $seconds) < 1e-9}] 1
harness::expect_equal timed_record [file exists [file join $folder tiny.cpu]] 1

harness::finish
