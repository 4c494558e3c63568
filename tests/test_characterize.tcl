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

harness::finish
