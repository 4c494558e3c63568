source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root scripts spicelog.tcl]

set root $harness::root
set build [file join $root build rtl]
set image [file join $build seq_cosim_test.vvp]
file mkdir $build
file delete -force $image
cd $root

# the deck loads build/rtl/seq_cosim_test.vvp relative to the project root
if {[catch {exec iverilog -g2012 -o $image -s acacolumnsar_cosim \
        -P acacolumnsar_cosim.TRIM_C_INIT=69 -P acacolumnsar_cosim.TRIM_P_INIT=1 \
        rtl/acacolumnsar_seq.sv rtl/acacolumnsar_cosim.sv 2>@1} output]} {
    harness::fail compile $output
    harness::finish
}
if {![file exists $image]} {
    harness::fail compile "no image was built"
    harness::finish
}

set log [file join $build seq_cosim.log]
set started [clock milliseconds]
if {[catch {exec timeout 300 ngspice -b tests/cosim/seq_cosim.sp < /dev/null > $log 2>@1} output]} {
    harness::fail ngspice_run "ngspice stopped: $output"
    harness::finish
}
puts "cosimulation took [expr {([clock milliseconds] - $started) / 1000.0}] s"

set names {alive_in_reset busy_in_reset trim_c6_bit trim_c2_bit trim_c0_bit trim_p6_bit
           trim_p0_bit trim_flag_bit busy_rise busy_fall valid_rise valid_rise_second
           first_code second_code dn_delay_rise dn_delay_fall first_strobe
           pedestal_rise pedestal_fall}
if {[catch {spicelog::read_log $log $names} figures]} {
    harness::fail figures $figures
    harness::finish
}
harness::pass figures

# A d_cosim that cannot load its image leaves every output low, so the high
# bit 0 of the preset coarse trim (69) in reset is the proof that the logic ran.
harness::expect_near alive_in_reset [dict get $figures alive_in_reset] 1.2 0.01
harness::expect_near busy_in_reset [dict get $figures busy_in_reset] 0.0 0.01

# trims preset to 69 and 1
harness::expect_near trim_c6 [dict get $figures trim_c6_bit] 1.2 0.01
harness::expect_near trim_c2 [dict get $figures trim_c2_bit] 1.2 0.01
harness::expect_near trim_c0 [dict get $figures trim_c0_bit] 1.2 0.01
harness::expect_near trim_p6 [dict get $figures trim_p6_bit] 0.0 0.01
harness::expect_near trim_p0 [dict get $figures trim_p0_bit] 1.2 0.01
harness::expect_near trim_flag [dict get $figures trim_flag_bit] 0.0 0.01

# Start is taken at the edge at 4.5 us. Wake-up is 25 cycles, code_valid
# comes in cycle 28 and busy falls after cycle 39. The second start is taken
# at 72.5 us with no wake-up.
harness::expect_near busy_rise [dict get $figures busy_rise] 4.5e-6 10e-9
harness::expect_near busy_fall [dict get $figures busy_fall] 69.5e-6 10e-9
harness::expect_near valid_rise [dict get $figures valid_rise] 57.5e-6 10e-9
harness::expect_near valid_rise_second [dict get $figures valid_rise_second] 100.5e-6 10e-9
harness::expect_near first_strobe [dict get $figures first_strobe] 39.0e-6 10e-9
harness::expect_near pedestal_rise [dict get $figures pedestal_rise] 37.5e-6 10e-9
harness::expect_near pedestal_fall [dict get $figures pedestal_fall] 38.0e-6 10e-9

# dec alternates every cycle, which gives k = 0 and p = 43 in the first
# conversion and k = 1 and p = 85 in the second
harness::expect_equal first_code [expr {round([dict get $figures first_code])}] 42
harness::expect_equal second_code [expr {round([dict get $figures second_code])}] 197

# dn follows dec through the bridges and d_cosim, which are 1 ns each
harness::expect_near dn_delay_rise [dict get $figures dn_delay_rise] 3.5e-9 1.5e-9
harness::expect_near dn_delay_fall [dict get $figures dn_delay_fall] 3.5e-9 1.5e-9

# With its image missing, d_cosim either hangs ngspice or lets it run with
# every output low and exit 0. Both must be caught, the first by the time
# limit and the second by the preset trim bit staying low in reset.
set deck [open tests/cosim/seq_cosim.sp r]
set text [read $deck]
close $deck
set broken [file join $build seq_cosim_no_image.sp]
set deck [open $broken w]
puts -nonewline $deck [string map {build/rtl/seq_cosim_test.vvp build/rtl/no_such_image.vvp} $text]
close $deck
set broken_log [file join $build seq_cosim_no_image.log]
set status [catch {exec timeout 15 ngspice -b $broken < /dev/null > $broken_log 2>@1} output options]
set exit_code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
if {$exit_code == 124} {
    puts "no image: ngspice hung and was stopped after 15 s"
    harness::pass no_image_detected
} elseif {$exit_code != 0} {
    harness::fail no_image_detected "ngspice exit status $exit_code: $output"
} elseif {[catch {spicelog::read_log $broken_log {alive_in_reset}} figures]} {
    harness::fail no_image_detected $figures
} else {
    puts "no image: ngspice ran with the outputs held low"
    harness::expect_near no_image_detected [dict get $figures alive_in_reset] 0.0 0.01
}

harness::finish
