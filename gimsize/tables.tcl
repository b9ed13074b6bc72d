# gm/ID tables: sweep decks, parallel ngspice runs, the table file, and point access.
# A table holds, for one device, corner and temperature, every quantity of the PSP operating point on the
# grid of gimsize::grid (length, VSB, VDS, VGS). PMOS biases are given as magnitudes, as PSP reports them.
# The file is a text header, a line "end", and packed little-endian doubles with the quantity varying
# fastest, then VGS, VDS, VSB and length.

namespace eval gimsize::tables {
    variable format 1
    variable quantities {id gm gds gmb cgg cgd cgs cdb vth vdsat sid sfl fug cdg cdd cds csg csd css cjd cjs}

    # PSP operating-point parameters that the quantities are made of
    variable saved {
        ids gm gds gmb cgg cgs cgd cdd cgsol cgdol lp_cgbov cjd vth vdss sid sfl fug
        cdg cds csg csd css cjs
    }

    # model files that a table depends on, in the kit's ngspice folder
    variable models {
        models/cornerMOShv.lib models/sg13g2_moshv_mod.lib models/sg13g2_moshv_parm.lib
        models/sg13g2_svaricaphv_mod.lib osdi/psp103.osdi
    }

    # open tables by path
    variable open_tables
    array set open_tables {}
}

proc gimsize::tables::fail {message} {
    return -code error -errorcode {GIMSIZE TABLE} $message
}

# kit and paths

proc gimsize::tables::kit {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    } else {
        set root /opt/pdk
    }
    set folder [file join $root ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $folder]} {
        fail "the kit's ngspice folder $folder is missing: set PDK_ROOT"
    }
    return $folder
}

proc gimsize::tables::check_name {device corner temperature} {
    if {$device ni $gimsize::grid::devices} {
        fail "unknown device '$device': the tables hold [join $gimsize::grid::devices {, }]"
    }
    if {$corner ni $gimsize::grid::corners} {
        fail "unknown corner '$corner' of cornerMOShv.lib: give one of [join $gimsize::grid::corners {, }]"
    }
    if {![string is integer -strict $temperature] || $temperature ni $gimsize::grid::temperatures} {
        fail "temperature '$temperature' is not built: give one of [join $gimsize::grid::temperatures {, }] C"
    }
}

proc gimsize::tables::path {folder device corner temperature} {
    return [file join $folder ${device}_${corner}_${temperature}.tbl]
}

# checksum of the model files, so that a table built on other models is refused
proc gimsize::tables::models_checksum {} {
    variable models
    set kit [kit]
    set files {}
    foreach name $models {
        set file [file join $kit $name]
        if {![file readable $file]} {
            fail "model file $file is missing"
        }
        lappend files $file
    }
    set sums [exec sha256sum {*}$files]
    set digest [lindex [exec sha256sum << $sums] 0]
    return [string range $digest 0 31]
}

# checksum of the quantities' definitions, so that a table built with others is refused too
proc gimsize::tables::definition {device} {
    variable quantities
    set digest [lindex [exec sha256sum << [list $quantities [expressions $device]]] 0]
    return [string range $digest 0 15]
}

proc gimsize::tables::ngspice_version {} {
    if {[catch {exec ngspice -v} text]} {
        fail "ngspice does not run: $text"
    }
    if {![regexp {ngspice-(\S+)} $text -> version]} {
        fail "ngspice -v gave no version: $text"
    }
    return ngspice-$version
}

# grid

# values from START to STOP in STEP, in units of the step so that no value drifts
proc gimsize::tables::steps {start stop step} {
    set count [expr {round(($stop - $start) / $step)}]
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {double(round(($start + $i * $step) * 1e6)) / 1e6}]
    }
    return $values
}

proc gimsize::tables::grid {} {
    set vds [lsort -real -unique [concat [steps {*}$gimsize::grid::vds] $gimsize::grid::vds_extra]]
    return [dict create \
        length [lmap value $gimsize::grid::lengths {expr {double($value)}}] \
        vsb [lmap value $gimsize::grid::vsb {expr {double($value)}}] \
        vds $vds \
        vgs [steps {*}$gimsize::grid::vgs] \
        width [expr {double($gimsize::grid::width)}] \
        fingers $gimsize::grid::fingers]
}

# sweep deck

proc gimsize::tables::instance {device} {
    return "@n.xm1.n$device"
}

# the quantities as ngspice expressions of the PSP operating-point parameters
# PSP gives cXY as -dQX/dVY where X and Y differ and cXX as dQX/dVX, for a PMOS as for an NMOS, so cds
# and csd are negative or near zero.
proc gimsize::tables::expressions {device} {
    set p [instance $device]
    return [list \
        id "$p\[ids\]" \
        gm "$p\[gm\]" \
        gds "$p\[gds\]" \
        gmb "$p\[gmb\]" \
        cgg "$p\[cgg\] + $p\[cgsol\] + $p\[cgdol\] + $p\[lp_cgbov\]" \
        cgd "$p\[cgd\] + $p\[cgdol\]" \
        cgs "$p\[cgs\] + $p\[cgsol\]" \
        cdb "$p\[cdd\] + $p\[cjd\] - $p\[cgd\]" \
        vth "$p\[vth\]" \
        vdsat "$p\[vdss\]" \
        sid "$p\[sid\]" \
        sfl "$p\[sfl\]" \
        fug "$p\[fug\]" \
        cdg "$p\[cdg\] + $p\[cgdol\]" \
        cdd "$p\[cdd\] + $p\[cgdol\]" \
        cds "$p\[cds\]" \
        csg "$p\[csg\] + $p\[cgsol\]" \
        csd "$p\[csd\]" \
        css "$p\[css\] + $p\[cgsol\]" \
        cjd "$p\[cjd\]" \
        cjs "$p\[cjs\]"]
}

proc gimsize::tables::deck {device corner temperature length vsb grid} {
    variable saved
    variable quantities
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    lassign $gimsize::grid::vgs start stop step
    lassign $gimsize::grid::vds vds_start vds_stop vds_step
    set saves [list v(g) v(d)]
    foreach name $saved {
        lappend saves "[instance $device]\[$name\]"
    }
    set vectors [concat v(g) v(d) [lmap name $quantities {string cat q_ $name}]]
    set sweep "dc vg 0 [expr {$sign * $stop}] [expr {$sign * $step}]"

    set lines [list "gimsize sweep: $device $corner $temperature C, L $length um, VSB $vsb V"]
    lappend lines ".lib cornerMOShv.lib mos_$corner" ".temp $temperature"
    lappend lines "Vd d 0 dc 0" "Vg g 0 dc 0" "Vb b 0 dc [expr {-$sign * $vsb}]"
    lappend lines "Xm1 d g 0 b $device w=[dict get $grid width]u l=${length}u ng=[dict get $grid fingers]"
    lappend lines ".save [join $saves]"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=15"
    set runs [list "$sweep vd 0 [expr {$sign * $vds_stop}] [expr {$sign * $vds_step}]" main]
    foreach value $gimsize::grid::vds_extra {
        lappend runs "alter vd dc=[expr {$sign * $value}]\n$sweep" extra_$value
    }
    foreach {analysis name} $runs {
        lappend lines {*}[split $analysis \n]
        foreach {quantity expression} [expressions $device] {
            lappend lines "let q_$quantity = $expression"
        }
        lappend lines "wrdata $name.txt [join $vectors]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# parallel runs

proc gimsize::tables::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# Runs every job (a folder holding sweep.spice) with at most JOBS at once, one thread each. FINISH is
# called with each folder whose run ended well, while the next runs go on, and PROGRESS with the number
# done. Returns the failed folders with their messages.
proc gimsize::tables::run_all {folders jobs progress {finish {}}} {
    variable pending $folders
    variable running 0
    variable done 0
    variable failures {}
    variable report $progress
    variable after $finish
    variable spiceinit [file join [kit] .spiceinit]
    if {![file readable $spiceinit]} {
        fail "the kit's $spiceinit is missing"
    }
    set jobs [expr {max(1, min($jobs, [llength $folders]))}]
    for {set i 0} {$i < $jobs} {incr i} {
        start_next
    }
    while {$running > 0} {
        vwait [namespace current]::running
    }
    return $failures
}

proc gimsize::tables::start_next {} {
    variable pending
    variable running
    variable spiceinit
    if {[llength $pending] == 0} {
        return
    }
    set pending [lassign $pending folder]
    file copy -force $spiceinit [file join $folder .spiceinit]
    set command [list env PDK=ihp-sg13g2 timeout 600 sh -c {cd "$1" && exec ngspice -b sweep.spice > ngspice.out 2>&1} sh $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::finished $channel $folder]
    incr running
}

proc gimsize::tables::finished {channel folder} {
    variable running
    variable done
    variable failures
    variable report
    variable after
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    start_next
    if {$failed} {
        lappend failures $folder "ngspice failed: $message (see [file join $folder ngspice.out])"
    } elseif {[llength $after] && [catch {{*}$after $folder} message]} {
        lappend failures $folder $message
    }
    incr done
    {*}$report $done
    incr running -1
}

# sweep results

# Packs one sweep folder into doubles in table order: VDS, then VGS, then quantity. Each wrdata row holds
# the sweep's scale, v(g), v(d) and the quantities, and rows of one VDS follow each other.
proc gimsize::tables::pack_sweep {folder device grid} {
    variable quantities
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set count [expr {3 + [llength $quantities]}]
    set names [concat v-sweep v(g) v(d) [lmap name $quantities {string cat q_ $name}]]
    set files [list [file join $folder main.txt]]
    foreach value $gimsize::grid::vds_extra {
        lappend files [file join $folder extra_$value.txt]
    }

    # rows by VDS
    set by_vds [dict create]
    foreach file $files {
        if {![file readable $file]} {
            fail "$file: the sweep left no result"
        }
        set channel [open $file r]
        set header [gets $channel]
        set text [read $channel]
        close $channel
        if {[catch {join $header} header] || $header ne [join $names]} {
            fail "$file: the columns are not [join $names]"
        }
        if {[catch {llength $text} length] || $length == 0 || $length % $count} {
            fail "$file: garbled result: not rows of $count values"
        }
        set drain ""
        foreach {scale gate next id gm gds gmb cgg cgd cgs cdb vth vdsat sid sfl fug cdg cdd cds csg csd css cjd cjs} $text {
            if {$next ne $drain} {
                if {$drain ne ""} {
                    dict set by_vds [format %.6f [expr {$sign * $drain + 0.0}]] [list $gates $values]
                }
                set drain $next
                set gates {}
                set values {}
            }
            lappend gates $gate
            lappend values $id $gm $gds $gmb $cgg $cgd $cgs $cdb $vth $vdsat $sid $sfl $fug \
                $cdg $cdd $cds $csg $csd $css $cjd $cjs
        }
        dict set by_vds [format %.6f [expr {$sign * $drain + 0.0}]] [list $gates $values]
    }

    set packed {}
    foreach vds [dict get $grid vds] {
        set key [format %.6f $vds]
        if {![dict exists $by_vds $key]} {
            fail "$folder: no sweep at VDS $vds V"
        }
        lassign [dict get $by_vds $key] gates values
        if {[llength $gates] != [llength [dict get $grid vgs]]} {
            fail "$folder: [llength $gates] VGS points at VDS $vds V, the grid has [llength [dict get $grid vgs]]"
        }
        foreach gate $gates expected [dict get $grid vgs] {
            if {![string is double -strict $gate] || abs($sign * $gate - $expected) > 1e-6} {
                fail "$folder: VGS $gate V where the grid has $expected V at VDS $vds V"
            }
        }
        if {[catch {binary format q* $values} bytes]} {
            fail "$folder: garbled result at VDS $vds V: $bytes"
        }
        append packed $bytes
    }
    return $packed
}

# building

proc gimsize::tables::header {device corner temperature grid checksum version} {
    variable format
    variable quantities
    set lines [list "gimsize table $format" "device $device" "corner $corner" "temperature $temperature" \
        "models $checksum" "definition [definition $device]" "ngspice $version" \
        "width [dict get $grid width]" "fingers [dict get $grid fingers]"]
    foreach axis {length vsb vds vgs} {
        lappend lines "$axis [dict get $grid $axis]"
    }
    lappend lines "quantities $quantities" "order length vsb vds vgs quantity" "end"
    return [join $lines \n]\n
}

# True when the table at PATH holds this grid and was built on the present models.
proc gimsize::tables::current {path} {
    if {![file exists $path]} {
        return 0
    }
    if {[catch {read_header $path} header]} {
        return 0
    }
    set grid [grid]
    foreach axis {length vsb vds vgs width fingers} {
        if {[dict get $header $axis] ne [dict get $grid $axis]} {
            return 0
        }
    }
    return [expr {[dict get $header models] eq [models_checksum]
        && [dict exists $header definition] && [dict get $header definition] eq [definition [dict get $header device]]}]
}

# Builds one table unless a current one exists. Returns its path.
proc gimsize::tables::build {folder device corner temperature args} {
    check_name $device $corner $temperature
    set options [dict merge [dict create -jobs [cores] -force 0 -progress puts] $args]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "--jobs takes a whole number of 1 or more, not '$jobs'"
    }
    set path [path $folder $device $corner $temperature]
    if {![dict get $options -force] && [current $path]} {
        return $path
    }
    set grid [grid]
    set checksum [models_checksum]
    set version [ngspice_version]

    # one folder for each length and VSB
    set work [file join $folder work ${device}_${corner}_${temperature}.[pid]]
    file delete -force $work
    set folders {}
    foreach length [dict get $grid length] {
        foreach vsb [dict get $grid vsb] {
            set sweep [file join $work L${length}_VSB${vsb}]
            file mkdir $sweep
            set channel [open [file join $sweep sweep.spice] w]
            puts -nonewline $channel [deck $device $corner $temperature $length $vsb $grid]
            close $channel
            lappend folders $sweep
        }
    }
    set total [llength $folders]
    set label "$device $corner $temperature C"
    set report [list apply {{progress label total done} {
        if {$done % 5 == 0 || $done == $total} {
            {*}$progress "$label: $done of $total sweeps"
        }
    }} [dict get $options -progress] $label $total]
    # each sweep is packed as its run ends
    variable packed
    array unset packed
    set pack [list apply {{device grid folder} {
        set gimsize::tables::packed($folder) [gimsize::tables::pack_sweep $folder $device $grid]
    }} $device $grid]
    set failures [run_all $folders $jobs $report $pack]
    if {[llength $failures]} {
        array unset packed
        fail "$label: [lindex $failures 1]"
    }

    # write through a temporary file
    set temporary $path.[pid].tmp
    file mkdir $folder
    set channel [open $temporary w]
    fconfigure $channel -translation binary
    if {[catch {
        puts -nonewline $channel [header $device $corner $temperature $grid $checksum $version]
        foreach sweep $folders {
            puts -nonewline $channel $packed($sweep)
        }
        close $channel
    } message options]} {
        array unset packed
        catch {close $channel}
        file delete -- $temporary
        return -options $options $message
    }
    array unset packed
    file rename -force -- $temporary $path
    file delete -force $work

    # a handle opened before the rebuild holds the old data
    variable open_tables
    unset -nocomplain open_tables($path)
    return $path
}

# reading

proc gimsize::tables::read_header {path} {
    variable format
    if {![file exists $path]} {
        fail "$path: no such table; build it with 'gimsize tables'"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set header [dict create]
    set first [gets $channel]
    if {$first ne "gimsize table $format"} {
        close $channel
        fail "$path: garbled table: the first line is not 'gimsize table $format'"
    }
    set lines 1
    while {1} {
        if {[gets $channel line] < 0 || [incr lines] > 64} {
            close $channel
            fail "$path: garbled table: the header has no end"
        }
        if {$line eq "end"} {
            break
        }
        if {[catch {lassign $line key} value]} {
            close $channel
            fail "$path: garbled table: header line $lines is garbled"
        }
        dict set header $key $value
    }
    dict set header offset [tell $channel]
    close $channel
    foreach key {device corner temperature models ngspice width fingers length vsb vds vgs quantities} {
        if {![dict exists $header $key]} {
            fail "$path: garbled table: the header has no $key"
        }
    }
    foreach key {device corner temperature models ngspice width fingers} {
        dict set header $key [lindex [dict get $header $key] 0]
    }
    return $header
}

# Opens a table and returns its handle (a dict). The table must match the present models.
proc gimsize::tables::open_table {folder device corner temperature} {
    variable open_tables
    variable quantities
    check_name $device $corner $temperature
    set path [path $folder $device $corner $temperature]
    if {[info exists open_tables($path)]} {
        return $open_tables($path)
    }
    set table [read_header $path]
    if {[dict get $table device] ne $device || [dict get $table corner] ne $corner
            || [dict get $table temperature] ne $temperature} {
        fail "$path: garbled table: it holds [dict get $table device] [dict get $table corner] [dict get $table temperature] C"
    }
    if {[dict get $table quantities] ne $quantities} {
        fail "$path: garbled table: its quantities are [dict get $table quantities]"
    }
    if {[dict get $table models] ne [models_checksum]} {
        fail "$path: stale table of $device: built on other model files; rebuild it with 'gimsize tables $device $corner $temperature'"
    }
    if {![dict exists $table definition] || [dict get $table definition] ne [definition $device]} {
        fail "$path: stale table of $device: built with other definitions of its quantities; rebuild it with 'gimsize tables $device $corner $temperature'"
    }
    set count 1
    foreach axis {length vsb vds vgs} {
        set count [expr {$count * [llength [dict get $table $axis]]}]
        foreach value [dict get $table $axis] {
            if {![string is double -strict $value]} {
                fail "$path: garbled table: $axis value '$value'"
            }
        }
        set points [dict get $table $axis]
        if {[llength $points] < 2 || [lsort -real -unique $points] ne $points} {
            fail "$path: garbled table: the $axis values do not rise over two or more points"
        }
    }
    if {[lindex [dict get $table length] 0] <= 0} {
        fail "$path: garbled table: a length of [lindex [dict get $table length] 0] um"
    }
    set width [dict get $table width]
    if {![string is double -strict $width] || !($width > 0)} {
        fail "$path: garbled table: width '$width'"
    }
    set count [expr {$count * [llength $quantities]}]
    set channel [open $path r]
    fconfigure $channel -translation binary
    seek $channel [dict get $table offset]
    set data [read $channel]
    close $channel
    if {[string length $data] != 8 * $count} {
        fail "$path: garbled table: [string length $data] bytes of data where the grid needs [expr {8 * $count}]"
    }
    dict set table path $path
    dict set table data $data
    dict set table folder $folder
    dict set table strides [list \
        [expr {[llength [dict get $table vsb]] * [llength [dict get $table vds]] * [llength [dict get $table vgs]] * [llength $quantities]}] \
        [expr {[llength [dict get $table vds]] * [llength [dict get $table vgs]] * [llength $quantities]}] \
        [expr {[llength [dict get $table vgs]] * [llength $quantities]}] \
        [llength $quantities]]
    set open_tables($path) $table
    return $table
}

proc gimsize::tables::forget {} {
    variable open_tables
    array unset open_tables
}

# every quantity at grid indexes (length, vsb, vds, vgs)
proc gimsize::tables::at {table il ib id ig} {
    variable quantities
    lassign [dict get $table strides] sl sb sd sg
    set offset [expr {8 * ($il * $sl + $ib * $sb + $id * $sd + $ig * $sg)}]
    binary scan [dict get $table data] @${offset}q[llength $quantities] values
    return $values
}
