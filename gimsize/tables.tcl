# gm/ID tables: sweep decks, parallel ngspice runs, the table file, and point access.
# A table holds, for one device, corner and temperature, every quantity of the PSP operating point on the
# grid of gimsize::grid (finger width, length, VSB, VDS, VGS). PMOS biases are given as magnitudes, as PSP
# reports them. The file is a text header, a line "end", and packed little-endian doubles with the quantity
# varying fastest, then VGS, VDS, VSB, length and width.

namespace eval gimsize::tables {
    variable format 2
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

    # open tables by path, each with a serial number for the lookups' caches
    variable open_tables
    array set open_tables {}
    variable serial 0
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

proc gimsize::tables::grid {device} {
    set vds [lsort -real -unique [concat [steps {*}$gimsize::grid::vds] $gimsize::grid::vds_extra]]
    return [dict create \
        width [lmap value [dict get $gimsize::grid::widths $device] {expr {double($value)}}] \
        length [lmap value $gimsize::grid::lengths {expr {double($value)}}] \
        vsb [lmap value $gimsize::grid::vsb {expr {double($value)}}] \
        vds $vds \
        vgs [steps {*}$gimsize::grid::vgs] \
        fingers $gimsize::grid::fingers]
}

# the widest finger of a table, in um
proc gimsize::tables::widest {table} {
    return [lindex [dict get $table width] end]
}

# sweep deck

proc gimsize::tables::instance {device {number 1}} {
    return "@n.xm$number.n$device"
}

# the quantities as ngspice expressions of the PSP operating-point parameters
# PSP gives cXY as -dQX/dVY where X and Y differ and cXX as dQX/dVX, for a PMOS as for an NMOS, so cds
# and csd are negative or near zero.
proc gimsize::tables::expressions {device {number 1}} {
    set p [instance $device $number]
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

# One deck for each length and VSB holds a device of each finger width between the same nodes, so that
# one DC sweep serves every width. The results go to binary raw files, which pack far faster than text.
proc gimsize::tables::deck {device corner temperature length vsb grid} {
    variable saved
    variable quantities
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    lassign $gimsize::grid::vgs start stop step
    lassign $gimsize::grid::vds vds_start vds_stop vds_step
    set widths [dict get $grid width]
    set saves [list v(g) v(d)]
    set vectors [list v(g) v(d)]
    for {set number 1} {$number <= [llength $widths]} {incr number} {
        foreach name $saved {
            lappend saves "[instance $device $number]\[$name\]"
        }
        foreach name $quantities {
            lappend vectors q${number}_$name
        }
    }
    set sweep "dc vg 0 [expr {$sign * $stop}] [expr {$sign * $step}]"

    set lines [list "gimsize sweep: $device $corner $temperature C, L $length um, VSB $vsb V"]
    lappend lines ".lib cornerMOShv.lib mos_$corner" ".temp $temperature"
    lappend lines "Vd d 0 dc 0" "Vg g 0 dc 0" "Vb b 0 dc [expr {-$sign * $vsb}]"
    set number 0
    foreach width $widths {
        incr number
        lappend lines "Xm$number d g 0 b $device w=${width}u l=${length}u ng=[dict get $grid fingers]"
    }
    lappend lines ".save [join $saves]"
    lappend lines ".control" "set num_threads=1" "set filetype=binary"
    set runs [list "$sweep vd 0 [expr {$sign * $vds_stop}] [expr {$sign * $vds_step}]" main]
    foreach value $gimsize::grid::vds_extra {
        lappend runs "alter vd dc=[expr {$sign * $value}]\n$sweep" extra_$value
    }
    foreach {analysis name} $runs {
        lappend lines {*}[split $analysis \n]
        for {set number 1} {$number <= [llength $widths]} {incr number} {
            foreach {quantity expression} [expressions $device $number] {
                lappend lines "let q${number}_$quantity = $expression"
            }
        }
        lappend lines "write $name.raw [join $vectors]"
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

# Reads an ngspice binary raw file: the variable names (without their type wrapper, such as i( )), the
# point count and the data as one byte string of doubles, point by point.
proc gimsize::tables::read_raw {file} {
    if {![file readable $file]} {
        fail "$file: the sweep left no result"
    }
    set channel [open $file rb]
    set bytes [read $channel]
    close $channel

    # Text commands would turn the bytes into characters, and every later binary scan back again, so the
    # header is searched in a copy and the data taken by binary scan.
    set mark [string first "Binary:\n" [string range $bytes 0 65535]]
    if {$mark < 0} {
        fail "$file: garbled result: no binary data"
    }
    set header [split [string range $bytes 0 [expr {$mark - 1}]] \n]
    binary scan $bytes @[expr {$mark + 8}]a* data
    set count ""
    set points ""
    set names {}
    set listing 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            fail "$file: garbled result: flags '[string trim $flags]', expected real"
        }
        if {[string match Variables:* $line]} {
            set listing 1
            continue
        }
        if {$listing && [regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            if {$index != [llength $names]} {
                fail "$file: garbled result: variable $index out of order"
            }
            regexp {^[a-z]\((.*)\)$} $name -> name
            lappend names $name
        }
    }
    if {$count eq "" || $points eq "" || $count != [llength $names] || $count == 0} {
        fail "$file: garbled result: the header does not list its variables and points"
    }
    if {[string length $data] != 8 * $count * $points} {
        fail "$file: garbled result: [string length $data] bytes of data where $points points of $count variables need [expr {8 * $count * $points}]"
    }
    return [list $names $points $data]
}

# Packs one sweep folder into doubles in table order, one byte string for each finger width: VDS, then
# VGS, then quantity. A raw point holds the sweep's scale, v(g), v(d) and the quantities of every width.
proc gimsize::tables::pack_sweep {folder device grid} {
    variable quantities
    set sign [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set widths [llength [dict get $grid width]]
    # names as read_raw gives them, without v( ) or i( )
    set expected [list g d]
    for {set number 1} {$number <= $widths} {incr number} {
        foreach name $quantities {
            lappend expected q${number}_$name
        }
    }
    set files [list [file join $folder main.raw]]
    foreach value $gimsize::grid::vds_extra {
        lappend files [file join $folder extra_$value.raw]
    }
    set gates [dict get $grid vgs]
    set size [expr {8 * [llength $quantities]}]

    # blocks by VDS
    set by_vds [dict create]
    foreach file $files {
        lassign [read_raw $file] names points data
        if {[lrange $names 1 end] ne $expected} {
            fail "$file: the variables are not [join $expected]"
        }
        if {$points % [llength $gates]} {
            fail "$file: $points points are no whole number of VGS sweeps of [llength $gates]"
        }
        set stride [expr {8 * [llength $names]}]
        set offset 0
        for {set first 0} {$first < $points} {incr first [llength $gates]} {
            binary scan $data @[expr {$offset + 16}]q drain
            array unset block
            for {set number 0} {$number < $widths} {incr number} {
                set block($number) ""
            }
            foreach expected_gate $gates {
                if {[binary scan $data @[expr {$offset + 8}]qq gate next] != 2
                        || abs($sign * $gate - $expected_gate) > 1e-6 || $next != $drain} {
                    fail "$file: garbled result: VGS [expr {$sign * $gate}] V at VDS [expr {$sign * $next}] V where the grid has $expected_gate V at VDS [expr {$sign * $drain}] V"
                }
                set start [expr {$offset + 24}]
                for {set number 0} {$number < $widths} {incr number} {
                    binary scan $data @${start}a$size chunk
                    append block($number) $chunk
                    incr start $size
                }
                incr offset $stride
            }
            dict set by_vds [format %.6f [expr {$sign * $drain + 0.0}]] \
                [lmap number [lsort -integer [array names block]] {set block($number)}]
        }
    }

    for {set number 0} {$number < $widths} {incr number} {
        set packed($number) ""
    }
    foreach vds [dict get $grid vds] {
        set key [format %.6f $vds]
        if {![dict exists $by_vds $key]} {
            fail "$folder: no sweep at VDS $vds V"
        }
        set number 0
        foreach bytes [dict get $by_vds $key] {
            append packed($number) $bytes
            incr number
        }
    }
    return [lmap number [lsort -integer [array names packed]] {set packed($number)}]
}

# building

proc gimsize::tables::header {device corner temperature grid checksum version} {
    variable format
    variable quantities
    set lines [list "gimsize table $format" "device $device" "corner $corner" "temperature $temperature" \
        "models $checksum" "definition [definition $device]" "ngspice $version" \
        "fingers [dict get $grid fingers]"]
    foreach axis {width length vsb vds vgs} {
        lappend lines "$axis [dict get $grid $axis]"
    }
    lappend lines "quantities $quantities" "order width length vsb vds vgs quantity" "end"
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
    set grid [grid [dict get $header device]]
    foreach axis {width length vsb vds vgs fingers} {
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
    set grid [grid $device]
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
        for {set number 0} {$number < [llength [dict get $grid width]]} {incr number} {
            foreach sweep $folders {
                puts -nonewline $channel [lindex $packed($sweep) $number]
            }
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
    foreach key {device corner temperature models ngspice width fingers length vsb vds vgs quantities order} {
        if {![dict exists $header $key]} {
            fail "$path: garbled table: the header has no $key"
        }
    }
    foreach key {device corner temperature models ngspice fingers} {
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
    if {[dict get $table order] ne {width length vsb vds vgs quantity}} {
        fail "$path: garbled table: the order is '[dict get $table order]', not 'width length vsb vds vgs quantity'"
    }
    set count 1
    foreach axis {width length vsb vds vgs} {
        set count [expr {$count * [llength [dict get $table $axis]]}]
        foreach value [dict get $table $axis] {
            if {![string is double -strict $value]} {
                fail "$path: garbled table: $axis value '$value'"
            }
        }
        set points [dict get $table $axis]
        # one finger width is a table too
        set least [expr {$axis eq "width" ? 1 : 2}]
        if {[llength $points] < $least || [lsort -real -unique $points] ne $points} {
            fail "$path: garbled table: the $axis values do not rise over $least or more points"
        }
    }
    foreach axis {width length} {
        if {[lindex [dict get $table $axis] 0] <= 0} {
            fail "$path: garbled table: a $axis of [lindex [dict get $table $axis] 0] um"
        }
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
    set strides {}
    set stride [llength $quantities]
    foreach axis {vgs vds vsb length width} {
        set strides [linsert $strides 0 $stride]
        set stride [expr {$stride * [llength [dict get $table $axis]]}]
    }
    dict set table strides $strides
    dict set table kelvin [expr {[dict get $table temperature] + 273.15}]
    variable serial
    dict set table serial [incr serial]
    set open_tables($path) $table
    return $table
}

proc gimsize::tables::forget {} {
    variable open_tables
    array unset open_tables
}

# every quantity at grid indexes (width, length, vsb, vds, vgs)
proc gimsize::tables::at {table iw il ib id ig} {
    variable quantities
    lassign [dict get $table strides] sw sl sb sd sg
    set offset [expr {8 * ($iw * $sw + $il * $sl + $ib * $sb + $id * $sd + $ig * $sg)}]
    binary scan [dict get $table data] @${offset}q[llength $quantities] values
    return $values
}
