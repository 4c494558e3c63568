source [file join [file dirname [info script]] harness.tcl]

set root $harness::root
set build [file join $root build rtl]
file mkdir $build
set sequencer [file join $root rtl acacolumnsar_seq.sv]
set wrapper [file join $root rtl acacolumnsar_cosim.sv]
set bench [file join $root tests rtl acacolumnsar_seq_tb.sv]
set bench_image [file join $build acacolumnsar_seq_tb.vvp]

proc compile {name arguments} {
    if {[catch {exec iverilog -g2012 -Wall {*}$arguments 2>@1} output]} {
        harness::fail $name [string trim $output]
        return 0
    }
    if {[string trim $output] ne ""} {
        harness::fail $name "warnings: [string trim $output]"
        return 0
    }
    harness::pass $name
    return 1
}

# wrapper with preset trims
compile compile_wrapper [list -o [file join $build acacolumnsar_cosim_check.vvp] \
    -s acacolumnsar_cosim -P acacolumnsar_cosim.TRIM_C_INIT=3 \
    -P acacolumnsar_cosim.TRIM_P_INIT=120 $sequencer $wrapper]

# self-checking bench; every check it reports becomes one result here
if {[compile compile_bench [list -o $bench_image $sequencer $bench]]} {
    if {[catch {exec timeout 300 vvp -n $bench_image 2>@1} output]} {
        harness::fail bench_run "vvp stopped: [string range $output end-2000 end]"
    } else {
        set closing ""
        foreach line [split $output \n] {
            if {[regexp {^PASS (\S+)} $line -> name]} {
                harness::pass "bench.$name"
            } elseif {[regexp {^FAIL (.*)$} $line -> detail]} {
                harness::fail "bench.[lindex $detail 0]" $detail
            } elseif {[regexp {^(ERROR |start to code_valid)} $line]} {
                puts "  $line"
            } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line]} {
                set closing $line
            } elseif {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> name value]} {
                harness::expect_equal "bench.$name" $value 0
            }
        }
        if {$closing eq ""} {
            harness::fail bench_closing_line "the bench printed no closing count"
        }
    }
}

harness::finish
