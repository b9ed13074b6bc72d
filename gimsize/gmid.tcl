# Lookups in a gm/ID table: any quantity at a bias point, and any quantity at a gm/ID.
# A bias point is interpolated between the 16 grid points around it, in log(L), VSB and VGS as the
# logarithm of each quantity wherever it is positive there, because currents, conductances, noise and
# weak-inversion charge change by decades over a few steps, and linearly in VDS, where ID goes as VDS
# near zero. A lookup by gm/ID solves VGS on each grid line next to the point, above the gm/ID peak, and
# interpolates the results, so that quantities are interpolated at the same gm/ID rather than the same VGS.

namespace eval gimsize::gmid {
    variable derived {gmid ft gain idw}
    variable pi 3.141592653589793
}

proc gimsize::gmid::fail {table message} {
    return -code error -errorcode {GIMSIZE LOOKUP} "[dict get $table device]: [dict get $table path]: $message"
}

# the grid interval around VALUE on AXIS: lower index and fraction
proc gimsize::gmid::bracket {table axis value} {
    set label [dict get {length L vsb VSB vds VDS vgs VGS} $axis]
    set unit [expr {$axis eq "length" ? "um" : "V"}]
    # decimal numbers only: 'string is double' also takes NaN, Inf and hexadecimal
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        fail $table "$label '$value' is no number"
    }
    set points [dict get $table $axis]
    set low [lindex $points 0]
    set high [lindex $points end]
    if {$value < $low || $value > $high} {
        fail $table "$label $value $unit is outside the grid ($low to $high $unit)"
    }
    set last [expr {[llength $points] - 2}]
    set index 0
    while {$index < $last && $value >= [lindex $points [expr {$index + 1}]]} {
        incr index
    }
    set x0 [lindex $points $index]
    set x1 [lindex $points [expr {$index + 1}]]
    if {$axis eq "length"} {
        set fraction [expr {log($value / $x0) / log($x1 / $x0)}]
    } else {
        set fraction [expr {($value - $x0) / ($x1 - $x0)}]
    }
    return [list $index $fraction]
}

# grid points around a bias point with their weights: il ib id ig weight ...
proc gimsize::gmid::corners {table length vgs vds vsb} {
    set lines [lines $table $length $vds $vsb]
    lassign [bracket $table vgs $vgs] ig fg
    set corners {}
    foreach {il ib id weight} $lines {
        foreach {dg wg} [list 0 [expr {1 - $fg}] 1 $fg] {
            if {$wg > 0} {
                lappend corners $il $ib $id [expr {$ig + $dg}] [expr {$weight * $wg}]
            }
        }
    }
    return $corners
}

# The stored quantities blended over weighted grid points. The points of each VDS take the weighted mean
# of the logarithms of a quantity where it is positive at all of them, and the plain mean elsewhere; the
# VDS groups are then added linearly.
proc gimsize::gmid::blend {table corners} {
    set names $gimsize::tables::quantities
    if {[llength $corners] == 5} {
        return [dict create {*}[concat {*}[lmap name $names value [gimsize::tables::at $table {*}[lrange $corners 0 3]] {list $name $value}]]]
    }
    set zero [lrepeat [llength $names] 0.0]
    set groups {}
    foreach {il ib id ig weight} $corners {
        if {![dict exists $groups $id]} {
            dict set groups $id [list 0.0 $zero $zero [lrepeat [llength $names] 1]]
        }
        lassign [dict get $groups $id] total linear logs positive
        set values [gimsize::tables::at $table $il $ib $id $ig]
        set total [expr {$total + $weight}]
        set linear [lmap sum $linear value $values {expr {$sum + $weight * $value}}]
        set positive [lmap flag $positive value $values {expr {$flag && $value > 0}}]
        set logs [lmap sum $logs value $values {expr {$value > 0 ? $sum + $weight * log($value) : $sum}}]
        dict set groups $id [list $total $linear $logs $positive]
    }
    set result $zero
    dict for {id group} $groups {
        lassign $group total linear logs positive
        set result [lmap sum $result plain $linear logarithm $logs flag $positive {
            expr {$sum + ($flag ? $total * exp($logarithm / $total) : $plain)}
        }]
    }
    return [dict create {*}[concat {*}[lmap name $names value $result {list $name $value}]]]
}

# One stored quantity at a bias point, blended by the same rule as all of them; a solver that needs only
# ID reads one value a grid point instead of all.
proc gimsize::gmid::stored_one {table quantity length vgs vds vsb} {
    set index [lsearch -exact $gimsize::tables::quantities $quantity]
    if {$index < 0} {
        fail $table "unknown quantity '$quantity'"
    }
    lassign [dict get $table strides] sl sb sd sg
    set data [dict get $table data]
    set groups {}
    foreach {il ib id ig weight} [corners $table $length $vgs $vds $vsb] {
        binary scan $data @[expr {8 * ($il * $sl + $ib * $sb + $id * $sd + $ig * $sg + $index)}]q value
        if {![dict exists $groups $id]} {
            dict set groups $id {0.0 0.0 0.0 1}
        }
        lassign [dict get $groups $id] total linear logarithm positive
        set total [expr {$total + $weight}]
        set linear [expr {$linear + $weight * $value}]
        if {$value > 0} {
            set logarithm [expr {$logarithm + $weight * log($value)}]
        } else {
            set positive 0
        }
        dict set groups $id [list $total $linear $logarithm $positive]
    }
    set result 0.0
    dict for {id group} $groups {
        lassign $group total linear logarithm positive
        set result [expr {$result + ($positive ? $total * exp($logarithm / $total) : $linear)}]
    }
    return $result
}

proc gimsize::gmid::stored {table length vgs vds vsb} {
    return [blend $table [corners $table $length $vgs $vds $vsb]]
}

# The derived quantities of a point. gm/ID and gm/gds are left out where ID or gds is zero.
proc gimsize::gmid::derive {table point vgs} {
    variable pi
    dict with point {
        dict set point ft [expr {$gm / (2 * $pi * $cgg)}]
        dict set point idw [expr {$id / [dict get $table width]}]
        dict set point vgs [expr {double($vgs)}]
        if {$id > 0} {
            dict set point gmid [expr {$gm / $id}]
        }
        if {$gds > 0} {
            dict set point gain [expr {$gm / $gds}]
        }
    }
    return $point
}

# the stored and derived quantities at a bias point
proc gimsize::gmid::lookup_all {table length vgs vds vsb} {
    return [derive $table [stored $table $length $vgs $vds $vsb] $vgs]
}

proc gimsize::gmid::known {table quantity} {
    variable derived
    if {$quantity ni [concat $gimsize::tables::quantities $derived vgs]} {
        fail $table "unknown quantity '$quantity': give one of [join [concat $gimsize::tables::quantities $derived vgs] {, }]"
    }
}

proc gimsize::gmid::lookup {table quantity length vgs vds vsb} {
    known $table $quantity
    set point [lookup_all $table $length $vgs $vds $vsb]
    if {![dict exists $point $quantity]} {
        set zero [dict get {gmid ID gain gds} $quantity]
        fail $table "$zero is zero at L $length um, VGS $vgs V, VDS $vds V, VSB $vsb V, so $quantity has no value"
    }
    return [dict get $point $quantity]
}

# VGS, gm and ID at every VGS of one grid line
proc gimsize::gmid::line {table il ib id} {
    set line {}
    set index 0
    foreach vgs [dict get $table vgs] {
        lassign [gimsize::tables::at $table $il $ib $id $index] id_value gm
        lappend line $vgs $gm $id_value
        incr index
    }
    return $line
}

# the name of one grid line, for messages
proc gimsize::gmid::grid_line {table il ib id} {
    return "L [lindex [dict get $table length] $il] um, VDS [lindex [dict get $table vds] $id] V, VSB [lindex [dict get $table vsb] $ib] V"
}

# The gm/ID peak of one grid line, over the points where ID flows: its VGS index and value.
proc gimsize::gmid::line_peak {table line where} {
    set peak -1
    set top 0
    set index 0
    foreach {vgs gm current} $line {
        if {$current > 0 && $gm > 0 && $gm / $current > $top} {
            set top [expr {$gm / $current}]
            set peak $index
        }
        incr index
    }
    if {$peak < 0} {
        fail $table "ID is zero at every VGS at $where, so gm/ID has no value"
    }
    return [list $peak $top]
}

# The VGS cell and fraction where gm/ID equals TARGET on one grid line, above the peak. Between two grid
# points ln(gm/ID) is linear in VGS, as gm and ID are interpolated as logarithms, so the crossing is exact.
# Blending the lines keeps gm/ID at TARGET, whether logarithmically or linearly.
proc gimsize::gmid::crossing {table il ib id target where} {
    set where "$where (grid line [grid_line $table $il $ib $id])"
    set line [line $table $il $ib $id]
    lassign [line_peak $table $line $where] peak top
    if {$target > $top} {
        fail $table "gm/ID $target /V is above the peak of [format %.4g $top] /V at $where"
    }
    if {$target == $top} {
        return [list $peak 0.0]
    }

    # the first crossing above the peak
    set ratio0 $top
    set index $peak
    foreach {vgs gm current} [lrange $line [expr {3 * $peak + 3}] end] {
        if {$current <= 0 || $gm <= 0} {
            fail $table "ID or gm is zero at VGS $vgs V at $where, so gm/ID has no value"
        }
        set ratio1 [expr {$gm / $current}]
        if {$ratio1 <= $target} {
            return [list $index [expr {log($ratio0 / $target) / log($ratio0 / $ratio1)}]]
        }
        set ratio0 $ratio1
        incr index
    }
    fail $table "gm/ID $target /V is below the grid's least of [format %.4g $ratio0] /V (VGS [lindex [dict get $table vgs] end] V) at $where"
}

# grid lines around (L, VDS, VSB) with their weights: il ib id weight ...
proc gimsize::gmid::lines {table length vds vsb} {
    lassign [bracket $table length $length] il fl
    lassign [bracket $table vsb $vsb] ib fb
    lassign [bracket $table vds $vds] id fd
    set lines {}
    foreach {dl wl} [list 0 [expr {1 - $fl}] 1 $fl] {
        foreach {db wb} [list 0 [expr {1 - $fb}] 1 $fb] {
            foreach {dd wd} [list 0 [expr {1 - $fd}] 1 $fd] {
                set weight [expr {$wl * $wb * $wd}]
                if {$weight > 0} {
                    lappend lines [expr {$il + $dl}] [expr {$ib + $db}] [expr {$id + $dd}] $weight
                }
            }
        }
    }
    return $lines
}

# The highest gm/ID that a lookup at (L, VDS, VSB) takes, the least of the peaks of the grid lines
# around it, and the VGS that the lookup gives there.
proc gimsize::gmid::peak {table length vds vsb} {
    set where "L $length um, VDS $vds V, VSB $vsb V"
    set top ""
    foreach {il ib id weight} [lines $table $length $vds $vsb] {
        lassign [line_peak $table [line $table $il $ib $id] "$where (grid line [grid_line $table $il $ib $id])"] index value
        if {$top eq "" || $value < $top} {
            set top $value
        }
    }
    return [list $top [solve $table $length $top $vds $vsb]]
}

# Grid points and weights of a gm/ID lookup, and the VGS it gives: the crossing on each grid line around
# (L, VDS, VSB), weighted as the bias point would be.
proc gimsize::gmid::solve_corners {table length target vds vsb} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $target] || $target <= 0} {
        fail $table "gm/ID '$target' is no positive number"
    }
    set where "L $length um, VDS $vds V, VSB $vsb V"
    set grid [dict get $table vgs]
    set corners {}
    set vgs 0.0
    foreach {il ib id weight} [lines $table $length $vds $vsb] {
        lassign [crossing $table $il $ib $id $target $where] ig fraction
        set x0 [lindex $grid $ig]
        if {$fraction > 0} {
            set x1 [lindex $grid [expr {$ig + 1}]]
            lappend corners $il $ib $id $ig [expr {$weight * (1 - $fraction)}] \
                $il $ib $id [expr {$ig + 1}] [expr {$weight * $fraction}]
            set vgs [expr {$vgs + $weight * ($x0 + $fraction * ($x1 - $x0))}]
        } else {
            lappend corners $il $ib $id $ig $weight
            set vgs [expr {$vgs + $weight * $x0}]
        }
    }
    return [list $vgs $corners]
}

# the VGS at which gm/ID equals TARGET, above the peak
proc gimsize::gmid::solve {table length target vds vsb} {
    return [lindex [solve_corners $table $length $target $vds $vsb] 0]
}

# the stored and derived quantities at a gm/ID
proc gimsize::gmid::at_gmid_all {table length target vds vsb} {
    lassign [solve_corners $table $length $target $vds $vsb] vgs corners
    return [derive $table [blend $table $corners] $vgs]
}

proc gimsize::gmid::at_gmid {table quantity length target vds vsb} {
    known $table $quantity
    return [dict get [at_gmid_all $table $length $target $vds $vsb] $quantity]
}
