source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root scripts fit.tcl]

set fit_script [file join $harness::root scripts fit.tcl]
set cases [file join $harness::root tests cases]

# points on a line
harness::expect_near on_line_error \
    [fit::error_lsb {{0.01 23.48} {0.13 269.24} {0.29 596.92} {0.47 965.56}}] 0.0 1e-9
lassign [fit::line {{0.01 23.48} {0.13 269.24} {0.29 596.92} {0.47 965.56}}] intercept slope
harness::expect_near on_line_slope $slope 2048.0 1e-9
harness::expect_near on_line_intercept $intercept 3.0 1e-9

# falling line, to catch a lost sign
lassign [fit::line {{0.0 500} {0.1 300} {0.2 100}}] intercept slope
harness::expect_near falling_slope $slope -2000.0 1e-9
harness::expect_near falling_intercept $intercept 500.0 1e-9

# Residuals orthogonal to 1 and drop leave the line unchanged, so the answer
# is the largest residual itself.
harness::expect_near worst_inside \
    [fit::error_lsb {{0.0 7} {0.1 202} {0.2 405} {0.3 606}}] 3.0 1e-9
harness::expect_near worst_inside_reversed \
    [fit::error_lsb {{0.3 606} {0.2 405} {0.1 202} {0.0 7}}] 3.0 1e-9
harness::expect_near worst_positive \
    [fit::error_lsb {{0.0 3} {0.1 208} {0.2 405} {0.3 604}}] 3.0 1e-9
harness::expect_near worst_positive_reversed \
    [fit::error_lsb {{0.3 604} {0.2 405} {0.1 208} {0.0 3}}] 3.0 1e-9
harness::expect_near worst_late \
    [fit::error_lsb {{0.0 6} {0.1 205} {0.2 402} {0.3 607}}] 3.0 1e-9
harness::expect_near worst_late_reversed \
    [fit::error_lsb {{0.3 607} {0.2 402} {0.1 205} {0.0 6}}] 3.0 1e-9
harness::expect_near three_pairs [fit::error_lsb {{0 101} {1 108} {2 121}}] 2.0 1e-9
harness::expect_near half_lsb [fit::error_lsb {{0 100.5} {1 109} {2 120.5}}] 1.0 1e-9

# bad input
harness::expect_error two_pairs {fit::error_lsb {{0.0 7} {0.3 606}}} {at least 3 pairs}
harness::expect_error no_pairs {fit::error_lsb {}} {at least 3 pairs}
harness::expect_error repeated_drop {fit::error_lsb {{0.1 7} {0.1 9} {0.2 405}}} {appears twice}
harness::expect_error repeated_drop_spelling {fit::error_lsb {{0.1 7} {0.10 9} {0.2 405}}} {appears twice}
harness::expect_error not_number {fit::error_lsb {{0.0 7} {0.1 x} {0.2 405}}} {not a number}
harness::expect_error nan_code {fit::error_lsb {{0.0 7} {0.1 NaN} {0.2 405}}} {not a number}
harness::expect_error hex_code {fit::error_lsb {{0.0 7} {0.1 0x10} {0.2 405}}} {not a number}
harness::expect_error triple {fit::error_lsb {{0.0 7} {0.1 2 3} {0.2 405}}} {not a pair}

# command line
proc run_fit {file} {
    set status [catch {exec tclsh $::fit_script [file join $::cases $file] 2>@1} output]
    return [list $status [string trim $output]]
}

lassign [run_fit fit_known.txt] status output
harness::expect_equal command_known_status $status 0
harness::expect_equal command_known_output $output "fit_error_lsb = 3"
foreach file {fit_garbled.txt fit_not_number.txt fit_two_pairs.txt missing.txt} {
    lassign [run_fit $file] status output
    if {$status != 0 && ![string match "*fit_error_lsb*" $output]} {
        harness::pass "command_rejects_$file"
    } else {
        harness::fail "command_rejects_$file" "status $status, output \"$output\""
    }
}

harness::finish
