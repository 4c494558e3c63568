package require Tcl 8.6
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config crossed/acacolumnsar_crossed.toml
set report doc/crossed-corners.md
set work build/crossed

# longest first, so that the two slots finish close together
set benches {cidac droop comparator window preamp powerdown noise level_shifter sample_tg}

# a subset of benches can be named after the configuration, while working
if {[llength $argv] > 0} {
    set config [lindex $argv 0]
}
if {[llength $argv] > 1} {
    set benches [lrange $argv 1 end]
}
set slots 2
set limit_seconds 2700

# corners and rows of the configuration
proc read_config {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set corners {}
    set rows {}
    set section ""
    set entry {}
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[regexp {^\[\[?([a-z.]+)\]\]?$} $line -> next]} {
            if {$section eq "corner"} {
                lappend corners $entry
            } elseif {$section eq "spec"} {
                lappend rows $entry
            }
            set section $next
            set entry {}
            continue
        }
        if {$section ni {corner spec}} {
            continue
        }
        if {[regexp {^([a-z_]+)\s*=\s*"([^"]*)"\s*$} $line -> key value]} {
            dict set entry $key $value
        } elseif {[regexp {^([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set entry $key $value
        } elseif {[regexp {^params\s*=\s*\{\s*vddd\s*=\s*([-+0-9.eE]+)\s*\}$} $line -> value]} {
            dict set entry vddd $value
        }
    }

    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "a \[\[spec\]\] row of $path has no $key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "row [dict get $row name] of $path has neither min nor max"
        }
    }
    foreach corner $corners {
        foreach key {name process vdd vddd temp res} {
            if {![dict exists $corner $key]} {
                error "a \[\[corner\]\] of $path has no $key"
            }
        }
    }
    if {[llength $corners] == 0 || [llength $rows] == 0} {
        error "$path has no corners or no rows"
    }
    return [list $corners $rows]
}

lassign [read_config $config] corner_entries rows
set corners [lmap entry $corner_entries {dict get $entry name}]

# job queue
file mkdir $work/logs
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set running 0
set results [dict create]

proc start_next {} {
    global queue running slots config work limit_seconds
    while {$running < $slots && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job bench corner
        set out $work/$bench/$corner
        set log [open $work/logs/$bench.$corner.log w]
        set command [list timeout -k 60 $limit_seconds signoff sim $config $bench \
            --corner $corner --out $out -j 1]
        puts $log "# [join $command]"
        puts "start $bench at $corner"
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0 -buffering line
        fileevent $channel readable [list collect $channel $log $bench $corner]
        incr running
    }
    if {$running == 0} {
        set ::finished 1
    }
}

proc collect {channel log bench corner} {
    global running results
    while {[gets $channel line] >= 0} {
        puts $log $line
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status "$code"
        }
    }
    puts $log "# exit status $status"
    close $log
    dict set results $bench $corner $status
    puts "done $bench at $corner, exit status $status"
    incr running -1
    start_next
}

# sources that can move a figure, with uncommitted changes
proc changed_sources {} {
    set paths {}
    foreach line [split [exec git status --porcelain -- benches cells spice crossed scripts/crossed.tcl] \n] {
        if {[string length $line] > 3} {
            lappend paths [string range $line 3 end]
        }
    }
    return $paths
}

set changed_before [changed_sources]
set started [clock seconds]
start_next
vwait finished
set minutes [expr {([clock seconds] - $started) / 60}]

# figures of one run, by row, from signoff's values.csv and its verdict lines
proc read_run {bench corner} {
    global work
    set figures [dict create]
    set path $work/$bench/$corner/spec/values.csv
    if {[file exists $path]} {
        set channel [open $path r]
        gets $channel header
        set columns [csv::split $header]
        while {[gets $channel line] >= 0} {
            if {[string trim $line] eq ""} {
                continue
            }
            set fields [csv::split $line]
            set record [dict create]
            foreach column $columns field $fields {
                dict set record $column $field
            }
            dict set figures [dict get $record row] $record
        }
        close $channel
    }

    set verdicts [dict create]
    set channel [open $work/logs/$bench.$corner.log r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^row (\S+), (met|missed)\M} $line -> row verdict]} {
            dict set verdicts $row $verdict
        }
    }
    close $channel
    return [list $figures $verdicts]
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict exists $row unit]} {
        append text " [dict get $row unit]"
    }
    return $text
}

# one table cell: the figure, and FAIL with the reason where it fails
proc judge {row corner figures verdicts status} {
    set name [dict get $row name]
    if {![dict exists $figures $name]} {
        if {$status == 124 || $status == 137} {
            return [list 0 "**FAIL** (timed out)"]
        }
        return [list 0 "**FAIL** (no figure, exit status $status)"]
    }
    set record [dict get $figures $name]
    set value [dict get $record value]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return [list 0 "**FAIL** (not a number: $value)"]
    }
    if {[dict get $record where] ne $corner} {
        return [list 0 "**FAIL** (figure is for [dict get $record where])"]
    }
    if {[dict get $record netlist] ne "schematic"} {
        return [list 0 "**FAIL** (figure is from the [dict get $record netlist])"]
    }

    set shown [format %.4g $value]
    set pass 1
    if {[dict exists $row min] && $value < [dict get $row min]} {
        set pass 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        set pass 0
    }
    if {![dict exists $verdicts $name]} {
        return [list 0 "**FAIL** $shown (no verdict from signoff)"]
    }
    set verdict [dict get $verdicts $name]
    if {($verdict eq "met") != $pass} {
        return [list 0 "**FAIL** $shown (signoff says $verdict)"]
    }
    if {!$pass} {
        return [list 0 "**FAIL** $shown"]
    }
    return [list 1 $shown]
}

# report
set commit [string trim [exec git rev-parse --short HEAD]]
set changed_during {}
foreach path [changed_sources] {
    if {$path ni $changed_before} {
        lappend changed_during $path
    }
}
set date [clock format [clock seconds] -format %Y-%m-%d]

set lines {}
lappend lines "# Crossed corners" ""
lappend lines "The locked corners pair slow transistors with the low supply and -20 C, and fast transistors\
with the high supply and 70 C. The specification's ranges also allow the crossings below, which\
CI does not run. They are the corners of a separate configuration ($config). It holds the\
locked and project limits of every row that these benches print but drops the rows' corners and\
at keys, so that every row is read at every crossing. The slow and fast corners of the passives (res, cap and hbt)\
are the kit's wcs and bcs." ""
lappend lines "| Crossing | Transistors | Passives | vdda (V) | vddd (V) | Temperature (C) |"
lappend lines "|---|---|---|---|---|---|"
foreach entry $corner_entries {
    lappend lines "| [join [lmap key {name process res vdd vddd temp} {dict get $entry $key}] { | }] |"
}
lappend lines ""
lappend lines "Every bench runs once at each crossing on the schematic netlists, through\
`signoff sim CONFIG BENCH --corner NAME`, two simulations at a time. Note that the benches hold\
the bias lines at their typical values (vb_pd 1.045 V, vb_pu vdda - 1.22 V) until the model's\
calibration sets them at each corner, so a cidac row can miss at a crossing for that reason\
alone. A bench that crashes, times out or prints no figure fails its rows." ""
lappend lines "## Results" ""

set header "| Bench | Figure | Limit |"
set rule "|---|---|---|"
foreach corner $corners {
    append header " $corner |"
    append rule "---|"
}
lappend lines $header $rule

set failures 0
set cells 0
foreach bench $benches {
    foreach corner $corners {
        set status [dict get $results $bench $corner]
        set runs($bench,$corner) [list {*}[read_run $bench $corner] $status]
    }
    foreach row $rows {
        lassign [split [dict get $row figure] .] row_bench figure
        if {$row_bench ne $bench} {
            continue
        }
        set line "| $bench | $figure | [limit_text $row] |"
        foreach corner $corners {
            lassign $runs($bench,$corner) figures verdicts status
            lassign [judge $row $corner $figures $verdicts $status] pass text
            append line " $text |"
            incr cells
            if {!$pass} {
                incr failures
            }
        }
        lappend lines $line
    }
}

# rows whose bench is not run here fail too, never vanish
foreach row $rows {
    set row_bench [lindex [split [dict get $row figure] .] 0]
    if {$row_bench ni $benches} {
        set line "| $row_bench | [lindex [split [dict get $row figure] .] 1] | [limit_text $row] |"
        foreach corner $corners {
            append line " **FAIL** (bench not run) |"
            incr cells
            incr failures
        }
        lappend lines $line
    }
}

lappend lines ""
lappend lines "$failures of $cells figures fail."
set crashed {}
foreach bench $benches {
    foreach corner $corners {
        set status [dict get $results $bench $corner]
        if {$status != 0} {
            lappend crashed "$bench at $corner ($status)"
        }
    }
}
if {[llength $crashed] > 0} {
    lappend lines "These runs ended with a non-zero exit status, which signoff sim also returns\
when a row is missed: [join $crashed {, }]."
}
lappend lines "The logs are in $work/logs, and each run's deck and ngspice log in $work/BENCH/CROSSING/spec."
lappend lines ""
lappend lines "## Run"
lappend lines ""
set how [expr {[info exists env(MAKELEVEL)] ? "`make crossed`" : "scripts/crossed.tcl"}]
set run "Run by $how on $date at commit $commit, on the schematic netlists, in $minutes minutes."
if {[llength $changed_before] > 0} {
    append run " At the start the working tree had uncommitted changes in [join $changed_before {, }]."
}
if {[llength $changed_during] > 0} {
    append run " These changed during the run: [join $changed_during {, }]. Each run copies its\
deck when it starts (run.sp in the run's folder), which shows the text that it used."
}
lappend lines $run
lappend lines "The column, level_shifter_pd and logic benches are not run at the crossings."

set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts "wrote $report: $failures of $cells figures fail"
exit [expr {$failures > 0}]
