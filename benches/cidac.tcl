# c-ciDAC bench at the bias lines that the calibration sets at this corner. The cells fire
# inside the column subcircuit, driven from scripted logic levels with 0.2 ns edges through
# the column's level shifters, window and inject gates, as in the block runs.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spicelog.tcl]
source [file join $root scripts characterize.tcl]
source [file join $root scripts cidacbench.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "cidac: $name is not set, so this is not a signoff run"
        exit 2
    }
    return $::env($name)
}

proc fail {message} {
    puts stderr "cidac: $message"
    exit 1
}

set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vdd [need SIGNOFF_VDD]
set corner [need SIGNOFF_CORNER]

# The window-delay comparison runs at the slow and fast corners, the line-impedance sweep
# at the typical one. The rhigh of the delay is sized for about 10 ns at each corner
# (11.5 ns at ss, -20 C and 10.3 ns at ff, 70 C in a deck of the delay alone).
set delay_resistors {ss 23u ff 56u}
set line_corners {tt}

if {[catch {
    set lines [characterize::lines $folder $header $netlist $root $vdd]
} message]} {
    fail "bias run failed: $message"
}
set vb_pd [dict get $lines vb_pd]
set vb_pu [dict get $lines vb_pu]
set band [characterize::measured_band [dict get $lines close_ns]]

# firings {slot {inject lines} dn} after the xu lift of slots 2 and 3, and the main run's
# resets (see scripts/cidacbench.tcl for the slots that each figure reads)
set front {{5 inj0 1} {6 inj0 0} {7 inj5 1} {8 inj5 0}}
set main {{11 {inj6 inj5 inj4} 0} {12 {inj5 inj4 inj3} 0}}
for {set slot 13} {$slot <= 20} {incr slot 2} {
    lappend main [list $slot inj0 1] [list [expr {$slot + 1}] inj0 0]
}
set slot 21
foreach line {inj1 inj2 inj3 inj4 inj5 inj6} {
    lappend main [list $slot $line 1] [list [expr {$slot + 1}] $line 0]
    incr slot 2
}
foreach first {35 46 57} {
    lappend main [list $first inj_p 1]
    for {set slot [expr {$first + 1}]} {$slot <= $first + 8} {incr slot} {
        lappend main [list $slot inj_c 1]
    }
}
lappend main {66 {inj0 inj1 inj2 inj3 inj4 inj5} 1} {67 {inj5 inj1} 1}
set rst_u {0 1.5 vddd 9.0 0 9.5 vddd}
set rst_cd {0 4.0 vddd 9.0 0 10.0 vddd 33.0 0 34.0 vddd 44.0 0 45.0 vddd 55.0 0 56.0 vddd}
set az {0 4.5 vddd 9.0 0 10.5 vddd 33.0 0 34.5 vddd 44.0 0 45.5 vddd 55.0 0 56.5 vddd}
set stop 67.95

# Line-impedance sweep at tt: after a reset of every node, the units and the 64 cells
# at 10, 1 and 100 kOhm of source impedance on both lines, with the column's own decoupling
set line_sections {}
set line_network {}
if {$corner in $line_corners} {
    set line_sections {r10k 70 r1k 76 r100k 82}
    foreach {suffix first} $line_sections {
        lappend main [list $first inj0 1] [list [expr {$first + 1}] inj0 0] \
            [list [expr {$first + 2}] inj6 1] [list [expr {$first + 3}] inj6 0]
        set reset [expr {$first - 2}]
        lappend rst_u $reset 0 [expr {$reset + 0.5}] vddd
        lappend rst_cd $reset 0 [expr {$reset + 1.0}] vddd
        lappend az $reset 0 [expr {$reset + 1.5}] vddd
    }
    set stop 85.95
    # 90 kOhm in series with the 10 kOhm line, shorted except at 100 kOhm, and 1.111 kOhm
    # beside it at 1 kOhm; the switches change in the resets
    foreach line {vb_pd vb_pu} {
        append line_network "
rslow_$line ${line}_src ${line}_s 90k
sslow_$line ${line}_src ${line}_s short 0 line_switch
rfast_$line ${line}_src fast_$line 1.1111k
sfast_$line fast_$line $line fast 0 line_switch"
    }
    append line_network "
vshort short 0 [characterize::levels {1 80.0 0}]
vfast fast 0 [characterize::levels {0 74.0 1 80.0 0}]
.model line_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e14"
}
set main_waves [dict create rst_u_n [characterize::levels $rst_u] rst_cd_n [characterize::levels $rst_cd] \
                    az_n [characterize::levels $az]]

# one deck: the column at this corner's lines, the pixel at its reset level and in_sig at vcm
proc write_deck {name title spice_root firings codes stop measures {extra_waves {}} {saves {}} {network {}}} {
    global folder header netlist root vdd vb_pd vb_pu
    set deck [open [file join $folder $name.sp] w]
    characterize::write_head $deck $title $header $netlist $spice_root
    puts $deck ".option reltol=1e-5"
    set waves [characterize::script $firings 4.0 4.5 [expr {$stop + 1}]]
    set waves [dict merge $waves [characterize::trim_waves tc $codes] \
                   [characterize::trim_waves tp $codes] $extra_waves]
    dict set waves close_band $::band
    characterize::column_core $deck $waves $vdd
    set node [expr {$network eq "" ? "s" : "src"}]
    puts $deck "
vfd fd_s 0 {vdd-0.2}
vb_pd vb_pd_$node 0 [format %.4f $vb_pd]
vb_pu vb_pu_$node 0 [format %.4f $vb_pu]$network"
    characterize::control_head $deck "v(xcol.in_dac) v(xcol.xd) v(xcol.win) v(xcol.win_start) v(vb_pd) v(vb_pu) $saves" $stop
    puts $deck [join $measures \n]
    puts $deck ".endc\n.end"
    close $deck
}

# A measure prints seven digits, which is 1 uV on in_dac and 0.2 % of a unit step, so
# in_dac is read against its level before the first firing.
proc slot_measures {first last {suffix ""}} {
    set measures [list "meas tran dac_ref find v(xcol.in_dac) at=3.9u" "let dac = v(xcol.in_dac) - dac_ref"]
    for {set slot $first} {$slot <= $last} {incr slot} {
        lappend measures "meas tran v$slot$suffix find dac at=[characterize::us [expr {$slot + 0.95}]]"
    }
    return $measures
}

set idle_measures {
    "meas tran vb_pd_idle find v(vb_pd) at=3.9u"
    "meas tran vb_pu_idle find v(vb_pu) at=3.9u"
}

# Runs the deck and reads its figures. Any failed measure fails the bench, and the lines
# measured in the deck must be the calibrated ones.
proc run {name names} {
    global folder vb_pd vb_pu
    if {[catch {characterize::simulate $folder $name} log]} {
        fail $log
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*\.?meas(?:ure)?\s.*\mfailed|^\s*Error:\s+measure} $text line]} {
        fail "$name: a measure failed ($line)"
    }
    if {[catch {spicelog::read_log $log [concat $names vb_pd_idle vb_pu_idle]} figures]} {
        fail "$name: $figures"
    }
    foreach {line calibrated} [list vb_pd $vb_pd vb_pu $vb_pu] {
        set measured [dict get $figures ${line}_idle]
        if {abs($measured - $calibrated) > 1e-3} {
            fail "$name: $line reads $measured V in the deck against the calibrated [format %.4f $calibrated] V"
        }
    }
    return $figures
}

proc names {first last} {
    set names {}
    for {set slot $first} {$slot <= $last} {incr slot} {
        lappend names v$slot
    }
    return $names
}

set half [expr {$vdd / 2.0}]
set last [expr {int($stop)}]
write_deck cidac_main "c-ciDAC in the column at trim codes 64, 0 and 127" $root \
    [concat $front $main] {64 44.0 0 55.0 127} $stop \
    [concat [slot_measures 4 $last] $idle_measures [list \
         "meas tran window trig v(xcol.win) val=$half rise=1 td=12.9u targ v(xcol.win) val=$half fall=1 td=12.9u" \
         "meas tran xd_reset find v(xcol.xd) at=55.9u" \
         "meas tran xd_min min v(xcol.xd) from=56u to=67.95u"]] \
    $main_waves {} $line_network
set main_run [run cidac_main [concat [names 4 $last] window xd_reset xd_min]]
if {[catch {cidacbench::figures $main_run} figures]} {
    fail $figures
}

# Window-delay comparison: the front again, in a copy of the column whose window start
# passes through about 10 ns more of inverter, rhigh and MIM delay
set extra {}
if {[dict exists $delay_resistors $corner]} {
    set late [file join $folder late spice]
    file mkdir $late
    foreach file {cidac comparator inject_gate} {
        file copy -force [file join $root spice $file.spice] $late
    }
    set channel [open [file join $root spice column.spice] r]
    set text [read $channel]
    close $channel
    set devices "
* a further start delay of about 10 ns, for the cidac bench's comparison only
xdl_ip dl_a win_start vdda_win_sw vdda_win_sw sg13_hv_pmos w=0.6u l=0.45u
xdl_in dl_a win_start vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xdl_r dl_a dl_b vssa rhigh w=0.5u l=[dict get $delay_resistors $corner]
xdl_c dl_b vssa cap_cmim w=8u l=8u m=1
xdl_op win_start_late dl_b vdda_win_sw vdda_win_sw sg13_hv_pmos w=0.6u l=0.45u
xdl_on win_start_late dl_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u
xw_wsl win_start_late vssa cparasitic c=2f"
    if {[catch {cidacbench::delayed_window $text $devices} text]} {
        fail $text
    }
    set channel [open [file join $late column.spice] w]
    puts $channel $text
    close $channel
    write_deck cidac_late "c-ciDAC front with the window start delayed further" [file join $folder late] \
        $front 64 8.95 \
        [concat [slot_measures 4 8] $idle_measures \
             [list "meas tran start_delay trig v(xcol.win_start) val=$half rise=1 td=4.9u targ v(xcol.win_start_late) val=$half rise=1 td=4.9u"]] \
        {} v(xcol.win_start_late)
    set delayed [run cidac_late [concat [names 4 8] start_delay]]
    if {[catch {cidacbench::front_shift $main_run $delayed} shift]} {
        fail $shift
    }
    lappend extra window_start_delay_ns [expr {1e9 * [dict get $delayed start_delay]}] \
        window_delay_shift_pct $shift
}

foreach {suffix first} $line_sections {
    if {[catch {cidacbench::line_weights $main_run $first} weights]} {
        fail $weights
    }
    dict for {name value} $weights {
        lappend extra ${name}_$suffix $value
    }
}

puts [format "vb_pd_v = %.4f" $vb_pd]
puts [format "vb_pu_v = %.4f" $vb_pu]
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
foreach {name value} $extra {
    puts [format "%s = %.6g" $name $value]
}
# CPU time of the bench's ngspice processes (user and system)
puts [format "cpu_seconds = %.1f" $characterize::cpu_seconds]
