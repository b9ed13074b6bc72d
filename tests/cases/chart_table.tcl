# Small synthetic gm/ID table for the chart and export tests.
# Every stored value is a whole number made of its grid indexes, 10000 q + 1000 l + 100 b + 10 d + g + 1,
# so that a CSV row names the point it came from. gm/ID is then (10000 + c) / c, which falls as VGS rises.

namespace eval chart_table {
    variable grid {
        length {0.45 2.0}
        vsb {0.0 1.0}
        vds {0.0 1.6 1.7}
        vgs {0.0 0.5 1.0 1.5}
    }
}

proc chart_table::value {quantity length vsb vds vgs} {
    return [expr {10000.0 * $quantity + 1000 * $length + 100 * $vsb + 10 * $vds + $vgs + 1}]
}

# Writes the table of DEVICE tt 27 into FOLDER and returns its path.
proc chart_table::write {folder device checksum} {
    variable grid
    set quantities $gimsize::tables::quantities
    set lines [list "gimsize table 2" "device $device" "corner tt" "temperature 27" "models $checksum" \
        "definition [gimsize::tables::definition $device]" "ngspice ngspice-45" "fingers 1" "width 10.0"]
    foreach axis {length vsb vds vgs} {
        lappend lines "$axis [dict get $grid $axis]"
    }
    lappend lines "quantities $quantities" "order width length vsb vds vgs quantity" "end"

    set values {}
    set counts [lmap axis {length vsb vds vgs} {llength [dict get $grid $axis]}]
    lassign $counts lengths vsbs vdss vgss
    for {set l 0} {$l < $lengths} {incr l} {
        for {set b 0} {$b < $vsbs} {incr b} {
            for {set d 0} {$d < $vdss} {incr d} {
                for {set g 0} {$g < $vgss} {incr g} {
                    for {set q 0} {$q < [llength $quantities]} {incr q} {
                        lappend values [value $q $l $b $d $g]
                    }
                }
            }
        }
    }
    file mkdir $folder
    set path [file join $folder ${device}_tt_27.tbl]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [join $lines \n]\n[binary format q* $values]
    close $channel
    return $path
}
