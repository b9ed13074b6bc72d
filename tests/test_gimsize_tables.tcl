# Tests of the gm/ID tables and their lookups, on synthetic tables and on the tables in build/tables.
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gimsize
configure -tmpdir [file join $root build test gimsize_tables] {*}$argv
file mkdir [temporaryDirectory]

set real [file join $root build tables]
set cases [file join $root tests cases]
set command [file join $root bin gimsize]
set version [package present gimsize]
set quiet {apply {{line} {}}}

# synthetic grid, uneven on purpose
set synthetic [dict create \
    length {0.5 1.0 2.0 5.0} vsb {0.0 1.0 2.0} vds {0.0 0.5 1.5 3.0} vgs {0.0 0.5 1.0 2.0 3.0}]
set names {id gm gds gmb cgg cgd cgs cdb vth vdsat sid sfl fug cdg cdd cds csg csd css cjd cjs}

# Known quantities of the synthetic tables. Each is an affine function of VDS times the exponential of an
# affine function of VGS, VSB and log(L), so the lookup returns it exactly between grid points too, except
# sid (1 + VGS squared), which shows the weighted mean of logarithms. ID and gm are zero at VDS = 0. cds is
# negative and bilinear in VDS and VGS, and csd changes sign at VDS = 1.2 V, so both are blended plainly where
# they are not positive and still come back exactly.
proc known {length vsb vds vgs} {
    set x [expr {log($length)}]
    return [dict create \
        id [expr {1e-6 * $vds * exp(0.8 * $vgs - 0.3 * $vsb - 0.5 * $x)}] \
        gm [expr {1e-5 * $vds * exp(0.1 * $vgs - 0.2 * $vsb - 0.4 * $x)}] \
        gds [expr {1e-7 * (1 + $vds) * exp(0.5 * $vgs + 0.1 * $vsb - 0.7 * $x)}] \
        gmb [expr {1e-6 * (1 + 0.2 * $vds) * exp(0.2 * $vgs + 0.1 * $vsb - 0.3 * $x)}] \
        cgg [expr {1e-14 * exp(0.3 * $x + 0.05 * $vgs)}] \
        cgd [expr {1e-15 * (1 + $vds)}] \
        cgs [expr {1e-15 * exp(0.2 * $vgs)}] \
        cdb [expr {1e-15 * exp(0.1 * $vsb)}] \
        vth [expr {(0.5 - 0.01 * $vds) * exp(0.15 * $vsb)}] \
        vdsat [expr {0.1 * exp(0.5 * $vgs)}] \
        sid [expr {1e-24 * (1 + $vgs * $vgs)}] \
        sfl [expr {1e-20 * $length}] \
        fug [expr {1e9 * (1 + $vds) * exp(0.6 * $vgs)}] \
        cdg [expr {1e-15 * exp(0.2 * $vgs + 0.05 * $x)}] \
        cdd [expr {1e-15 * (1 + 0.1 * $vds)}] \
        cds [expr {-1e-15 * (1 + 0.5 * $vds) * (2 + $vgs)}] \
        csg [expr {2e-15 * exp(0.3 * $vgs)}] \
        csd [expr {1e-16 * ($vds - 1.2)}] \
        css [expr {3e-15 * exp(0.25 * $vgs - 0.02 * $vsb)}] \
        cjd [expr {2e-15 * (1 - 0.05 * $vds) * exp(-0.1 * $vsb)}] \
        cjs [expr {2.5e-15 * exp(-0.1 * $vsb)}]]
}

# the known quantities of a 10 um finger
proc known_wide {width length vsb vds vgs} {
    return [known $length $vsb $vds $vgs]
}

# gm/ID of the synthetic tables where VDS > 0, falling in VGS from its peak at VGS = 0
proc known_gmid {length vsb vds vgs} {
    return [expr {10 * exp(-0.7 * $vgs + 0.1 * $vsb + 0.1 * log($length))}]
}

# Writes a synthetic table in the tool's file format and returns its path. -grid and -function give the axes
# (finger width too) and the known quantities of a point. Options spoil it on purpose: -first the first
# line, -end the end line ("" for none), -extra more header lines, -drop a header key, -cut bytes off the
# data, -spare bytes added to the data, -models and -definition the checksums.
proc write_table {folder args} {
    global synthetic names
    set options [dict merge [dict create -device sg13_hv_nmos -corner tt -temperature 27 \
        -models [gimsize::tables::models_checksum] -definition [gimsize::tables::definition sg13_hv_nmos] \
        -first {gimsize table 2} -end end -grid [dict merge {width 10.0} $synthetic] -function known_wide \
        -extra {} -drop {} -cut 0 -spare 0] $args]
    foreach {option value} $options {
        set [string range $option 1 end] $value
    }

    set lines [list $first "device $device" "corner $corner" "temperature $temperature" \
        "models $models" "definition $definition" "ngspice ngspice-45" "fingers 1"]
    foreach axis {width length vsb vds vgs} {
        lappend lines "$axis [dict get $grid $axis]"
    }
    lappend lines "quantities $names" "order width length vsb vds vgs quantity" {*}$extra
    if {$drop ne ""} {
        set lines [lsearch -all -inline -not -glob $lines "$drop *"]
    }
    if {$end ne ""} {
        lappend lines $end
    }

    set data ""
    foreach width [dict get $grid width] {
        foreach length [dict get $grid length] {
            foreach vsb [dict get $grid vsb] {
                foreach vds [dict get $grid vds] {
                    foreach vgs [dict get $grid vgs] {
                        append data [binary format q* [dict values [$function $width $length $vsb $vds $vgs]]]
                    }
                }
            }
        }
    }
    set data [string range $data 0 end-$cut][string repeat \0 $spare]

    file mkdir $folder
    set path [gimsize::tables::path $folder $device $corner $temperature]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "[join $lines \n]\n$data"
    close $channel

    # open_table caches by path
    gimsize::tables::forget
    return $path
}

proc synthetic_table {name} {
    set folder [makeDirectory $name]
    write_table $folder
    return [gimsize::tables::open_table $folder sg13_hv_nmos tt 27]
}

proc real_table {device corner temperature} {
    global real
    return [gimsize::tables::open_table $real $device $corner $temperature]
}

# error code and message of a call that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list none $message]
    }
    return [list [dict get $options -errorcode] $message]
}

# the key words that MESSAGE lacks
proc lacks {message args} {
    set missing {}
    foreach word $args {
        set pattern [string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $word]
        if {![string match *$pattern* $message]} {
            lappend missing $word
        }
    }
    return $missing
}

proc near {value expected {tolerance 1e-12}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# the gm/ID peak over the grid's VGS and the VGS where it lies
proc peak {table length vds vsb} {
    return [gimsize::gmid::peak $table $length $vds $vsb]
}

# exit code and output of bin/gimsize
proc run_command {args} {
    global command
    set code [catch {exec $command {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc contents {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

# tables and temporary files left in FOLDER
proc leftovers {folder} {
    return [glob -nocomplain -tails -directory $folder *.tbl *.tmp]
}

# a fake ngspice first on PATH, running SCRIPT
proc ngspice_on_path {name script} {
    set folder [makeDirectory $name]
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    set ::env(PATH) $folder:$::env(PATH)
}

set version_answer {[ "$1" = -v ] && echo 'ngspice-45 : fake' && exit 0}
set full_answer "exec '[file join $cases fake_ngspice.sh]' \"\$@\""

set path_before $::env(PATH)
set pdk_before [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]

# a small default grid, so that a build with the fake ngspice takes little time
proc small_grid {} {
    global grid_before
    set grid_before {}
    foreach name {lengths vsb vds vgs widths} {
        lappend grid_before $name [set gimsize::grid::$name]
    }
    set gimsize::grid::widths {sg13_hv_nmos {1 10} sg13_hv_pmos {10}}
    set gimsize::grid::lengths {0.5 2}
    set gimsize::grid::vsb {0 1}
    set gimsize::grid::vds {0 1 0.5}
    set gimsize::grid::vgs {0 1 0.25}
}

proc restore_grid {} {
    global grid_before
    foreach {name value} $grid_before {
        set gimsize::grid::$name $value
    }
}

proc restore_environment {} {
    global path_before pdk_before
    set ::env(PATH) $path_before
    if {$pdk_before eq ""} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $pdk_before
    }
}

# grid and file format
test grid-axes {the default grid: 9 lengths, 5 VSB, 35 VDS with 0.025, 133 VGS, four NMOS and three PMOS widths} -body {
    set grid [gimsize::tables::grid sg13_hv_nmos]
    list [llength [dict get $grid length]] [llength [dict get $grid vsb]] \
        [llength [dict get $grid vds]] [expr {0.025 in [dict get $grid vds]}] \
        [llength [dict get $grid vgs]] [lindex [dict get $grid vgs] 1] [lindex [dict get $grid vgs] end] \
        [lrange [dict get $grid vds] 0 2] [lindex [dict get $grid vds] end] \
        [dict get $grid length] [dict get $grid vsb] [dict get $grid width] \
        [dict get [gimsize::tables::grid sg13_hv_pmos] width]
} -result {9 5 35 1 133 0.025 3.3 {0.0 0.025 0.1} 3.3 {0.45 0.6 0.8 1.0 1.5 2.0 3.0 5.0 10.0} {0.0 0.5 1.0 1.5 2.0} {0.5 1.0 3.0 10.0} {0.5 1.0 10.0}}

test grid-quantities {the quantities in the order that the synthetic tables are written in} -body {
    set gimsize::tables::quantities
} -result $names

test grid-real-current {the real tables hold the default grid and the present models} -body {
    lmap name {sg13_hv_nmos_tt_27 sg13_hv_pmos_ss_125} {
        gimsize::tables::current [file join $real $name.tbl]
    }
} -result {1 1}

test grid-synthetic-not-current {a table on another grid is not current, so build would replace it} -body {
    gimsize::tables::current [write_table [makeDirectory current]]
} -result 0

# sweep decks
test deck-pmos {PMOS deck: gate and drain sweep negative, the bulk at +VSB, a device of each width} -body {
    set deck [split [gimsize::tables::deck sg13_hv_pmos ss 125 1.0 0.5 [gimsize::tables::grid sg13_hv_pmos]] \n]
    list [lindex $deck 0] [lsearch -inline -glob $deck {.lib *}] [lsearch -inline -glob $deck {.temp *}] \
        [lsearch -inline -glob $deck {Vb *}] [lsearch -inline -all -glob $deck {Xm*}] \
        [lsearch -inline -all -glob $deck {dc *}] [lsearch -inline -glob $deck {alter *}] \
        [lsearch -inline -glob $deck {set num_threads*}] [lsearch -inline -glob $deck {set filetype*}] \
        [lindex $deck end-1]
} -result [list {gimsize sweep: sg13_hv_pmos ss 125 C, L 1.0 um, VSB 0.5 V} {.lib cornerMOShv.lib mos_ss} \
    {.temp 125} {Vb b 0 dc 0.5} [list {Xm1 d g 0 b sg13_hv_pmos w=0.5u l=1.0u ng=1} \
    {Xm2 d g 0 b sg13_hv_pmos w=1.0u l=1.0u ng=1} {Xm3 d g 0 b sg13_hv_pmos w=10.0u l=1.0u ng=1}] \
    {{dc vg 0 -3.3 -0.025 vd 0 -3.3 -0.1} {dc vg 0 -3.3 -0.025}} {alter vd dc=-0.025} \
    {set num_threads=1} {set filetype=binary} .end]

set vectors [list v(g) v(d)]
foreach number {1 2 3 4} {
    lappend vectors {*}[lmap name $names {string cat q$number _ $name}]
}
test deck-nmos {NMOS deck: gate and drain sweep positive, the bulk at -VSB, every quantity of every width written} -body {
    set deck [split [gimsize::tables::deck sg13_hv_nmos tt 27 0.45 1.5 [gimsize::tables::grid sg13_hv_nmos]] \n]
    list [lsearch -inline -glob $deck {.lib *}] [lsearch -inline -glob $deck {Vb *}] \
        [lsearch -inline -glob $deck {Xm4 *}] [lsearch -inline -all -glob $deck {dc *}] \
        [lsearch -inline -glob $deck {alter *}] [lsearch -inline -all -glob $deck {write *}] \
        [llength [lsearch -all -glob $deck {let q*}]]
} -result [list {.lib cornerMOShv.lib mos_tt} {Vb b 0 dc -1.5} {Xm4 d g 0 b sg13_hv_nmos w=10.0u l=0.45u ng=1} \
    {{dc vg 0 3.3 0.025 vd 0 3.3 0.1} {dc vg 0 3.3 0.025}} {alter vd dc=0.025} \
    [list "write main.raw $vectors" "write extra_0.025.raw $vectors"] 168]

test deck-nmos-quantities {the id and cgg expressions of the PSP operating point, for each device} -body {
    set deck [split [gimsize::tables::deck sg13_hv_nmos tt 27 1.0 0.0 [gimsize::tables::grid sg13_hv_nmos]] \n]
    list [lsearch -inline -glob $deck {let q1_id *}] [lsearch -inline -glob $deck {let q1_cgg *}] \
        [lsearch -inline -glob $deck {let q3_id *}]
} -result [list {let q1_id = @n.xm1.nsg13_hv_nmos[ids]} "let q1_cgg = [join {
    @n.xm1.nsg13_hv_nmos[cgg] @n.xm1.nsg13_hv_nmos[cgsol] @n.xm1.nsg13_hv_nmos[cgdol] @n.xm1.nsg13_hv_nmos[lp_cgbov]
} { + }]" {let q3_id = @n.xm3.nsg13_hv_nmos[ids]}]

test deck-capacitance-matrix {the drain and source rows of the charge matrix, with the overlaps where they belong} -body {
    set deck [split [gimsize::tables::deck sg13_hv_pmos tt 27 1.0 0.0 [gimsize::tables::grid sg13_hv_pmos]] \n]
    lmap name {cdg cdd cds csg csd css cjd cjs} {
        string map {@n.xm2.nsg13_hv_pmos P} [lsearch -inline -glob $deck "let q2_$name *"]
    }
} -result [list {let q2_cdg = P[cdg] + P[cgdol]} {let q2_cdd = P[cdd] + P[cgdol]} {let q2_cds = P[cds]} \
    {let q2_csg = P[csg] + P[cgsol]} {let q2_csd = P[csd]} {let q2_css = P[css] + P[cgsol]} {let q2_cjd = P[cjd]} \
    {let q2_cjs = P[cjs]}]

# exact values on grid points
test exact-grid-points {every stored quantity at every grid point is returned exactly} -body {
    set table [synthetic_table exact]
    set wrong {}
    foreach length [dict get $synthetic length] {
        foreach vsb [dict get $synthetic vsb] {
            foreach vds [dict get $synthetic vds] {
                foreach vgs [dict get $synthetic vgs] {
                    set point [gimsize::gmid::stored $table $length $vgs $vds $vsb]
                    if {$point ne [known $length $vsb $vds $vgs]} {
                        lappend wrong [list $length $vsb $vds $vgs]
                    }
                }
            }
        }
    }
    set wrong
} -result {}

test exact-lookup {lookup of one quantity on a grid point} -body {
    set table [synthetic_table exact]
    list [expr {[gimsize::gmid::lookup $table id 2.0 1.0 1.5 1.0] == [dict get [known 2.0 1.0 1.5 1.0] id]}] \
        [expr {[gimsize::gmid::lookup $table vth 0.5 3.0 0.0 2.0] == [dict get [known 0.5 2.0 0.0 3.0] vth]}]
} -result {1 1}

test exact-derived {gm/ID, fT, gain, ID/W and VGS on a grid point} -body {
    set table [synthetic_table exact]
    set point [known 1.0 0.0 1.5 1.0]
    dict with point {}
    list [expr {[gimsize::gmid::lookup $table gmid 1.0 1.0 1.5 0.0] == $gm / $id}] \
        [expr {[gimsize::gmid::lookup $table ft 1.0 1.0 1.5 0.0] == $gm / (2 * $gimsize::gmid::pi * $cgg)}] \
        [expr {[gimsize::gmid::lookup $table gain 1.0 1.0 1.5 0.0] == $gm / $gds}] \
        [expr {[gimsize::gmid::lookup $table idw 1.0 1.0 1.5 0.0] == $id / 10.0}] \
        [gimsize::gmid::lookup $table vgs 1.0 1 1.5 0.0]
} -result {1 1 1 1 1.0}

# interpolation between grid points
test interpolate-exact {quantities of the lookup's own form come back exactly off the grid} -body {
    set table [synthetic_table exact]
    set wrong {}
    foreach {length vsb vds vgs} {0.7 0.3 0.6 0.25  1.4142 1.5 2.2 1.7  3.3 0.9 1.0 2.95  4.9 1.99 0.01 0.01} {
        set point [gimsize::gmid::stored $table $length $vgs $vds $vsb]
        dict for {name value} [known $length $vsb $vds $vgs] {
            if {$name ne "sid" && ![near [dict get $point $name] $value]} {
                lappend wrong [list $name $length $vsb $vds $vgs [dict get $point $name] $value]
            }
        }
    }
    set wrong
} -result {}

test interpolate-logarithmic {between two VGS points sid is the weighted mean of logarithms} -body {
    set table [synthetic_table exact]
    list [near [gimsize::gmid::lookup $table sid 1.0 0.25 1.5 0.0] [expr {sqrt(1.25) * 1e-24}]] \
        [near [gimsize::gmid::lookup $table sid 1.0 1.2 1.5 0.0] [expr {exp(0.8 * log(2.0) + 0.2 * log(5.0)) * 1e-24}]] \
        [near [gimsize::gmid::lookup $table sid 1.0 1.2 1.5 0.0] 2.44e-24 1e-3]
} -result {1 1 0}

test interpolate-vds-linear {near VDS = 0, where ID is zero at one end, ID is linear in VDS} -body {
    set table [synthetic_table exact]
    near [gimsize::gmid::lookup $table id 1.0 1.0 0.1 0.0] [expr {0.2 * [dict get [known 1.0 0.0 0.5 1.0] id]}]
} -result 1

test interpolate-length-log {L is interpolated in log(L): cgg, exponential in log(L), is exact at L 1.5 and 1.4142} -body {
    set table [synthetic_table exact]
    list [near [gimsize::gmid::lookup $table cgg 1.5 1.0 1.5 0.0] [dict get [known 1.5 0.0 1.5 1.0] cgg]] \
        [near [gimsize::gmid::lookup $table cgg [expr {sqrt(2)}] 1.0 1.5 0.0] [expr {1e-14 * exp(0.15 * log(2) + 0.05)}]] \
        [near [gimsize::gmid::lookup $table sfl 1.5 1.0 1.5 0.0] 1.5e-20]
} -result {1 1 1}

test interpolate-real-vgs {on a real table at a grid VDS, ID midway in VGS is the geometric mean of its neighbours} -body {
    set table [real_table sg13_hv_nmos tt 27]
    set left [gimsize::gmid::lookup $table id 1.0 1.0 1.6 0.5]
    set right [gimsize::gmid::lookup $table id 1.0 1.025 1.6 0.5]
    near [gimsize::gmid::lookup $table id 1.0 1.0125 1.6 0.5] [expr {sqrt($left * $right)}]
} -result 1

# grid edges: just past each edge fails, exactly on it passes
set base {length 1.0 vgs 1.0 vds 1.5 vsb 1.0}
foreach {axis label unit low below high above} {
    length L um 0.5 0.4999999 5.0 5.0000001
    vgs VGS V 0.0 -0.0000001 3.0 3.0000001
    vds VDS V 0.0 -0.0000001 3.0 3.0000001
    vsb VSB V 0.0 -0.0000001 2.0 2.0000001
} {
    foreach {side past edge} [list low $below $low high $above $high] {
        test edge-$axis-$side-past "$label $past $unit, just past the $side edge, fails and names the point" -body {
            set table [synthetic_table edges]
            set point [dict replace $base $axis $past]
            lassign [failure {
                gimsize::gmid::lookup $table id {*}[dict values [dict filter $point key length vgs vds vsb]]
            }] code message
            list $code [lacks $message "sg13_hv_nmos: [dict get $table path]:" "$label $past $unit" \
                "outside the grid ($low to $high $unit)"]
        } -result {{GIMSIZE LOOKUP} {}}

        test edge-$axis-$side-on "$label $edge $unit, exactly on the $side edge, passes" -body {
            set table [synthetic_table edges]
            set point [dict replace $base $axis $edge]
            dict with point {}
            set value [gimsize::gmid::lookup $table id $length $vgs $vds $vsb]
            expr {$value == [dict get [known $length $vsb $vds $vgs] id]}
        } -result 1
    }
}

test edge-real {on a real table, L 0.45 and VGS 3.3 pass and L 0.449 and VGS 3.301 fail} -body {
    set table [real_table sg13_hv_nmos tt 27]
    list [string is double -strict [gimsize::gmid::lookup $table id 0.45 3.3 1.65 0]] \
        [lacks [lindex [failure {gimsize::gmid::lookup $table id 0.449 1.0 1.65 0}] 1] \
            "sg13_hv_nmos: [dict get $table path]:" "L 0.449 um is outside the grid (0.45 to 10.0 um)"] \
        [lacks [lindex [failure {gimsize::gmid::lookup $table id 1.0 3.301 1.65 0}] 1] \
            "sg13_hv_nmos: [dict get $table path]:" "VGS 3.301 V is outside the grid (0.0 to 3.3 V)"]
} -result {1 {} {}}

# bad arguments of a lookup
test argument-unknown-quantity {an unknown quantity fails and lists the known ones} -body {
    set table [synthetic_table exact]
    lassign [failure {gimsize::gmid::lookup $table nokit 1.0 1.0 1.5 0.0}] code message
    list $code [lacks $message "sg13_hv_nmos: [dict get $table path]:" "unknown quantity 'nokit'" \
        "gmid, ft, gain, idw, vgs"]
} -result {{GIMSIZE LOOKUP} {}}

test argument-unknown-quantity-gmid {an unknown quantity at a gm/ID fails} -body {
    set table [synthetic_table exact]
    lassign [failure {gimsize::gmid::at_gmid $table nokit 1.0 5 1.5 0.0}] code message
    list $code [lacks $message "unknown quantity 'nokit'"]
} -result {{GIMSIZE LOOKUP} {}}

foreach {axis label} {length L vgs VGS vds VDS vsb VSB} {
    test argument-text-$axis "a $label that is no number fails" -body {
        set table [synthetic_table exact]
        set point [dict replace $base $axis 1.0x]
        dict with point {}
        lassign [failure {gimsize::gmid::lookup $table id $length $vgs $vds $vsb}] code message
        list $code [lacks $message "sg13_hv_nmos: [dict get $table path]:" "$label '1.0x' is no number"]
    } -result {{GIMSIZE LOOKUP} {}}
}

test argument-hexadecimal {a hexadecimal coordinate is no number} -body {
    set table [synthetic_table exact]
    lassign [failure {gimsize::gmid::lookup $table id 1.0 0x1 1.5 0.0}] code message
    list $code [lacks $message "VGS '0x1' is no number"]
} -result {{GIMSIZE LOOKUP} {}}

test argument-nan {NaN as a coordinate is no number} -body {
    set table [synthetic_table exact]
    lassign [failure {gimsize::gmid::lookup $table id 1.0 NaN 1.5 0.0}] code message
    list $code [lacks $message "VGS 'NaN' is no number"]
} -result {{GIMSIZE LOOKUP} {}}

test argument-gmid-target {a gm/ID that is no positive number fails} -body {
    set table [synthetic_table exact]
    lmap target {abc 0 -5 NaN} {
        lassign [failure {gimsize::gmid::solve $table 1.0 $target 1.5 0.0}] code message
        list $code [lacks $message "gm/ID '$target' is no positive number"]
    }
} -result {{{GIMSIZE LOOKUP} {}} {{GIMSIZE LOOKUP} {}} {{GIMSIZE LOOKUP} {}} {{GIMSIZE LOOKUP} {}}}

# gm/ID where ID is zero
test zero-id-lookup {gm/ID at VDS = 0, where ID is zero, fails and names the point} -body {
    set table [synthetic_table exact]
    lassign [failure {gimsize::gmid::lookup $table gmid 1.0 1.0 0 0.0}] code message
    list $code [lacks $message "sg13_hv_nmos: [dict get $table path]:" "ID is zero" \
        "L 1.0 um, VGS 1.0 V, VDS 0 V, VSB 0.0 V" "gmid has no value"]
} -result {{GIMSIZE LOOKUP} {}}

test zero-id-solve {a gm/ID target at VDS = 0 fails: ID is zero at every VGS} -body {
    set table [synthetic_table exact]
    lassign [failure {gimsize::gmid::at_gmid $table vgs 1.0 10 0 0.0}] code message
    list $code [lacks $message "sg13_hv_nmos: [dict get $table path]:" "ID is zero at every VGS" "VDS 0 V"]
} -result {{GIMSIZE LOOKUP} {}}

test zero-id-real {on a real table, gm/ID at VDS = 0 fails too} -body {
    set table [real_table sg13_hv_nmos tt 27]
    lassign [failure {gimsize::gmid::lookup $table gmid 1.0 1.0 0 0}] code message
    list $code [lacks $message "ID is zero" "VDS 0 V"]
} -result {{GIMSIZE LOOKUP} {}}

# lookups at a gm/ID, synthetic: ln(gm/ID) is affine in VGS, VDS, VSB and log(L), so the solution is exact
test solve-synthetic {the VGS at a gm/ID is exact on and between grid lines, and gm/ID comes back} -body {
    set table [synthetic_table exact]
    lmap {length vds vsb} {2.0 1.5 0.0  1.3 0.7 0.4} {
        set target [expr {[known_gmid $length $vsb $vds 0.0] / 2.5}]
        set expected [expr {log(2.5) / 0.7}]
        list [near [gimsize::gmid::at_gmid $table vgs $length $target $vds $vsb] $expected] \
            [near [gimsize::gmid::at_gmid $table gmid $length $target $vds $vsb] $target]
    }
} -result {{1 1} {1 1}}

test solve-below-grid {a gm/ID below the least of the grid fails} -body {
    set table [synthetic_table exact]
    lassign [failure {gimsize::gmid::at_gmid $table vgs 2.0 0.01 1.5 0.0}] code message
    list $code [lacks $message "gm/ID 0.01 /V is below the grid's least" "VGS 3.0 V" "L 2.0 um, VDS 1.5 V, VSB 0.0 V"]
} -result {{GIMSIZE LOOKUP} {}}

# gm/ID peak of the real tables
foreach {device corner temperature low high} {sg13_hv_nmos tt 27 25 33 sg13_hv_pmos ss 125 15 21} {
    test peak-$device-value "the $device $corner $temperature C peak lies between $low and $high /V" -body {
        lassign [peak [real_table $device $corner $temperature] 1.0 1.65 0] top
        expr {$top > $low && $top < $high}
    } -result 1

    test peak-$device-at "at the peak of $device $corner $temperature C gm/ID passes and gives the peak's VGS" -body {
        set table [real_table $device $corner $temperature]
        lassign [peak $table 1.0 1.65 0] top where
        list [expr {[gimsize::gmid::at_gmid $table vgs 1.0 $top 1.65 0] == $where}] \
            [near [gimsize::gmid::at_gmid $table gmid 1.0 $top 1.65 0] $top 1e-9]
    } -result {1 1}

    test peak-$device-above "just above the peak of $device $corner $temperature C gm/ID fails" -body {
        set table [real_table $device $corner $temperature]
        lassign [peak $table 1.0 1.65 0] top
        set target [expr {$top * (1 + 1e-9)}]
        lassign [failure {gimsize::gmid::at_gmid $table vgs 1.0 $target 1.65 0}] code message
        list $code [lacks $message "$device: [dict get $table path]:" "gm/ID $target /V" "above the peak" \
            "[format %.4g $top] /V" "L 1.0 um, VDS 1.65 V, VSB 0 V"]
    } -result {{GIMSIZE LOOKUP} {}}

    test peak-$device-below "just below the peak and at half of it, gm/ID at the solved VGS is the target" -body {
        set table [real_table $device $corner $temperature]
        lassign [peak $table 1.0 1.65 0] top where
        lmap target [list [expr {$top * (1 - 1e-6)}] [expr {$top / 2}]] {
            set vgs [gimsize::gmid::at_gmid $table vgs 1.0 $target 1.65 0]
            list [expr {$vgs > $where}] [near [gimsize::gmid::at_gmid $table gmid 1.0 $target 1.65 0] $target 1e-9]
        }
    } -result {{1 1} {1 1}}
}

test peak-pmos-magnitudes {PMOS quantities are magnitudes: ID and VTH are positive} -body {
    set table [real_table sg13_hv_pmos ss 125]
    list [expr {[gimsize::gmid::lookup $table id 1.0 1.5 1.65 0] > 0}] \
        [expr {[gimsize::gmid::lookup $table vth 1.0 1.5 1.65 0] > 0}]
} -result {1 1}

# The stored cdb is cdd + cjd - cgd of PSP, and cdd and cgd both hold cgdol, so the three columns must agree at
# every point. The capacitances keep PSP's signs for both devices: in saturation cds is negative.
foreach {device corner temperature} {sg13_hv_nmos tt 27 sg13_hv_pmos ss 125} {
    test capacitance-$device "cdb of $device $corner $temperature C is cdd + cjd - cgd, and cds is negative in saturation" -body {
        set table [real_table $device $corner $temperature]
        set wrong {}
        foreach il {0 3 8} {
            foreach ib {0 2} {
                foreach id {0 1 16 34} {
                    foreach ig {0 40 60 132} {
                        set values [gimsize::tables::at $table [expr {[llength [dict get $table width]] - 1}] $il $ib $id $ig]
                        lassign [lmap name {cdb cdd cjd cgd} {lindex $values [lsearch $names $name]}] cdb cdd cjd cgd
                        if {abs($cdd + $cjd - $cgd - $cdb) > 1e-9 * (abs($cdd) + abs($cjd) + abs($cgd))} {
                            lappend wrong [list $il $ib $id $ig $cdb [expr {$cdd + $cjd - $cgd}]]
                        }
                    }
                }
            }
        }
        set point [gimsize::gmid::lookup_all $table 1.0 1.5 1.65 0]
        list [lrange $wrong 0 2] [expr {[dict get $point cds] < 0}] [expr {[dict get $point cdg] > 0}] \
            [expr {[dict get $point csg] > [dict get $point cdg]}]
    } -result {{} 1 1 1}
}

# Finger widths: a table of 1 and 10 um fingers whose ID and gm per um of W and whose vth are exponential in
# 1/W, so that a blend in 1/W returns them exactly at any width between
set narrow_grid [dict create width {1.0 10.0} length {0.5 2.0} vsb {0.0 1.0 2.0} vds {0.0 1.5 3.0} vgs {0.0 1.0 2.0 3.0}]
proc known_narrow {width length vsb vds vgs} {
    set values [known $length $vsb $vds $vgs]
    foreach name {id gm gds gmb cgg cgd cgs cdb sid sfl cdg cdd cds csg csd css cjd cjs} {
        dict set values $name [expr {[dict get $values $name] * $width / 10.0 * exp(0.8 / $width)}]
    }
    dict set values vth [expr {[dict get $values vth] * exp(-0.2 / $width)}]
    return $values
}

test width-between {between two finger widths ID, gm and vth follow 1/W, and ID/W is per um of the width asked} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory narrow] -grid $narrow_grid \
        -function known_narrow]] sg13_hv_nmos tt 27]
    lmap width {2.0 1.3 7.5} {
        set point [gimsize::gmid::lookup_all $table 1.0 1.5 1.5 0.5 $width]
        set expected [known_narrow $width 1.0 0.5 1.5 1.5]
        list [near [dict get $point id] [dict get $expected id] 1e-9] [near [dict get $point gm] [dict get $expected gm] 1e-9] \
            [near [dict get $point vth] [dict get $expected vth] 1e-9] \
            [near [dict get $point idw] [expr {[dict get $expected id] / $width}] 1e-9]
    }
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1}}

test width-default {without a width a lookup is of the widest finger, and a finger on a grid width is exact} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory narrow] -grid $narrow_grid \
        -function known_narrow]] sg13_hv_nmos tt 27]
    list [expr {[gimsize::gmid::lookup $table id 2.0 1.0 1.5 1.0] == [dict get [known_narrow 10.0 2.0 1.0 1.5 1.0] id]}] \
        [expr {[gimsize::gmid::lookup $table id 2.0 1.0 1.5 1.0 1.0] == [dict get [known_narrow 1.0 2.0 1.0 1.5 1.0] id]}] \
        [gimsize::tables::widest $table]
} -result {1 1 10.0}

test width-wider {a finger wider than the widest takes the widest's values per um; vth is not scaled} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory narrow] -grid $narrow_grid \
        -function known_narrow]] sg13_hv_nmos tt 27]
    set wide [gimsize::gmid::lookup_all $table 2.0 1.0 1.5 1.0 10]
    set wider [gimsize::gmid::lookup_all $table 2.0 1.0 1.5 1.0 25]
    list [near [dict get $wider id] [expr {2.5 * [dict get $wide id]}]] [near [dict get $wider idw] [dict get $wide idw]] \
        [expr {[dict get $wider vth] == [dict get $wide vth]}] [near [dict get $wider gmid] [dict get $wide gmid]]
} -result {1 1 1 1}

test width-narrower {a finger narrower than the narrowest fails and names both widths} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory narrow] -grid $narrow_grid \
        -function known_narrow]] sg13_hv_nmos tt 27]
    lmap width {0.999 abc} {
        lassign [failure {gimsize::gmid::lookup $table id 2.0 1.0 1.5 1.0 $width}] code message
        list $code [expr {$width eq "abc" ? [lacks $message "W 'abc' is no number"] \
            : [lacks $message "finger width 0.999 um is below the grid's narrowest of 1.0 um"]}]
    }
} -result {{{GIMSIZE LOOKUP} {}} {{GIMSIZE LOOKUP} {}}}

test width-gmid {at a gm/ID the finger width moves ID/W and VGS but not gm/ID} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory narrow] -grid $narrow_grid \
        -function known_narrow]] sg13_hv_nmos tt 27]
    set target [expr {[known_gmid 1.0 0.5 1.5 0.0] / 2.5}]
    set narrow [gimsize::gmid::at_gmid_all $table 1.0 $target 1.5 0.5 1.5]
    set wide [gimsize::gmid::at_gmid_all $table 1.0 $target 1.5 0.5]
    list [near [dict get $narrow gmid] $target 1e-9] [near [dict get $wide gmid] $target 1e-9] \
        [near [expr {[dict get $narrow idw] / [dict get $wide idw]}] [expr {exp(0.8 / 1.5 - 0.08)}] 1e-9]
} -result {1 1 1}

test width-real {on a real table a 1 um NMOS finger carries more ID per um than a 10 um one at ff -40 C, L 1 um} -body {
    set table [real_table sg13_hv_nmos ff -40]
    set narrow [gimsize::gmid::at_gmid $table idw 1.0 15 1.65 0 1.0]
    set wide [gimsize::gmid::at_gmid $table idw 1.0 15 1.65 0]
    expr {$narrow / $wide > 1.5}
} -result 1

# VSB: a cubic through four grid points, so that ln(cgg) cubic in VSB comes back exactly, also in the end cells
set bulk_grid [dict create width 10.0 length {0.5 2.0} vsb {0.0 0.5 1.0 1.5 2.0} vds {0.0 1.5 3.0} vgs {0.0 1.0 2.0 3.0}]
proc known_bulk {width length vsb vds vgs} {
    set values [known $length $vsb $vds $vgs]
    dict set values cgg [expr {1e-14 * exp(0.3 * $vsb - 0.4 * $vsb * $vsb + 0.1 * $vsb * $vsb * $vsb)}]
    return $values
}

test vsb-cubic {ln(cgg) cubic in VSB is exact mid-cell and in both end cells; linear weights miss it} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory bulk] -grid $bulk_grid \
        -function known_bulk]] sg13_hv_nmos tt 27]
    set exact [lmap vsb {0.25 0.75 1.2 1.85} {
        near [gimsize::gmid::lookup $table cgg 1.0 1.0 1.5 $vsb] [dict get [known_bulk 10 1.0 $vsb 1.5 1.0] cgg] 1e-9
    }]
    set linear [dict get [gimsize::gmid::blend $table [gimsize::gmid::corners $table 1.0 1.0 1.5 0.75 10.0 1] 10.0] cgg]
    list $exact [near $linear [dict get [known_bulk 10 1.0 0.75 1.5 1.0] cgg] 1e-3]
} -result {{1 1 1 1} 0}

test vsb-weights {the cubic weights sum to one, take the stencil inside the axis at its ends, and a grid point alone} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory bulk] -grid $bulk_grid \
        -function known_bulk]] sg13_hv_nmos tt 27]
    set sums [lmap vsb {0.1 0.7 1.3 1.9} {
        set sum 0.0
        foreach {index weight} [gimsize::gmid::vsb_weights $table $vsb 0] {
            set sum [expr {$sum + $weight}]
        }
        near $sum 1.0
    }]
    list $sums [lmap {index weight} [gimsize::gmid::vsb_weights $table 0.1 0] {set index}] \
        [lmap {index weight} [gimsize::gmid::vsb_weights $table 1.9 0] {set index}] \
        [lmap {index weight} [gimsize::gmid::vsb_weights $table 0.7 0] {set index}] \
        [gimsize::gmid::vsb_weights $table 1.5 0] \
        [lmap value [gimsize::gmid::vsb_weights $table 0.7 1] {format %.6g $value}]
} -result {{1 1 1 1} {0 1 2 3} {1 2 3 4} {0 1 2 3} {3 1.0} {1 0.6 2 0.4}}

# gm, gmb and fug as ratios to ID, and gm/ID never above q/kT
proc known_leak {width length vsb vds vgs} {
    set values [known $length $vsb $vds $vgs]
    set current [dict get $values id]
    set ratio [expr {$vsb == 2.0 ? -2000.0 : ($vsb == 0.0 ? -500.0 : 30.0)}]
    dict set values gm [expr {$ratio * $current}]
    return $values
}
proc known_hot {width length vsb vds vgs} {
    set values [known $length $vsb $vds $vgs]
    dict set values gm [expr {45.0 * [dict get $values id]}]
    return $values
}

test ratio-bounded {where a grid point has gm below zero, gm/ID lies between its grid values, never above q/kT} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory leak] -grid $bulk_grid \
        -function known_leak]] sg13_hv_nmos tt 27]
    lmap vsb {1.25 1.75 0.25} {
        set gmid [gimsize::gmid::lookup $table gmid 1.0 1.0 1.5 $vsb]
        list [expr {$gmid <= 30.0 + 1e-9}] [expr {$gmid >= -2000.0}] [expr {$gmid <= [gimsize::gmid::thermal $table]}]
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

test ratio-cubic-falls-back {a cubic blend of the ratio above q/kT is made again with linear VSB weights} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory leak] -grid $bulk_grid \
        -function known_leak]] sg13_hv_nmos tt 27]
    set cubic [gimsize::gmid::blend $table [gimsize::gmid::corners $table 1.0 1.0 1.5 1.25 10.0 0] 10.0]
    list [expr {[dict get $cubic gm] / [dict get $cubic id] > [gimsize::gmid::thermal $table]}] \
        [near [gimsize::gmid::lookup $table gmid 1.0 1.0 1.5 1.25] 30.0 1e-9] \
        [near [gimsize::gmid::stored_one $table id 1.0 1.0 1.5 1.25] [gimsize::gmid::lookup $table id 1.0 1.0 1.5 1.25] 1e-12]
} -result {1 1 1}

test ratio-above-thermal {a table whose gm/ID is above q/kT everywhere fails a lookup and names q/kT} -body {
    set table [gimsize::tables::open_table [file dirname [write_table [makeDirectory hot] -grid $bulk_grid \
        -function known_hot]] sg13_hv_nmos tt 27]
    lassign [failure {gimsize::gmid::lookup $table gmid 1.0 1.0 1.5 0.7}] code message
    list $code [lacks $message "gm/ID 45 /V is above q/kT of 38.66 /V" "VSB 0.7 V"]
} -result {{GIMSIZE LOOKUP} {}}

test thermal-refused {a gm/ID just past q/kT is refused where it is asked for, and names q/kT} -body {
    set table [real_table sg13_hv_nmos tt 27]
    set target [expr {[gimsize::gmid::thermal $table] * 1.0001}]
    lassign [failure {gimsize::gmid::at_gmid $table vgs 1.0 $target 1.65 0}] code message
    lassign [run_command gmid sg13_hv_pmos ff -40 vgs 1 49.8 1.65 0] status output
    list $code [lacks $message "above q/kT of 38.66 /V at 27 C"] $status [lacks $output "above q/kT of 49.77 /V at -40 C"]
} -result {{GIMSIZE LOOKUP} {} 1 {}}

test ratio-real-leakage {on real tables, points in leakage at high VSB read gm/ID within q/kT} -body {
    lmap {device corner temperature point} {
        sg13_hv_pmos ff -40 {1.4 0.63 1.83 1.35}
        sg13_hv_pmos ff -40 {3.0 0.5 1.2 1.75}
        sg13_hv_nmos ss 125 {0.5 0.1 2.5 1.8}
    } {
        set table [real_table $device $corner $temperature]
        expr {[gimsize::gmid::lookup $table gmid {*}$point] <= [gimsize::gmid::thermal $table]}
    }
} -result {1 1 1}

test id-alone-real {ID alone equals ID of the whole blend, at narrow fingers and in leakage too} -body {
    set wrong {}
    foreach {device corner temperature} {sg13_hv_nmos ff -40 sg13_hv_pmos ff -40} {
        set table [real_table $device $corner $temperature]
        foreach point {{1.4 0.63 1.83 1.35 10} {0.52 0.9 1.65 0.3 0.89} {7.0 1.2 0.4 1.1 2.2} {1.0 0.3 2.9 1.9 0.6}} {
            set alone [gimsize::gmid::stored_one $table id {*}$point]
            set whole [dict get [gimsize::gmid::stored $table {*}$point] id]
            if {abs($alone - $whole) > 1e-12 * abs($whole)} {
                lappend wrong [list $device $point $alone $whole]
            }
        }
    }
    set wrong
} -result {}

# raw files of the sweeps
proc write_raw {path args} {
    set options [dict merge {-flags real -names {v(v-sweep) v(g) v(d)} -points 2 -cut 0 -binary 1} $args]
    dict with options {}
    set header [list "Title: test" "Flags: ${-flags}" "No. Variables: [llength ${-names}]" "No. Points: ${-points}" Variables:]
    set index 0
    foreach name ${-names} {
        lappend header "\t$index\t$name\tvoltage"
        incr index
    }
    set data [binary format q* [lrepeat [expr {${-points} * [llength ${-names}]}] 1.0]]
    set data [string range $data 0 end-${-cut}]
    set channel [open $path wb]
    puts -nonewline $channel "[join $header \n]\n[expr {${-binary} ? "Binary:\n" : ""}]$data"
    close $channel
    return $path
}

foreach {name options words} {
    short {-cut 3} {{garbled result} {45 bytes of data where 2 points of 3 variables need 48}}
    complex {-flags complex} {{flags 'complex', expected real}}
    no-binary {-binary 0} {{no binary data}}
} {
    test raw-garbled-$name "a raw file that is $name fails as garbled" -body {
        set path [write_raw [file join [makeDirectory raw] $name.raw] {*}$options]
        lassign [failure {gimsize::tables::read_raw $path}] code message
        list $code [lacks $message $path {*}$words]
    } -result {{GIMSIZE TABLE} {}}
}

test raw-names {a raw file gives its variables without their type wrapper} -body {
    set path [write_raw [file join [makeDirectory raw] names.raw] -names {v(v-sweep) v(g) i(q1_id) q1_gm}]
    lassign [gimsize::tables::read_raw $path] variables points data
    list $variables $points [string length $data]
} -result {{v-sweep g q1_id q1_gm} 2 64}

# tables that cannot be used
test table-missing {a missing table fails and says how to build it} -body {
    set folder [makeDirectory missing]
    lassign [failure {gimsize::tables::open_table $folder sg13_hv_nmos tt 27}] code message
    list $code [lacks $message [gimsize::tables::path $folder sg13_hv_nmos tt 27] "no such table" "gimsize tables"]
} -result {{GIMSIZE TABLE} {}}

test table-stale {a table built on other model files fails as stale} -body {
    set path [write_table [makeDirectory stale] -models 0123456789abcdef0123456789abcdef]
    lassign [failure {gimsize::tables::open_table [file dirname $path] sg13_hv_nmos tt 27}] code message
    list $code [lacks $message $path "stale table of sg13_hv_nmos" "other model files" \
        "gimsize tables sg13_hv_nmos tt 27"]
} -result {{GIMSIZE TABLE} {}}

test table-stale-definition {a table built with other definitions of its quantities fails as stale} -body {
    set path [write_table [makeDirectory stale_definition] -definition 0123456789abcdef]
    lassign [failure {gimsize::tables::open_table [file dirname $path] sg13_hv_nmos tt 27}] code message
    list $code [lacks $message $path "stale table of sg13_hv_nmos" "other definitions of its quantities"] \
        [gimsize::tables::current $path]
} -result {{GIMSIZE TABLE} {} 0}

test table-stale-no-definition {a table without a definition line fails as stale} -body {
    set path [write_table [makeDirectory stale_no_definition] -drop definition]
    lassign [failure {gimsize::tables::open_table [file dirname $path] sg13_hv_nmos tt 27}] code message
    list $code [lacks $message "stale table of sg13_hv_nmos" "other definitions of its quantities"]
} -result {{GIMSIZE TABLE} {}}

foreach {name text options words} {
    first-line {the first line is not the format's} {-first {gimsize table 1}} {{the first line is not 'gimsize table 2'}}
    no-end {the header has no end and no data follows} {-end {} -cut 40320} {{the header has no end}}
    no-end-data {the end line is lost and data follows} {-end {}} {}
    header-list {a header line is no list} {-extra {{device "sg13_hv_nmos}}} {{header line 16 is garbled}}
    header-key {the header has no vgs line} {-drop vgs} {{the header has no vgs}}
    data-short {the data part is 5 bytes short} {-cut 5} {{40315 bytes of data where the grid needs 40320}}
    data-long {the data part has 3 bytes to spare} {-spare 3} {{40323 bytes of data where the grid needs 40320}}
    axis-text {a VDS value is no number} {-extra {{vds 0.0 abc 1.5 3.0}}} {{vds value 'abc'}}
    axis-order {the VGS values do not rise} {-extra {{vgs 0.0 1.0 0.5 2.0 3.0}}} {{the vgs values do not rise}}
    axis-single {the VSB axis has one point} {-extra {{vsb 0.0}}} {{the vsb values do not rise}}
    length-zero {the first length is not positive} {-extra {{length -0.5 1.0 2.0 5.0}}} {{a length of -0.5 um}}
    width-text {a width is no number} {-extra {{width abc}}} {{width value 'abc'}}
    width-zero {the narrowest width is not positive} {-extra {{width 0.0}}} {{a width of 0.0 um}}
    width-order {the widths do not rise} {-extra {{width 10.0 1.0}}} {{the width values do not rise}}
    order {the order line names the format-1 order} {-extra {{order length vsb vds vgs quantity}}} {{the order is 'length vsb vds vgs quantity'}}
} {
    test table-garbled-$name "a garbled table fails: $text" -body {
        set path [write_table [makeDirectory garbled_$name] {*}$options]
        lassign [failure {gimsize::tables::open_table [file dirname $path] sg13_hv_nmos tt 27}] code message
        list $code [lacks $message $path "garbled table" {*}$words]
    } -result {{GIMSIZE TABLE} {}}
}

test table-garbled-real-no-end {the head of a real table with its end line lost fails as garbled} -body {
    set channel [open [file join $real sg13_hv_nmos_tt_27.tbl] rb]
    set head [read $channel 65536]
    close $channel
    set folder [makeDirectory garbled_real]
    set path [gimsize::tables::path $folder sg13_hv_nmos tt 27]
    set channel [open $path wb]
    puts -nonewline $channel [string map [list \nend\n \n] $head]
    close $channel
    gimsize::tables::forget
    lassign [failure {gimsize::tables::open_table $folder sg13_hv_nmos tt 27}] code message
    list $code [lacks $message $path "garbled table"]
} -result {{GIMSIZE TABLE} {}}

test table-garbled-device {a table that holds another device than its name fails} -body {
    set folder [makeDirectory garbled_device]
    set path [write_table $folder -device sg13_hv_pmos]
    file rename -force $path [gimsize::tables::path $folder sg13_hv_nmos tt 27]
    lassign [failure {gimsize::tables::open_table $folder sg13_hv_nmos tt 27}] code message
    list $code [lacks $message "garbled table" "it holds sg13_hv_pmos tt 27 C"]
} -result {{GIMSIZE TABLE} {}}

test table-names {a device, corner or temperature of no table fails} -body {
    lmap {name word} {
        {nokit_nmos tt 27} {unknown device 'nokit_nmos'}
        {sg13_hv_nmos nokit 27} {unknown corner 'nokit'}
        {sg13_hv_nmos tt 85} {temperature '85' is not built}
    } {
        lassign [failure {gimsize::tables::open_table $real {*}$name}] code message
        list $code [lacks $message $word]
    }
} -result {{{GIMSIZE TABLE} {}} {{GIMSIZE TABLE} {}} {{GIMSIZE TABLE} {}}}

test table-cache {open_table caches by path until forget} -body {
    set folder [makeDirectory cache]
    write_table $folder
    set first [gimsize::tables::open_table $folder sg13_hv_nmos tt 27]
    file delete [gimsize::tables::path $folder sg13_hv_nmos tt 27]
    set again [gimsize::tables::open_table $folder sg13_hv_nmos tt 27]
    gimsize::tables::forget
    lassign [failure {gimsize::tables::open_table $folder sg13_hv_nmos tt 27}] code
    list [expr {$first eq $again}] $code
} -result {1 {GIMSIZE TABLE}}

# a failed build writes no table
test build-no-kit {with PDK_ROOT at an empty folder the build fails and writes nothing} -body {
    set folder [makeDirectory build_no_kit]
    set ::env(PDK_ROOT) [makeDirectory empty_kit]
    lassign [failure {gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 1 -progress $quiet}] code message
    list $code [lacks $message "ngspice folder" "is missing" "set PDK_ROOT"] [leftovers $folder]
} -cleanup {
    restore_environment
} -result {{GIMSIZE TABLE} {} {}}

test build-ngspice-broken {with an ngspice that does not run the build fails and writes nothing} -body {
    set folder [makeDirectory build_broken]
    ngspice_on_path fake_broken {exit 1}
    lassign [failure {gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 1 -progress $quiet}] code message
    list $code [lacks $message "ngspice does not run"] [leftovers $folder]
} -cleanup {
    restore_environment
} -result {{GIMSIZE TABLE} {} {}}

test build-ngspice-fails {with every sweep failing the build fails, names the log and writes nothing} -body {
    set folder [makeDirectory build_fails]
    ngspice_on_path fake_fails "$version_answer\necho 'fake failure' >&2\nexit 1"
    lassign [failure {gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 4 -progress $quiet}] code message
    list $code [lacks $message "sg13_hv_nmos tt 27 C:" "ngspice failed" "ngspice.out"] [leftovers $folder]
} -cleanup {
    restore_environment
} -result {{GIMSIZE TABLE} {} {}}

test build-no-results {with sweeps that leave no result the build fails and leaves no temporary file} -body {
    set folder [makeDirectory build_no_results]
    ngspice_on_path fake_silent "$version_answer\nexit 0"
    lassign [failure {gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 4 -progress $quiet}] code message
    list $code [lacks $message "main.raw" "the sweep left no result"] [leftovers $folder]
} -cleanup {
    restore_environment
} -result {{GIMSIZE TABLE} {} {}}

test build-keeps-old {a failed rebuild leaves the old table as it was} -body {
    set folder [makeDirectory build_keeps_old]
    set path [write_table $folder]
    set before [contents $path]
    ngspice_on_path fake_keeps "$version_answer\nexit 0"
    lassign [failure {gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 4 -force 1 -progress $quiet}] code
    list $code [expr {[contents $path] eq $before}] [lsort [leftovers $folder]]
} -cleanup {
    restore_environment
} -result {{GIMSIZE TABLE} 1 sg13_hv_nmos_tt_27.tbl}

test build-fake {a build with the fake ngspice packs every value at its grid point and cleans up} -setup {
    small_grid
    ngspice_on_path fake_full $full_answer
} -body {
    set folder [makeDirectory build_fake]
    set path [gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 2 -progress $quiet]
    set numbers [lmap name $names {expr {[lsearch $names $name] + 1}}]
    set table [gimsize::tables::open_table $folder sg13_hv_nmos tt 27]
    set wrong {}
    set points 0
    foreach axis {width length vsb vds vgs} {
        set $axis [dict get $table $axis]
    }
    for {set iw 0} {$iw < [llength $width]} {incr iw} {
        for {set il 0} {$il < [llength $length]} {incr il} {
            for {set ib 0} {$ib < [llength $vsb]} {incr ib} {
                for {set id 0} {$id < [llength $vds]} {incr id} {
                    for {set ig 0} {$ig < [llength $vgs]} {incr ig} {
                        set sum [expr {10 * [lindex $length $il] + 100 * [lindex $vsb $ib]
                            + 1000 * [lindex $vds $id] + 10000 * [lindex $vgs $ig] + 100000 * ($iw + 1)}]
                        foreach value [gimsize::tables::at $table $iw $il $ib $id $ig] q $numbers {
                            if {![near $value [expr {$q + $sum}]]} {
                                lappend wrong [list $iw $il $ib $id $ig $q $value]
                            }
                        }
                        incr points
                    }
                }
            }
        }
    }
    list $width $points [lrange $wrong 0 4] [gimsize::tables::current $path] [leftovers $folder] \
        [glob -nocomplain -directory [file join $folder work] *]
} -cleanup {
    restore_grid
    restore_environment
    gimsize::tables::forget
} -result {{1.0 10.0} 160 {} 1 sg13_hv_nmos_tt_27.tbl {}}

test build-current-kept {a current table is kept: the build returns it and runs no ngspice} -setup {
    small_grid
    ngspice_on_path fake_kept_first $full_answer
} -body {
    set folder [makeDirectory build_current]
    set path [gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 2 -progress $quiet]
    set before [contents $path]
    ngspice_on_path fake_kept_second {exit 1}
    list [expr {[gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 2 -progress $quiet] eq $path}] \
        [expr {[contents $path] eq $before}]
} -cleanup {
    restore_grid
    restore_environment
} -result {1 1}

test build-reopened {a table rebuilt in the same process is read again, without forget} -setup {
    small_grid
    ngspice_on_path fake_reopened $full_answer
} -body {
    set folder [makeDirectory build_reopened]
    gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 2 -progress $quiet
    set before [llength [dict get [gimsize::tables::open_table $folder sg13_hv_nmos tt 27] vgs]]
    set gimsize::grid::vgs {0 1 0.5}
    gimsize::tables::build $folder sg13_hv_nmos tt 27 -jobs 2 -progress $quiet
    list $before [llength [dict get [gimsize::tables::open_table $folder sg13_hv_nmos tt 27] vgs]]
} -cleanup {
    restore_grid
    restore_environment
    gimsize::tables::forget
} -result {5 3}

test build-bad-jobs {a job count that is no whole number fails} -body {
    lassign [failure {gimsize::tables::build [temporaryDirectory] sg13_hv_nmos tt 27 -jobs 0}] code message
    list $code [lacks $message "--jobs" "'0'"]
} -result {{GIMSIZE TABLE} {}}

# bin/gimsize
test command-help {help prints the usage} -body {
    lassign [run_command help] code output
    list $code [lacks $output "usage: gimsize COMMAND" "lookup DEVICE CORNER TEMP QUANTITY L VGS VDS VSB"]
} -result {0 {}}

test command-unknown {an unknown command fails with exit 1 and the usage} -body {
    lassign [run_command nokit] code output
    list $code [lacks $output "gimsize: unknown command 'nokit'" "usage: gimsize"]
} -result {1 {}}

test command-unknown-option {an unknown option fails with exit 1} -body {
    lassign [run_command --nokit help] code output
    list $code [lacks $output "unknown option --nokit"]
} -result {1 {}}

test command-bad-device {a device of no table fails with exit 1 and names the devices} -body {
    lassign [run_command lookup nokit_nmos tt 27 id 1 1 1 0] code output
    list $code [lacks $output "gimsize: unknown device 'nokit_nmos'" "sg13_hv_nmos, sg13_hv_pmos"]
} -result {1 {}}

test command-lookup-usage {lookup with too few arguments prints its usage} -body {
    lassign [run_command lookup sg13_hv_nmos tt 27] code output
    list $code $output
} -result {1 {gimsize: usage: gimsize lookup DEVICE CORNER TEMP QUANTITY L VGS VDS VSB [WIDTH]}}

test command-gmid-usage {gmid with too few arguments prints its usage} -body {
    lassign [run_command gmid sg13_hv_nmos tt 27 vgs] code output
    list $code $output
} -result {1 {gimsize: usage: gimsize gmid DEVICE CORNER TEMP QUANTITY L GMID VDS VSB [WIDTH]}}

test command-lookup {lookup prints the value of a synthetic table} -body {
    set folder [makeDirectory command]
    write_table $folder
    lassign [run_command --tables $folder lookup sg13_hv_nmos tt 27 id 1.4142 0.25 0.7 0.3] code output
    list $code [near $output [dict get [known 1.4142 0.3 0.7 0.25] id]]
} -result {0 1}

test command-outside {lookup outside the grid fails with exit 1 and names the point} -body {
    set folder [makeDirectory command]
    write_table $folder
    lassign [run_command --tables $folder lookup sg13_hv_nmos tt 27 id 1.0 1.0 3.5 0] code output
    list $code [lacks $output "gimsize: sg13_hv_nmos:" "VDS 3.5 V is outside the grid"]
} -result {1 {}}

# xschem sends its stdout to /dev/null unless it is a terminal and goes on after an error in the script,
# so the script writes its answer or its error to a file. With -n it would quit before the script, for
# want of a schematic to netlist.
set xschem_script {
lappend auto_path %s
set channel [open %s w]
if {[catch {%s} message]} {
    puts $channel "error: $message"
}
close $channel
}

proc in_xschem {name body} {
    global root xschem_script
    set home [makeDirectory xschem_home]
    file mkdir [file join $home .xschem]
    set answer [makeFile {} $name.out]
    set script [makeFile [format $xschem_script [list $root] [list $answer] $body] $name.tcl]
    exec env HOME=$home xschem -q -x --tcl {set undo_type memory} --script $script 2>@1
    set channel [open $answer r]
    set text [string trimright [read $channel] \n]
    close $channel
    return $text
}

test xschem-package {package require gimsize inside xschem gives the package's version} -body {
    in_xschem xschem_version {
        puts $channel "gimsize [package require gimsize]"
    }
} -result "gimsize $version"

test xschem-lookup {a lookup inside xschem gives the value that tclsh gives} -body {
    set folder [makeDirectory xschem_table]
    write_table $folder
    set value [in_xschem xschem_lookup [string map [list @folder@ [list $folder]] {
        package require gimsize
        set table [gimsize::tables::open_table @folder@ sg13_hv_nmos tt 27]
        puts $channel [gimsize::gmid::lookup $table id 1.4142 0.25 0.2 0.3]
    }]]
    expr {$value == [gimsize::gmid::lookup [gimsize::tables::open_table $folder sg13_hv_nmos tt 27] id 1.4142 0.25 0.2 0.3]}
} -result 1

cleanupTests
