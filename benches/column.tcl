# whole-column bench: the sequencer RTL in d_cosim drives the transistor column
# through the bridges' edges; four conversions across range, fitted against the
# column-line drops measured at the sampling instants

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spicelog.tcl]
source [file join $root scripts fit.tcl]
source [file join $root scripts characterize.tcl]
source [file join $root scripts calibrate.tcl]
source [file join $root scripts replay.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "column: $name is not set, so this is not a signoff run"
        exit 2
    }
    return $::env($name)
}

set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vdd [need SIGNOFF_VDD]
set vddd [need SIGNOFF_VDDD]

# block simulations at this corner: the bias lines, then the model's parameters
set started [clock milliseconds]
if {[catch {
    set lines [characterize::lines $folder $header $netlist $root $vdd]
    set vb_pd [dict get $lines vb_pd]
    set vb_pu [dict get $lines vb_pu]
    set band [characterize::measured_band [dict get $lines close_ns]]
    set parameters [characterize::model_run $folder $header $netlist $root $vdd $vddd $vb_pd $vb_pu $band]
} message]} {
    puts stderr "column: block simulation failed: $message"
    exit 1
}
# The model's decisions carry the preamplifier noise of the noise bench at tt (149 uV at
# the column), typed in, because benches share no results.
dict set parameters noise_v [expr {149e-6 * [dict get $parameters alpha]}]
# signoff sets a seed only for mismatch samples; the nominal run takes seed 1
set seed 1
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set seed $::env(SIGNOFF_SEED)
}
dict set parameters seed $seed
set block_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set block_cpu_seconds $characterize::cpu_seconds
dict for {name value} $parameters {
    puts "model_$name = $value"
}

# the model's calibration: the sequencer's own trim search in Icarus, with the column
# line held at vref, then the model's codes of the four nominal drops
set nominal_drops {0.0 0.1631 0.3269 0.4894}
if {[catch {calibrate::run [file join $folder model] $parameters $nominal_drops} calibration]} {
    puts stderr "column: the model's calibration failed: $calibration"
    exit 1
}
set trim_coarse [dict get $calibration trim_coarse]
set trim_pedestal [dict get $calibration trim_pedestal]
set vcm [expr {$vdd - 0.25}]
puts [format "trim_coarse = %d" $trim_coarse]
puts [format "trim_pedestal = %d" $trim_pedestal]
puts [format "trim_flag = %d" [dict get $calibration trim_flag]]
puts [format "vb_pd_v = %.4f" $vb_pd]
puts [format "vb_pu_v = %.4f" $vb_pu]
set j 0
foreach code [dict get $calibration codes] {
    puts [format "model_code%d = %d" $j $code]
    incr j
}

# floating-diffusion drops of the four conversions, volts
set fd_steps {0.0 0.2 0.4 0.6}
set fd_reset [expr {$vdd - 0.2}]

# The column starts powered down, as the powerdown bench holds it, and wakes
# for the first conversion: pd falls at 20.2 us, the start is taken at the
# edge at 22.5 us, and 25 wake-up cycles run before cycle 0 of conversion 0.
set pd_end 20.2
set start_edge 22.5
set first [expr {$start_edge + 25.0}]
set period 40.0
set count [llength $fd_steps]
set stop [expr {$first + ($count - 1) * $period + 31.0}]

# sequencer image with the trims as its initial state
set image [file join $folder sequencer.vvp]
exec iverilog -g2012 -o $image -s acacolumnsar_cosim \
    -P acacolumnsar_cosim.TRIM_C_INIT=$trim_coarse -P acacolumnsar_cosim.TRIM_P_INIT=$trim_pedestal \
    [file join $root rtl acacolumnsar_seq.sv] [file join $root rtl acacolumnsar_cosim.sv]

proc us {value} { return [format %.4fu $value] }

# pixel drive and start pulses
set fd "0 $fd_reset"
set s [expr {$start_edge - 0.8}]
set start_pwl "0 0 [us $s] 0 [us [expr {$s + 0.005}]] {vddd} [us [expr {$s + 0.9}]] {vddd} [us [expr {$s + 0.905}]] 0"
for {set j 0} {$j < $count} {incr j} {
    set t0 [expr {$first + $j * $period}]
    set low [expr {$fd_reset - [lindex $fd_steps $j]}]
    if {$j > 0} {
        append fd " [us [expr {$t0 - 0.02}]] [expr {$fd_reset - [lindex $fd_steps [expr {$j - 1}]]}]"
    }
    append fd " [us $t0] $fd_reset [us [expr {$t0 + 6.6}]] $fd_reset [us [expr {$t0 + 6.7}]] $low"
    if {$j < $count - 1} {
        # a start is taken at the rising edge that ends cycle 39, so the pulse spans it
        set s [expr {$t0 + 39.7}]
        append start_pwl " [us $s] 0 [us [expr {$s + 0.005}]] {vddd} [us [expr {$s + 0.6}]] {vddd} [us [expr {$s + 0.605}]] 0"
    }
}

set control_names {sample_n az_n rst_cd_n rst_u_n rst_cs_n dn inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj_c inj_p
                   en_amp_n clk_cmp pd_a tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6}
set status_names {code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid busy trim_flag scan_out row_rst row_tx}
set branches {amp cmp ls win dac}

set deck [open [file join $folder column.sp] w]
puts $deck "column conversion at $::env(SIGNOFF_CORNER)"
puts $deck ".include $header"
puts $deck ".include $netlist"
foreach file {cidac comparator inject_gate column} {
    puts $deck ".include [file join $root spice $file.spice]"
}
# the trim shifters as their settled outputs (see the file): their bits never change here
puts $deck ".include $characterize::static_trims"
puts $deck ".param vddd=$vddd"
puts $deck "
* supplies; each vdda strap of the column has its own meter
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1"
foreach branch $branches {
    puts $deck "vm_$branch vdda vdda_$branch 0"
}
puts $deck "
* bias lines through their source impedance
vb_pd vb_pd_s 0 $vb_pd
rb_pd vb_pd_s vb_pd 10k
vb_pu vb_pu_s 0 $vb_pu
rb_pu vb_pu_s vb_pu 10k
vcm vcm_s 0 $vcm
rcm vcm_s vcm 1k
* the tail bias is a 0.5 uA diode reference shared by the array; only the line into this
* column is counted
vbn_sup vbn_sup 0 {vdd}
ibn vbn_sup vbn_ref 0.5u
xbn vbn_ref vbn_ref 0 0 sg13_hv_nmos w=2u l=2u
vbn vbn_ref vbn_s 0
rbn vbn_s vbn 20k

* pixel: source follower, row select, column current source and 2 pF of line
vfd fd_s 0 pwl($fd)
rfd fd_s fd 10k
vpix vpix 0 {vdd}
xsf vpix fd pix 0 sg13_hv_nmos w=2u l=0.5u
xsel pix row_sel col 0 sg13_hv_nmos w=2u l=0.5u
vrow row_sel 0 {vdd}
xsource col vbias 0 0 sg13_hv_nmos w=2u l=4u
vbias vbias 0 0.75
xline col 0 cap_cmim w=36.5u l=36.5u

* logic inputs of the sequencer
vclk clk 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.205u {vddd})
vpd pd 0 pwl(0 {vddd} [us $pd_end] {vddd} [us [expr {$pd_end + 0.005}]] 0)
vstart start 0 pwl($start_pwl)
vlow low 0 0
* one threshold, so no input is ever unknown: a clock edge through an unknown band
* reaches Icarus as two edges and the sequencer counts a cycle twice
abridge_in \[low low dec low low start pd rst_n clk\]
+ \[scan_en_d scan_in_d dec_d mode1_d mode0_d start_d pd_d rst_n_d clk_d\] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n)
"
set outputs {}
foreach name [lreverse $control_names] { lappend outputs ${name}_d }
foreach name [lreverse $status_names] { lappend outputs ${name}_d }
puts $deck "aseq \[scan_en_d scan_in_d dec_d mode1_d mode0_d start_d pd_d rst_n_d clk_d\]"
puts $deck "+ \[$outputs\] sequencer"
puts $deck ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"./sequencer.vvp\"\]"

set analog {}
set digital {}
foreach name [concat $control_names {code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid busy}] {
    lappend digital ${name}_d
    lappend analog b_$name
}
puts $deck "abridge_out \[$digital\]\n+ \[$analog\] bridge_out"
# The sequencer's outputs reach the column's shifter inputs as the bridge's 0.2 ns edges,
# about a standard cell's output edge into a shifter's input, which stand for the
# sequencer's own output cells: their drive and wiring are not known before the flow, and
# sg13g2_buf_1 cells here cost 72 devices a Newton iteration (design notes, Column run).
puts $deck ".model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)"
foreach name $control_names {
    puts $deck "rbuf_$name l_$name b_$name 1"
}

puts $deck "
xcol col dec vcm vbn vb_pd vb_pu
+ l_sample_n l_az_n l_rst_cd_n l_rst_u_n l_rst_cs_n l_dn l_inj0 l_inj1 l_inj2 l_inj3 l_inj4 l_inj5 l_inj6
+ l_inj_c l_inj_p l_en_amp_n l_clk_cmp l_pd_a l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6
+ l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6 vdda_amp vdda_cmp vdda_ls vdda_win vdda_dac vddd 0 column
"

# breakpoints around the window's close in every cycle of a conversion that fires cells:
# the xu lift, the pedestal, the coarse steps, the antipedestal and the fine steps
set firing_cycles {2 3 8 10 11 12 13 14 15 16 17 18 20 21 22 23 24 25 26 27}
set close_starts {}
for {set j 0} {$j < $count} {incr j} {
    foreach cycle $firing_cycles {
        lappend close_starts [expr {$first + $j * $period + $cycle}]
    }
}
puts $deck [characterize::close_points $close_starts $band]
# and every 1 ns for 60 ns after pd falls, when every header, rail and shifter of the column
# comes up at once
puts $deck [characterize::close_points [list $pd_end] {0 60 1} wake]
# and every 2 ns for 30 ns after each clock edge of cycles 0 to 28, where the shifters, the
# latch and its output switch: at the default chgtol a run at ss, -20 C had stopped 10 ns
# after the rising edge that starts cycle 28, when the step had grown again after the edge
set edges {}
for {set j 0} {$j < $count} {incr j} {
    for {set cycle 0} {$cycle <= 28} {incr cycle} {
        lappend edges [expr {$first + $j * $period + $cycle}]
    }
}
puts $deck [characterize::close_points $edges {0 30 2} rise]
puts $deck [characterize::close_points $edges {500 530 2} fall]

# measurements
set meters {}
foreach branch $branches { lappend meters i(vm_$branch) }
set t1 [expr {$first + $period}]
set t2 [expr {$t1 + $period}]
# Sparse 1.3 factorizes about 60 times slower at -20 C, so the run solves with KLU. The
# bridges lower trtol to 1, and it goes back to 7. With KLU the operating point at tt,
# 70 C needs the 1 fS shunt. With the breakpoints after the clock edges the run takes the
# default chgtol, as the block runs do. The operating point at tt, 70 C ran out of its 100
# iterations at some of seven bias lines within 1.4 mV of the calibrated one (three in one
# run with the first static view of the trim shifters, none in a later run of those decks,
# one with the present view) and converged at each with 400, so the runs take 400; the
# cause is not known and is listed in signoff/pending.
puts $deck ".control
set num_threads=1
set xtrtol=7
option klu
option itl1=400
option rshunt=1e15
optran 1 1 1 0 0 0
save v(col) v(b_code_valid) v(b_code0) v(b_code1) v(b_code2) v(b_code3) v(b_code4) v(b_code5) v(b_code6) v(b_code7) v(b_code8) v(b_code9)
+ v(vdda) [join $meters] i(vb_pd) i(vb_pu) i(vcm) i(vbn) v(vb_pd_s) v(vb_pu_s) v(vcm_s) v(vbn_s)
tran 100n [us $stop] 0 100n"
# record of the sequencer's inputs and outputs for the replay
puts $deck "eprvcd [concat $replay::input_names $replay::output_names] > events.vcd"
file delete [file join $folder events.vcd]
foreach branch $branches {
    puts $deck "let p_$branch = v(vdda)*i(vm_$branch)"
    puts $deck "meas tran e_$branch integ p_$branch from=[us $t1] to=[us $t2]"
}
puts $deck "let p_bias = -v(vb_pd_s)*i(vb_pd) - v(vb_pu_s)*i(vb_pu) - v(vcm_s)*i(vcm) + v(vbn_s)*i(vbn)
meas tran e_bias integ p_bias from=[us $t1] to=[us $t2]
let energy_amp_pj = e_amp*1e12
let energy_latch_pj = e_cmp*1e12
let energy_shifters_pj = e_ls*1e12
let energy_window_pj = e_win*1e12
let energy_cells_pj = e_dac*1e12
let energy_bias_pj = e_bias*1e12
let energy_pj = energy_amp_pj + energy_latch_pj + energy_shifters_pj + energy_window_pj + energy_cells_pj + energy_bias_pj
print energy_amp_pj energy_latch_pj energy_shifters_pj energy_window_pj energy_cells_pj energy_bias_pj energy_pj"
for {set j 0} {$j < $count} {incr j} {
    set t0 [expr {$first + $j * $period}]
    puts $deck "meas tran col_reset$j find v(col) at=[us [expr {$t0 + 5.95}]]"
    puts $deck "meas tran col_signal$j find v(col) at=[us [expr {$t0 + 27.5}]]"
    puts $deck "meas tran valid$j find v(b_code_valid) at=[us [expr {$t0 + 29.0}]]"
    for {set bit 0} {$bit < 10} {incr bit} {
        puts $deck "meas tran bit${j}_$bit find v(b_code$bit) at=[us [expr {$t0 + 29.0}]]"
    }
}
puts $deck "rusage traniter accept rejected
.endc\n.end"
close $deck

# ngspice's exit code is not trusted alone: the figures must all be there
set log [file join $folder column.log]
cd $folder
set started [clock milliseconds]
if {[catch {characterize::timed_ngspice column.sp $log} run_cpu_seconds]} {
    puts stderr "column: $run_cpu_seconds"
    exit 1
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# an operating point that needed the transient fallback leaves the column in an
# undefined state, so the run fails
set handle [open $log r]
set text [read $handle]
close $handle
if {[regexp -line {Transient op started|operating point could not be simulated} $text line]} {
    puts stderr "column: the operating point did not converge ($line)"
    exit 1
}

set energy_names {energy_amp_pj energy_latch_pj energy_shifters_pj energy_window_pj energy_cells_pj energy_bias_pj energy_pj}
set names $energy_names
for {set j 0} {$j < $count} {incr j} {
    lappend names col_reset$j col_signal$j valid$j
    for {set bit 0} {$bit < 10} {incr bit} { lappend names bit${j}_$bit }
}
if {[catch {spicelog::read_log $log $names} figures]} {
    puts stderr "column: $figures"
    exit 1
}

set pairs {}
for {set j 0} {$j < $count} {incr j} {
    if {[dict get $figures valid$j] < 0.5 * $vddd} {
        puts stderr "column: conversion $j gave no code_valid"
        exit 1
    }
    set code 0
    for {set bit 0} {$bit < 10} {incr bit} {
        if {[dict get $figures bit${j}_$bit] > 0.5 * $vddd} { incr code [expr {1 << $bit}] }
    }
    set drop [expr {[dict get $figures col_reset$j] - [dict get $figures col_signal$j]}]
    puts [format "code%d = %d" $j $code]
    puts [format "drop%d_mv = %.4f" $j [expr {1000.0 * $drop}]]
    lappend pairs [list $drop $code]
}
puts [format "fit_error_lsb = %.4f" [fit::error_lsb $pairs]]
foreach name $energy_names {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
foreach {label name} {{Transient iterations} newton_iterations {Accepted timepoints} accepted_points
                      {Rejected timepoints} rejected_points} {
    if {[regexp -line "^${label} = (\\d+)" $text -> value]} {
        puts "$name = $value"
    }
}
puts [format "block_seconds = %.1f" $block_seconds]
puts [format "run_seconds = %.1f" $seconds]
# CPU time of the ngspice processes (user and system), which a busy machine does not inflate
puts [format "block_cpu_seconds = %.1f" $block_cpu_seconds]
puts [format "run_cpu_seconds = %.1f" $run_cpu_seconds]

# Replay of the sequencer from the recorded inputs. A d_cosim time reversal can make
# Icarus take an input late, so every recorded output must agree with the replay.
set replay_folder [file join $folder replay]
set record [file join $folder events.vcd]
set stop_ps [expr {round($stop * 1e6)}]
if {[catch {replay::check $replay_folder $record $log $trim_coarse $trim_pedestal $stop_ps} replay]} {
    puts stderr "column: replay failed: $replay"
    exit 1
}
replay::report $replay
if {[dict get $replay replay_mismatches] > 0} {
    puts stderr "column: [dict get $replay replay_mismatches] sequencer output edges differ from the replay"
    foreach line [lrange [dict get $replay details] 0 9] {
        puts stderr "  $line"
    }
    exit 1
}
