# c-ciDAC bench at the bias lines that the calibration sets at this corner: the bias run
# of the column bench, then benches/cidac.sp with those lines

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spicelog.tcl]
source [file join $root scripts characterize.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "cidac: $name is not set, so this is not a signoff run"
        exit 2
    }
    return $::env($name)
}

set folder [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set vdd [need SIGNOFF_VDD]

if {[catch {
    set lines [characterize::lines $folder $header $netlist $root $vdd]
} message]} {
    puts stderr "cidac: bias run failed: $message"
    exit 1
}
set vb_pd [dict get $lines vb_pd]
set vb_pu [dict get $lines vb_pu]

# the plain deck, with the kit, the cells and the calibrated lines
set channel [open [file join $root benches cidac.sp] r]
set text [read $channel]
close $channel
set body {}
set lines_set 0
foreach line [lrange [split $text \n] 1 end] {
    if {[regexp {^\.include spice/(\S+)$} $line -> file]} {
        set line ".include [file join $root spice $file]"
    } elseif {[regexp {^\.param vdd=} $line]} {
        continue
    } elseif {[regexp {^\.param vb_pd_line=} $line]} {
        set line [format ".param vb_pd_line=%.4f vb_pu_line=%.4f" $vb_pd $vb_pu]
        incr lines_set
    }
    lappend body $line
    # an operating point that needs the transient fallback is an error
    if {$line eq ".control"} {
        lappend body "optran 1 1 1 0 0 0"
    }
}
# the deck must take the calibrated lines, never its own typical ones
if {$lines_set != 1} {
    puts stderr "cidac: benches/cidac.sp has $lines_set bias-line parameter lines, not one"
    exit 1
}
set deck [open [file join $folder cidac.sp] w]
puts $deck [lindex [split $text \n] 0]
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck [join $body \n]
close $deck

set log [file join $folder cidac.log]
cd $folder
catch {exec ngspice -b cidac.sp > $log 2>@1}
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp -line {Transient op started|operating point could not be simulated} $text line]} {
    puts stderr "cidac: the operating point did not converge ($line)"
    exit 1
}
# A failed measure keeps its old value inside the deck's loops, so any failure fails the bench.
if {[regexp -line {^\s*\.?meas(?:ure)?\s.*\mfailed|^\s*Error:\s+measure} $text line]} {
    puts stderr "cidac: a measure failed ($line)"
    exit 1
}

set names {xd_floor_margin_mv lsb_uv coarse_lsb coarse_spread_pct coarse_trim_low_pct coarse_trim_high_pct
           pedestal_lsb pedestal_code_lsb pu_pd_error_pct pu_pd_unit_error_pct xd_swing_mv
           pd1_units pd2_units pd4_units pd8_units pd16_units pd32_units pd64_units
           pu1_units pu2_units pu4_units pu8_units pu16_units pu32_units pu64_units
           lift112_units antipedestal56_units window_ns}
if {[catch {spicelog::read_log $log $names} figures]} {
    puts stderr "cidac: $figures"
    exit 1
}
puts [format "vb_pd_v = %.4f" $vb_pd]
puts [format "vb_pu_v = %.4f" $vb_pu]
foreach name $names {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
