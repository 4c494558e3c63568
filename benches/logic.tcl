# sequencer logic bench: the self-checking Icarus bench and its reset test
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logicreport.tcl]
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 2
}
set image [file join $::env(SIGNOFF_DIR) sequencer_tb.vvp]
exec iverilog -g2012 -Wall -o $image [file join $root rtl acacolumnsar_seq.sv] \
    [file join $root tests rtl acacolumnsar_seq_tb.sv] 2>@1
if {[catch {exec vvp -n $image} output]} {
    puts stderr "logic: the bench did not finish: $output"
    exit 1
}
if {[catch {logicreport::figures $output} figures]} {
    puts stderr "logic: $figures"
    exit 1
}
dict for {name value} $figures { puts "$name = $value" }
