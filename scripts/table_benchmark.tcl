#!/usr/bin/env tclsh
# Benchmark of the gm/ID tables: build times against the raw ngspice runs, lookups, sizes and memory.
# Every table is built into FOLDER, never into build/tables. The pinned runs use the two cores of
# --cores, the single runs the core of --single (the first of --cores unless given), and the runs on all
# cores use every core of the machine (--wide 0 leaves them out).
#
# usage: tclsh scripts/table_benchmark.tcl [--cores 0,1] [--single 1] [--wide 8] FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gimsize

set usage "usage: tclsh scripts/table_benchmark.tcl \[--cores A,B\] \[--single CORE\] \[--wide JOBS\] FOLDER"

proc seconds {start} {
    return [expr {([clock microseconds] - $start) / 1e6}]
}

# sizing tables as {device corner temperature}
proc sizing_tables {} {
    set tables {}
    foreach device $gimsize::grid::devices {
        foreach pair $gimsize::grid::sizing {
            lappend tables [list $device {*}$pair]
        }
    }
    return $tables
}

# busy fraction of each core from two samples of /proc/stat
proc core_sample {} {
    set channel [open /proc/stat r]
    set sample {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^cpu(\d+)\s+(.*)$} $line -> core counts]} {
            set idle [expr {[lindex $counts 3] + [lindex $counts 4]}]
            set total [tcl::mathop::+ {*}$counts]
            lappend sample $core [list $idle $total]
        }
    }
    close $channel
    return $sample
}

proc core_load {before after} {
    set loads {}
    foreach {core counts} $after {
        lassign $counts idle total
        lassign [dict get $before $core] idle0 total0
        set span [expr {$total - $total0}]
        lappend loads $core [expr {$span > 0 ? round(100.0 * (1 - ($idle - $idle0) / double($span))) : 0}]
    }
    return $loads
}

proc format_loads {loads} {
    return [join [lmap {core load} $loads {string cat $core: $load%}] " "]
}

# one command under /usr/bin/time -v: wall seconds, peak kB, its output and the load of every core
proc measured {command} {
    global folder
    set report [file join $folder time.txt]
    set before [core_sample]
    set start [clock microseconds]
    set output [exec /usr/bin/time -v -o $report {*}$command 2>@1]
    set wall [seconds $start]
    set loads [core_load $before [core_sample]]
    set channel [open $report r]
    set text [read $channel]
    close $channel
    regexp {Maximum resident set size \(kbytes\): (\d+)} $text -> peak
    return [dict create wall $wall peak $peak output $output loads $loads]
}

# short checksums of the code that the runs load
proc code_checksums {} {
    global root
    set files [lsort [glob -directory [file join $root gimsize] *.tcl]]
    lappend files [file join $root bin gimsize]
    return [join [lmap {sum file} [exec sha256sum {*}$files] {
        string cat [file tail $file] " " [string range $sum 0 11]
    }] ", "]
}

proc note {line} {
    global log
    puts $line
    puts $log $line
    flush $log
}

# modes run as subprocesses

# Builds TABLES with the build procedures timed, and prints the time of each phase. The runs' time
# holds the packing, as each sweep is packed when its run ends. Each procedure is wrapped rather than
# traced, because an execution trace made pack_sweep several times slower.
proc mode_build {folder jobs tables} {
    array set ::phases {runs 0 packing 0}
    foreach {name procedure} {runs gimsize::tables::run_all packing gimsize::tables::pack_sweep} {
        rename $procedure ${procedure}_timed
        proc $procedure args [string map [list NAME $name PROCEDURE ${procedure}_timed] {
            set start [clock microseconds]
            try {
                return [PROCEDURE {*}$args]
            } finally {
                set ::phases(NAME) [expr {$::phases(NAME) + [clock microseconds] - $start}]
            }
        }]
    }
    set start [clock microseconds]
    foreach table $tables {
        gimsize::tables::build $folder {*}$table -jobs $jobs -force 1 -progress {apply {{line} {}}}
    }
    set total [seconds $start]
    puts "phases total $total runs [expr {$::phases(runs) / 1e6}] packing [expr {$::phases(packing) / 1e6}]"
}

# Single-point lookups and lookups by gm/ID at fixed pseudo-random points, at finger width WIDTH (the
# table's widest if empty). A lookup that fails is counted and the loop goes on.
proc mode_lookups {folder count gmid_count {width ""}} {
    set start [clock microseconds]
    set table [gimsize::tables::open_table $folder sg13_hv_nmos tt 27]
    set open [seconds $start]
    set lengths [dict get $table length]
    expr {srand(1)}
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {0.45 + 9.55 * rand()}] [expr {0.3 + 3.0 * rand()}] \
            [expr {0.1 + 3.2 * rand()}] [expr {2.0 * rand()}]
    }
    set failed 0
    set start [clock microseconds]
    foreach {length vgs vds vsb} $points {
        if {[catch {gimsize::gmid::lookup $table gm $length $vgs $vds $vsb $width}]} {
            incr failed
        }
    }
    set lookup [seconds $start]
    set gmid_failed 0
    set start [clock microseconds]
    for {set i 0} {$i < $gmid_count} {incr i} {
        set length [lindex $lengths [expr {$i % [llength $lengths]}]]
        if {[catch {gimsize::gmid::at_gmid $table vgs $length [expr {5 + $i % 16}] 1.65 0.0 $width}]} {
            incr gmid_failed
        }
    }
    set by_gmid [seconds $start]
    if {$width eq ""} {
        set width [gimsize::tables::widest $table]
    }
    puts "lookups width $width open $open lookup $count $lookup failed $failed at_gmid $gmid_count $by_gmid failed $gmid_failed"
}

# chart and export of one table
proc mode_outputs {folder} {
    set table [gimsize::tables::open_table $folder sg13_hv_nmos tt 27]
    set start [clock microseconds]
    gimsize::chart::draw $table [file join $folder charts]
    set chart [seconds $start]
    set file [file join $folder sg13_hv_nmos_tt_27.csv]
    set start [clock microseconds]
    gimsize::chart::export $table $file
    set export [seconds $start]
    set channel [open $file r]
    set rows -1
    while {[gets $channel line] >= 0} {
        incr rows
    }
    close $channel
    puts "outputs chart $chart export $export rows $rows bytes [file size $file]"
}

# Packing of every finished sweep folder of the floor, each REPEATS times in a row, as a build packs it.
# Prints, for each table, the sweeps and the mean, least and most time of one packing.
proc mode_packing {folder repeats} {
    foreach table [sizing_tables] {
        lassign $table device corner temperature
        set grid [gimsize::tables::grid $device]
        set times {}
        foreach length [dict get $grid length] {
            foreach vsb [dict get $grid vsb] {
                set sweep [file join $folder decks ${device}_${corner}_$temperature L${length}_VSB$vsb]
                set start [clock microseconds]
                for {set i 0} {$i < $repeats} {incr i} {
                    set packed [gimsize::tables::pack_sweep $sweep $device $grid]
                }
                lappend times [expr {[seconds $start] / $repeats}]
            }
        }
        set bytes [tcl::mathop::+ {*}[lmap block $packed {string length $block}]]
        puts [format "packing %s: %d sweeps of %d bytes, %d times each, mean %.4f s, least %.4f s, most %.4f s, sum %.2f s" \
            $table [llength $times] $bytes $repeats [expr {[tcl::mathop::+ {*}$times] / [llength $times]}] \
            [tcl::mathfunc::min {*}$times] [tcl::mathfunc::max {*}$times] [tcl::mathop::+ {*}$times]]
    }
}

# raw ngspice runs of every sweep deck of TABLES, one at a time on CORE
proc floor {folder core tables} {
    set spiceinit [file join [gimsize::tables::kit] .spiceinit]
    set results {}
    foreach table $tables {
        lassign $table device corner temperature
        set grid [gimsize::tables::grid $device]
        set times {}
        foreach length [dict get $grid length] {
            foreach vsb [dict get $grid vsb] {
                set sweep [file join $folder decks ${device}_${corner}_$temperature L${length}_VSB$vsb]
                file mkdir $sweep
                set channel [open [file join $sweep sweep.spice] w]
                puts -nonewline $channel [gimsize::tables::deck $device $corner $temperature $length $vsb $grid]
                close $channel
                file copy -force $spiceinit [file join $sweep .spiceinit]
                set start [clock microseconds]
                exec taskset -c $core env PDK=ihp-sg13g2 sh -c {cd "$1" && exec ngspice -b sweep.spice > ngspice.out 2>&1} sh $sweep
                lappend times [seconds $start]
            }
        }
        lappend results $table $times
    }
    return $results
}

proc main {arguments} {
    global root usage folder log
    if {[lindex $arguments 0] eq "--mode"} {
        set arguments [lassign $arguments - mode]
        switch -- $mode {
            build { mode_build {*}[lrange $arguments 0 1] [lrange $arguments 2 end] }
            lookups { mode_lookups {*}$arguments }
            outputs { mode_outputs {*}$arguments }
            packing { mode_packing {*}$arguments }
        }
        return
    }

    set cores 0,1
    set single ""
    set wide [gimsize::tables::cores]
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --cores { set cores $value }
            --single { set single $value }
            --wide { set wide $value }
            default { error $usage }
        }
    }
    if {[llength $arguments] != 1 || ![string is integer -strict $wide] || $wide < 0} {
        error $usage
    }
    set folder [file normalize [lindex $arguments 0]]
    if {$folder eq [file normalize [file join $root build tables]]} {
        error "build/tables holds the project's tables: give another folder"
    }
    file mkdir $folder
    set tables_folder [file join $folder tables]
    set log [open [file join $folder benchmark.txt] w]
    set first [expr {$single eq "" ? [lindex [split $cores ,] 0] : $single}]
    set script [file normalize [info script]]
    set gimsize [file join $root bin gimsize]
    set one {sg13_hv_nmos tt 27}

    # machine
    set channel [open /proc/cpuinfo r]
    set text [read $channel]
    close $channel
    regexp -line {^model name\s*:\s*(.*)$} $text -> model
    note "machine: $model, [regexp -all -line {^processor\s*:} $text] cores, [gimsize::tables::ngspice_version], Tcl [info patchlevel]"
    note "pinned cores: $cores; single runs on core $first; wide runs: [expr {$wide ? "--jobs $wide on every core" : "left out"}]"
    note "load average at start: [string range [exec cat /proc/loadavg] 0 13]"
    note "ngspice processes running at start: [llength [lsearch -all [split [exec ps -eo comm] \n] ngspice]]"
    set code [code_checksums]
    note "code: $code"

    # floor: every sweep deck alone on one core
    set before [core_sample]
    set start [clock microseconds]
    set floor [floor $folder $first [sizing_tables]]
    set loads [core_load $before [core_sample]]
    set sums {}
    foreach {table times} $floor {
        set sum [tcl::mathop::+ {*}$times]
        dict set sums $table $sum
        note [format "floor %s: %d runs, sum %.2f s, least %.3f s, most %.3f s" $table [llength $times] \
            $sum [tcl::mathfunc::min {*}$times] [tcl::mathfunc::max {*}$times]]
    }
    note [format "floor of %d sizing tables: sum %.2f s (the loop took %.2f s, load %s)" \
        [llength [sizing_tables]] [tcl::mathop::+ {*}[dict values $sums]] [seconds $start] [format_loads $loads]]

    # packing of the floor's sweeps
    set run [measured [list taskset -c $first tclsh $script --mode packing $folder 3]]
    note "packing on core $first (wall [format %.2f [dict get $run wall]] s, peak [dict get $run peak] kB, load [format_loads [dict get $run loads]]):\n[dict get $run output]"
    file delete -force [file join $folder decks]

    # one table, pinned, as the command line runs it
    set run [measured [list taskset -c $cores tclsh $gimsize --tables $tables_folder --jobs 2 --force tables {*}$one]]
    note [format "build %s, --jobs 2 on cores %s: %.2f s, peak %d kB, load %s" $one $cores \
        [dict get $run wall] [dict get $run peak] [format_loads [dict get $run loads]]]

    # one table, timed by phase
    set run [measured [list taskset -c $cores tclsh $script --mode build $tables_folder 2 $one]]
    note [format "timed build %s, --jobs 2 on cores %s: %s (wall %.2f s)" $one $cores \
        [dict get $run output] [dict get $run wall]]

    # every sizing table, pinned
    set run [measured [list taskset -c $cores tclsh $gimsize --tables $tables_folder --jobs 2 --force tables --sizing]]
    note [format "build %d sizing tables, --jobs 2 on cores %s: %.2f s, peak %d kB, load %s" [llength [sizing_tables]] $cores \
        [dict get $run wall] [dict get $run peak] [format_loads [dict get $run loads]]]
    set run [measured [list taskset -c $cores tclsh $script --mode build $tables_folder 2 {*}[sizing_tables]]]
    note [format "timed build of %d sizing tables, --jobs 2 on cores %s: %s (wall %.2f s)" [llength [sizing_tables]] $cores \
        [dict get $run output] [dict get $run wall]]

    # every sizing table, every core
    if {$wide > 0} {
        set before [core_sample]
        after 3000
        note "load of every core in the 3 s before the wide run: [format_loads [core_load $before [core_sample]]]"
        note "ngspice processes running before the wide run: [llength [lsearch -all [split [exec ps -eo comm] \n] ngspice]]"
        set run [measured [list tclsh $gimsize --tables $tables_folder --jobs $wide --force tables --sizing]]
        note [format "build %d sizing tables, --jobs %d on every core: %.2f s, peak %d kB, load %s" [llength [sizing_tables]] $wide \
            [dict get $run wall] [dict get $run peak] [format_loads [dict get $run loads]]]
        set before [core_sample]
        after 3000
        note "load of every core in the 3 s after the wide run: [format_loads [core_load $before [core_sample]]]"
    }

    # lookups, chart and export
    foreach width {{} 0.89} {
        set run [measured [list taskset -c $first tclsh $script --mode lookups $tables_folder 20000 200 {*}$width]]
        note [format "lookup session on core %s: %s (wall %.2f s, peak %d kB, load %s)" $first \
            [dict get $run output] [dict get $run wall] [dict get $run peak] [format_loads [dict get $run loads]]]
    }
    set run [measured [list taskset -c $first tclsh $script --mode outputs $tables_folder]]
    note [format "chart and export on core %s: %s (wall %.2f s, peak %d kB, load %s)" $first \
        [dict get $run output] [dict get $run wall] [dict get $run peak] [format_loads [dict get $run loads]]]

    # sizes, and the same bytes as the project's tables where those exist
    foreach table [sizing_tables] {
        set path [gimsize::tables::path $tables_folder {*}$table]
        set project [gimsize::tables::path [file join $root build tables] {*}$table]
        set same "no table in build/tables"
        if {[file exists $project]} {
            set same [expr {[catch {exec cmp -s $path $project}] ? "differs from build/tables" : "same bytes as build/tables"}]
        }
        note "size $table: [file size $path] bytes, $same"
    }
    if {[code_checksums] eq $code} {
        note "code unchanged during the run"
    } else {
        note "code changed during the run: [code_checksums]"
    }
    close $log
}

if {[catch {main $argv} message]} {
    puts stderr "table_benchmark: $message"
    exit 1
}
