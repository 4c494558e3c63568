# whole-column bench: the sequencer RTL in d_cosim drives the transistor column
# through kit standard cells; four conversions across range, fitted against the
# column-line drops measured at the sampling instants

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spicelog.tcl]
source [file join $root scripts fit.tcl]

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

# trims at mid code and fixed bias lines until the model's calibration exists
set trim_coarse 64
set trim_pedestal 64
set vb_pd 1.045
set vb_pu [expr {$vdd - 1.2}]
set vcm [expr {$vdd - 0.25}]

# floating-diffusion drops of the four conversions, volts
set fd_steps {0.0 0.2 0.4 0.6}
set fd_reset [expr {$vdd - 0.2}]

# conversion j starts (cycle 0) at first + j * period, after a 25-cycle wake-up
set first 29.5
set period 40.0
set count [llength $fd_steps]
set stop [expr {$first + ($count - 1) * $period + 31.0}]

# sequencer image with the trims as its initial state
set image [file join $folder sequencer.vvp]
exec iverilog -g2012 -o $image -s acacolumnsar_cosim \
    -P acacolumnsar_cosim.TRIM_C_INIT=$trim_coarse -P acacolumnsar_cosim.TRIM_P_INIT=$trim_pedestal \
    [file join $root rtl acacolumnsar_seq.sv] [file join $root rtl acacolumnsar_cosim.sv]

proc us {value} { return [format %.4fu $value] }

# pixel drive
set fd "0 $fd_reset"
set start_pwl "0 0 [us 3.7] 0 [us 3.705] {vddd} [us 4.6] {vddd} [us 4.605] 0"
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

set control_names {}
foreach name {sample az rst_cd rst_u rst_cs dn inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj_c inj_p en_amp clk_cmp pd_a
               tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6} {
    lappend control_names $name
}
set status_names {code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid busy trim_flag scan_out row_rst row_tx}

set deck [open [file join $folder column.sp] w]
puts $deck "column conversion at $::env(SIGNOFF_CORNER)"
puts $deck ".include $header"
puts $deck ".include $netlist"
foreach file {cidac comparator column} {
    puts $deck ".include [file join $root spice $file.spice]"
}
puts $deck ".param vddd=$vddd"
puts $deck "
* supplies
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 1
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 1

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
vstart start 0 pwl($start_pwl)
vlow low 0 0
* one threshold, so no input is ever unknown: a clock edge through an unknown band
* reaches Icarus as two edges and the sequencer counts a cycle twice
abridge_in \[low low dec low low start low rst_n clk\]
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
puts $deck ".model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)"

puts $deck "\n* the sequencer's output cells on vddd"
foreach name $control_names {
    puts $deck "xbuf_$name l_$name b_$name vddd 0 sg13g2_buf_1"
}

puts $deck "
xcol col dec vcm vbn vb_pd vb_pu
+ l_sample l_az l_rst_cd l_rst_u l_rst_cs l_dn l_inj0 l_inj1 l_inj2 l_inj3 l_inj4 l_inj5 l_inj6
+ l_inj_c l_inj_p l_en_amp l_clk_cmp l_pd_a l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6
+ l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6 vdda vddd 0 column
"

# measurements
set t1 [expr {$first + $period}]
puts $deck ".control
set num_threads=1
save v(col) v(b_code_valid) v(b_code0) v(b_code1) v(b_code2) v(b_code3) v(b_code4) v(b_code5) v(b_code6) v(b_code7) v(b_code8) v(b_code9)
+ i(vdda) i(vb_pd) i(vb_pu) i(vcm) i(vbn) v(vdda_s) v(vb_pd_s) v(vb_pu_s) v(vcm_s) v(vbn_s) v(xcol.in_dac) v(xcol.in_sig)
tran 20n [us $stop] 0 20n
let power = -v(vdda_s)*i(vdda) - v(vb_pd_s)*i(vb_pd) - v(vb_pu_s)*i(vb_pu) - v(vcm_s)*i(vcm) + v(vbn_s)*i(vbn)
meas tran energy integ power from=[us $t1] to=[us [expr {$t1 + $period}]]
let energy_pj = energy*1e12
print energy_pj"
for {set j 0} {$j < $count} {incr j} {
    set t0 [expr {$first + $j * $period}]
    puts $deck "meas tran col_reset$j find v(col) at=[us [expr {$t0 + 5.95}]]"
    puts $deck "meas tran col_signal$j find v(col) at=[us [expr {$t0 + 27.5}]]"
    puts $deck "meas tran valid$j find v(b_code_valid) at=[us [expr {$t0 + 29.0}]]"
    for {set bit 0} {$bit < 10} {incr bit} {
        puts $deck "meas tran bit${j}_$bit find v(b_code$bit) at=[us [expr {$t0 + 29.0}]]"
    }
}
puts $deck ".endc\n.end"
close $deck

# ngspice's exit code is not trusted alone: the figures must all be there
set log [file join $folder column.log]
cd $folder
if {[catch {exec ngspice -b column.sp > $log 2>@1} message]} {
    puts stderr "column: ngspice failed: $message"
}
set names {energy_pj}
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
puts [format "energy_pj = %.4f" [dict get $figures energy_pj]]
