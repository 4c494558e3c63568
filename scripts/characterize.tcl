# block simulations of the c-ciDAC and the comparator front end at one corner: the bias
# lines that set the fine LSB and the pull-up balance, then the steps, offset and alpha
# that the real-number model takes as its parameters

namespace eval characterize {
    # the static view of the trim shifters that every run here takes (see write_head)
    variable static_trims [file join [file dirname [file dirname [file normalize [info script]]]] \
                               benches trim_shifters_static.spice]
    # column LSB aimed at by vb_pd: 500 mV then spans 990 codes above the dark-code target,
    # which leaves about 25 codes below 1023 for the model's error against the transistors
    variable lsb_target 505e-6
    # alpha of the model run at tt and ss, -20 C, only to aim the bias lines; the model run
    # measures it at each corner
    variable alpha_guess 0.970
    # the two settings of each bias line that the first run interpolates between
    variable vb_pd_pair {1.00 1.10}
    variable vb_pu_pair {1.25 1.15}
    # breakpoints around each inject window's close, ns after the rising edge: from just
    # below to just above the 120 to 240 ns that the window_length row allows
    variable close_band {110 250 5}
    # edge of every logic input, us: the bridge's 0.2 ns, about a standard cell's output
    # edge into a shifter's input
    variable edge 0.0002
    # CPU seconds of every ngspice process that this namespace has run
    variable cpu_seconds 0.0
    variable control_names {sample_n az_n rst_cd_n rst_u_n rst_cs_n dn inj0 inj1 inj2 inj3 inj4 inj5 inj6
                            inj_c inj_p en_amp_n clk_cmp pd_a tc0 tc1 tc2 tc3 tc4 tc5 tc6 tp0 tp1 tp2 tp3 tp4 tp5 tp6}
}

proc characterize::us {value} { return [format %.4fu $value] }

# PWL of a logic input at vddd with the 0.2 ns edges of the sequencer's bridge, high in
# each {from to} interval (us); an interval that starts at 0 is high from the start
proc characterize::pulses {intervals} {
    variable edge
    if {[llength $intervals] == 0} {
        return 0
    }
    set text ""
    foreach interval $intervals {
        lassign $interval from to
        if {$from <= 0} {
            append text "0 {vddd}"
        } else {
            if {$text eq ""} { append text "0 0 " }
            append text "[us $from] 0 [us [expr {$from + $edge}]] {vddd}"
        }
        append text " [us $to] {vddd} [us [expr {$to + $edge}]] 0 "
    }
    return "pwl([string trim $text])"
}

# PWL of a level that steps at the given times (us): {v0 t1 v1 t2 v2 ...}, where a
# level may be the word vdd or vddd
proc characterize::levels {steps} {
    variable edge
    set steps [lmap item $steps { expr {$item in {vdd vddd} ? "{$item}" : $item} }]
    set text "0 [lindex $steps 0]"
    set value [lindex $steps 0]
    foreach {time next} [lrange $steps 1 end] {
        append text " [us $time] $value [us [expr {$time + $edge}]] $next"
        set value $next
    }
    return "pwl($text)"
}

# trim bits of a code sequence {code0 t1 code1 ...} as logic inputs
proc characterize::trim_waves {prefix steps} {
    set waves [dict create]
    for {set bit 0} {$bit < 7} {incr bit} {
        set sequence [list [expr {(([lindex $steps 0] >> $bit) & 1) ? "vddd" : 0}]]
        foreach {time code} [lrange $steps 1 end] {
            lappend sequence $time [expr {(($code >> $bit) & 1) ? "vddd" : 0}]
        }
        dict set waves $prefix$bit [levels $sequence]
    }
    return $waves
}

# The column itself, driven from scripted logic levels with the bridge's edges instead of
# the sequencer, as the column bench's transistor run drives it, so that every control
# reaches the cells through the column's own level shifters, headers and inject window. A slot n starts at n us, as a
# clock cycle does: its injections and the opening of rst_cs last the clock-high half.
proc characterize::column_core {deck waves vdd} {
    variable control_names
    puts $deck "
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_s 0 {vdd-0.25}
rcm vcm_s vcm 1k
rb_pd vb_pd_s vb_pd 10k
rb_pu vb_pu_s vb_pu 10k
vbn_sup vbn_sup 0 {vdd}
ibn vbn_sup vbn_ref 0.5u
xbn vbn_ref vbn_ref 0 0 sg13_hv_nmos w=2u l=2u
rbn vbn_ref vbn 20k

* pixel: source follower, row select, column current source and 2 pF of line
vpix vpix 0 {vdd}
rfd fd_s fd 10k
xsf vpix fd pix 0 sg13_hv_nmos w=2u l=0.5u
xsel pix row_sel col 0 sg13_hv_nmos w=2u l=0.5u
vrow row_sel 0 {vdd}
xsource col vbias 0 0 sg13_hv_nmos w=2u l=4u
vbias vbias 0 0.75
xline col 0 cap_cmim w=36.5u l=36.5u

xcol col dec vcm vbn vb_pd vb_pu
+ l_sample_n l_az_n l_rst_cd_n l_rst_u_n l_rst_cs_n l_dn l_inj0 l_inj1 l_inj2 l_inj3 l_inj4 l_inj5 l_inj6
+ l_inj_c l_inj_p l_en_amp_n l_clk_cmp l_pd_a l_tc0 l_tc1 l_tc2 l_tc3 l_tc4 l_tc5 l_tc6
+ l_tp0 l_tp1 l_tp2 l_tp3 l_tp4 l_tp5 l_tp6 vdda vdda vdda vdda vdda vddd 0 column"
    foreach name $control_names {
        if {![dict exists $waves $name]} {
            return -code error "no waveform for $name"
        }
        puts $deck "vb_$name b_$name 0 [dict get $waves $name]"
        puts $deck "rbuf_$name l_$name b_$name 1"
    }
    if {[dict exists $waves close_starts]} {
        set band {}
        if {[dict exists $waves close_band]} { set band [dict get $waves close_band] }
        puts $deck [close_points [dict get $waves close_starts] $band]
    }
}

# logic waveforms of the common part of both runs: the conversion's resets and the xu
# lift (every pull-up in slots 2 and 3), then firings {slot {inj names} dn} and the
# opening times of the node resets, auto-zero and sampling (us)
proc characterize::script {firings rst_cd_open az_open sample_open} {
    set waves [dict create]
    dict set waves sample_n [levels [list 0 $sample_open vddd]]
    dict set waves az_n [levels [list 0 $az_open vddd]]
    dict set waves rst_cd_n [levels [list 0 $rst_cd_open vddd]]
    dict set waves rst_u_n [levels {0 1.5 vddd}]
    dict set waves en_amp_n 0
    dict set waves clk_cmp 0
    dict set waves pd_a 0
    set lift {inj0 inj1 inj2 inj3 inj4 inj5 inj6}
    set firings [concat [list [list 2 $lift 0] [list 3 $lift 0]] $firings]
    set on [dict create]
    set open {}
    set dn {0}
    foreach firing $firings {
        lassign $firing slot lines level
        lappend open [list $slot [expr {$slot + 0.5}]]
        foreach line $lines {
            dict lappend on $line [list $slot [expr {$slot + 0.5}]]
        }
        lappend dn [expr {$slot - 0.5}] [expr {$level ? "vddd" : 0}]
    }
    dict set waves rst_cs_n [pulses $open]
    dict set waves close_starts [lmap interval $open {lindex $interval 0}]
    dict set waves dn [levels $dn]
    foreach line {inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj_c inj_p} {
        set intervals {}
        if {[dict exists $on $line]} { set intervals [dict get $on $line] }
        dict set waves $line [pulses $intervals]
    }
    return $waves
}

# The trim shifters take their static view (see its file): in these runs the trim codes
# change only while every node is reset, and the view reads the bits' logic levels.
proc characterize::write_head {deck title header netlist root} {
    puts $deck $title
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    foreach file {cidac comparator inject_gate column} {
        puts $deck ".include [file join $root spice $file.spice]"
    }
    variable static_trims
    puts $deck ".include $static_trims"
    puts $deck "* steps are read to about 0.1 % of 15 mV, so vntol is tighter than the sign-off default
.option vntol=1e-7"
}

# A window closes after a long quiet stretch, when the step has grown to tens of ns, and a
# step that crosses the close takes the detector, the inject gates and the cascode gates of
# every firing cell through their transitions at once. When Newton fails there it never
# recovers, because the kit's compiled models restart from the failed iterate. A breakpoint
# every 5 ns over the window's allowed length keeps the steps near the close to about 2 ns,
# which the block runs pass at every corner at the default chgtol (design notes). starts are the rising
# edges of the firing cycles, us.
proc characterize::close_points {starts {band {}} {name pace}} {
    variable close_band
    if {$band eq ""} { set band $close_band }
    lassign $band from to spacing
    set points {}
    foreach start [lsort -real -unique $starts] {
        for {set t $from} {$t <= $to} {incr t $spacing} {
            lappend points [format "%.4fn 0" [expr {$start * 1000.0 + $t}]]
        }
    }
    set text "v$name $name 0 pwl(0 0"
    for {set i 0} {$i < [llength $points]} {incr i 8} {
        append text "\n+ [join [lrange $points $i [expr {$i + 7}]]]"
    }
    return "$text)\nr$name $name 0 1k"
}

# Once the bias run has timed the window's close at this corner (50 % of win, ns after
# the rising edge), the later runs narrow the breakpoints to 25 ns before the earliest
# close and 20 ns after the latest, which covers the inject gates of the largest cells
proc characterize::measured_band {close_ns} {
    variable close_band
    if {[llength $close_ns] == 0} {
        return -code error "no window close was timed"
    }
    set spacing [lindex $close_band 2]
    set from [expr {$spacing * int(floor(([tcl::mathfunc::min {*}$close_ns] - 25.0) / $spacing))}]
    set to [expr {$spacing * int(ceil(([tcl::mathfunc::max {*}$close_ns] + 20.0) / $spacing))}]
    return [list $from $to $spacing]
}

# The column's solver settings (see the column bench): KLU, a 1 fS shunt and 400 Newton
# iterations for the operating point, and the column run's 100 ns step limit
proc characterize::control_head {deck saves stop} {
    puts $deck ".control
set num_threads=1
option klu
option itl1=400
option rshunt=1e15
optran 1 1 1 0 0 0
save $saves
tran 2n [us $stop] 0 100n"
}

# Runs ngspice on a deck in the current folder under /usr/bin/time, with its output into
# log, and adds the process's user and system CPU seconds to cpu_seconds. The exit code
# alone is not trusted: the caller reads every figure from the log. A run whose CPU time
# cannot be read is an error.
proc characterize::timed_ngspice {deck log} {
    variable cpu_seconds
    set record [file rootname $log].cpu
    file delete $record
    catch {exec /usr/bin/time -f "cpu %U %S" -o $record ngspice -b $deck > $log 2>@1}
    if {![file exists $record]} {
        return -code error "no CPU time was recorded for $deck"
    }
    set channel [open $record r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^cpu ([0-9.]+) ([0-9.]+)$} $text -> user system]} {
        return -code error "the CPU time of $deck could not be read"
    }
    set cpu_seconds [expr {$cpu_seconds + $user + $system}]
    return [expr {$user + $system}]
}

proc characterize::simulate {folder name} {
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {timed_ngspice $name.sp $log} message]
    cd $here
    if {$failed} {
        return -code error "$name: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {Transient op started|operating point could not be simulated} $text line]} {
        return -code error "$name: the operating point did not converge ($line)"
    }
    return $log
}

# Bias run: the unit step of each polarity, as a 32-unit firing, at two settings of each
# line (vb_pd, and vb_pu as a drop from vdd), after the xu lift with in_dac held at vcm by
# auto-zero
proc characterize::bias_run {folder header netlist root vdd {pd_pair {}} {pu_pair {}} {name bias} {band {}}} {
    variable vb_pd_pair
    variable vb_pu_pair
    if {$pd_pair eq ""} { set pd_pair $vb_pd_pair }
    if {$pu_pair eq ""} { set pu_pair $vb_pu_pair }
    lassign $pd_pair pd_a pd_b
    lassign $pu_pair pu_a pu_b
    set deck [open [file join $folder $name.sp] w]
    write_head $deck "column unit steps at two settings of each bias line" $header $netlist $root
    set firings {{5 inj5 1} {6 inj5 0} {7 inj5 1} {8 inj5 0}}
    set waves [script $firings 4.0 4.5 20]
    set waves [dict merge $waves [trim_waves tc {64}] [trim_waves tp {64}]]
    if {$band ne ""} { dict set waves close_band $band }
    column_core $deck $waves $vdd
    puts $deck "
vfd fd_s 0 {vdd-0.2}
vb_pd vb_pd_s 0 [levels [list $pd_a 6.6 $pd_b]]
vb_pu vb_pu_s 0 [levels [list [expr {$vdd - $pu_a}] 6.6 [expr {$vdd - $pu_b}]]]"
    control_head $deck "v(xcol.in_dac) v(xcol.win)" 8.95
    foreach slot {4 5 6 7 8} {
        puts $deck "meas tran v$slot find v(xcol.in_dac) at=[us [expr {$slot + 0.95}]]"
    }
    foreach slot {5 6 7 8} {
        puts $deck "meas tran close$slot when v(xcol.win)=[expr {$vdd / 2.0}] fall=1 from=[us $slot] to=[us [expr {$slot + 0.5}]]"
    }
    puts $deck ".endc\n.end"
    close $deck

    set log [simulate $folder $name]
    set v [spicelog::read_log $log {v4 v5 v6 v7 v8 close5 close6 close7 close8}]
    set close_ns [lmap slot {5 6 7 8} { expr {([dict get $v close$slot] * 1e6 - $slot) * 1000.0} }]
    set pd_steps [list [expr {([dict get $v v4] - [dict get $v v5]) / 32.0}] \
                       [expr {([dict get $v v6] - [dict get $v v7]) / 32.0}]]
    set pu_steps [list [expr {([dict get $v v6] - [dict get $v v5]) / 32.0}] \
                       [expr {([dict get $v v8] - [dict get $v v7]) / 32.0}]]
    return [dict create pd_steps $pd_steps pu_steps $pu_steps pd_pair $pd_pair pu_pair $pu_pair \
                close_ns $close_ns]
}

# the bias lines that put the aimed unit step on in_dac and balance the pull-ups with it
proc characterize::bias_lines {steps vdd} {
    variable vb_pd_pair
    variable vb_pu_pair
    variable lsb_target
    variable alpha_guess
    set pd_pair $vb_pd_pair
    set pu_pair $vb_pu_pair
    if {[dict exists $steps pd_pair]} { set pd_pair [dict get $steps pd_pair] }
    if {[dict exists $steps pu_pair]} { set pu_pair [dict get $steps pu_pair] }
    set target [expr {$alpha_guess * $lsb_target}]
    lassign $pd_pair pd_a pd_b
    lassign [dict get $steps pd_steps] step_a step_b
    if {$step_b <= $step_a} {
        return -code error "the pull-down step does not grow with vb_pd ($step_a, $step_b V)"
    }
    set vb_pd [expr {$pd_a + ($target - $step_a) * ($pd_b - $pd_a) / ($step_b - $step_a)}]
    lassign $pu_pair pu_a pu_b
    lassign [dict get $steps pu_steps] step_a step_b
    if {($step_b - $step_a) / ($pu_b - $pu_a) <= 0} {
        return -code error "the pull-up step does not grow as vb_pu falls ($step_a, $step_b V)"
    }
    set drop [expr {$pu_a + ($target - $step_a) * ($pu_b - $pu_a) / ($step_b - $step_a)}]
    set lines [dict create vb_pd $vb_pd vb_pu [expr {$vdd - $drop}] drop $drop]
    if {[dict exists $steps close_ns]} { dict set lines close_ns [dict get $steps close_ns] }
    return $lines
}

# The steps are not linear in the lines far from the two settings (at ff, 70 C the first
# guess of vb_pu lies 77 mV beyond them and gave pull-ups 7 % short), so a guess outside
# either pair is refined by a second bias run at 25 mV either side of both guesses.
proc characterize::lines {folder header netlist root vdd} {
    variable vb_pd_pair
    variable vb_pu_pair
    set lines [bias_lines [bias_run $folder $header $netlist $root $vdd] $vdd]
    set vb_pd [dict get $lines vb_pd]
    set drop [dict get $lines drop]
    if {$vb_pd >= [tcl::mathfunc::min {*}$vb_pd_pair] && $vb_pd <= [tcl::mathfunc::max {*}$vb_pd_pair] &&
        $drop >= [tcl::mathfunc::min {*}$vb_pu_pair] && $drop <= [tcl::mathfunc::max {*}$vb_pu_pair]} {
        return $lines
    }
    set steps [bias_run $folder $header $netlist $root $vdd \
                   [list [expr {$vb_pd - 0.025}] [expr {$vb_pd + 0.025}]] \
                   [list [expr {$drop + 0.025}] [expr {$drop - 0.025}]] bias_refined \
                   [measured_band [dict get $lines close_ns]]]
    return [bias_lines $steps $vdd]
}

# Model run at the chosen lines: the conversion's front end (sampling, auto-zero, node
# resets and the xu lift), a 60 mV pixel step for alpha, then one firing a slot of the
# pedestal and coarse cells at trim codes 64, 0 and 127, pull-down and pull-up 32, and the
# pull-up groups 32+16+8 and 64+32+16 fired at one edge
proc characterize::model_run {folder header netlist root vdd vddd vb_pd vb_pu {band {}}} {
    set deck [open [file join $folder steps.sp] w]
    write_head $deck "column steps, offset and alpha for the model" $header $netlist $root
    set firings {
        {8 inj_p 1} {9 {inj5 inj4 inj3} 0} {10 inj5 1} {11 inj5 0} {12 inj_c 1}
        {13 inj_p 1} {14 inj_c 1} {15 inj_p 1} {16 inj_c 1} {17 {inj6 inj5 inj4} 0}
    }
    set waves [script $firings 5.0 5.5 6.0]
    set waves [dict merge $waves [trim_waves tc {64 12.6 0 14.6 127}] [trim_waves tp {64 12.6 0 14.6 127}]]
    if {$band ne ""} { dict set waves close_band $band }
    column_core $deck $waves $vdd
    puts $deck "
vfd fd_s 0 [levels [list [expr {$vdd - 0.2}] 6.7 [expr {$vdd - 0.26}]]]
vb_pd vb_pd_s 0 $vb_pd
vb_pu vb_pu_s 0 $vb_pu"
    control_head $deck "v(xcol.in_dac) v(xcol.in_sig) v(col)" 17.95
    puts $deck "meas tran dac_before find v(xcol.in_dac) at=4.95u
meas tran sig_before find v(xcol.in_sig) at=4.95u
meas tran dac_after find v(xcol.in_dac) at=6.45u
meas tran col_a find v(col) at=6.45u
meas tran sig_a find v(xcol.in_sig) at=6.45u
meas tran col_b find v(col) at=7.9u
meas tran sig_b find v(xcol.in_sig) at=7.9u"
    foreach slot {7 8 9 10 11 12 13 14 15 16 17} {
        puts $deck "meas tran v$slot find v(xcol.in_dac) at=[us [expr {$slot + 0.95}]]"
    }
    puts $deck ".endc\n.end"
    close $deck

    set log [simulate $folder steps]
    set names {dac_before sig_before dac_after col_a sig_a col_b sig_b v7 v8 v9 v10 v11 v12 v13 v14 v15 v16 v17}
    set v [spicelog::read_log $log $names]
    dict with v {}
    set pd_unit [expr {($v9 - $v10) / 32.0}]
    set pu_unit [expr {($v11 - $v10) / 32.0}]
    return [dict create \
        vdd $vdd \
        vcm [expr {$vdd - 0.25}] \
        alpha [expr {($sig_a - $sig_b) / ($col_a - $col_b)}] \
        step_pd_unit_v $pd_unit \
        step_pu_unit_v $pu_unit \
        step_coarse_64_v [expr {$v11 - $v12}] \
        step_coarse_0_v [expr {$v13 - $v14}] \
        step_coarse_127_v [expr {$v15 - $v16}] \
        step_pedestal_64_v [expr {$v7 - $v8}] \
        step_pedestal_0_v [expr {$v12 - $v13}] \
        step_pedestal_127_v [expr {$v14 - $v15}] \
        group56_ratio [expr {($v9 - $v8) / (56.0 * $pu_unit)}] \
        group112_ratio [expr {($v17 - $v16) / (112.0 * $pu_unit)}] \
        offset_v [expr {($dac_before - $sig_before) - ($dac_after - $sig_a)}]]
}
