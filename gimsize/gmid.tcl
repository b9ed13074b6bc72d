# Lookups in a gm/ID table: any quantity at a bias point and finger width, and any quantity at a gm/ID.
# A bias point is blended from the grid points around it: in 1/W between finger widths, in log(L), by a cubic
# through four VSB points, and linearly in VDS and VGS. Each quantity is blended as its logarithm wherever it
# is positive, because currents, conductances, noise and weak-inversion charge change by decades over a few
# steps, and gm, gmb and fug as their ratios to ID, so that gm/ID stays between its grid values. A lookup by
# gm/ID solves VGS on each grid line next to the point, above the gm/ID peak, and blends the results, so that
# quantities are blended at the same gm/ID rather than the same VGS.

namespace eval gimsize::gmid {
    variable derived {gmid ft gain idw}
    variable pi 3.141592653589793
    variable charge 1.602176634e-19
    variable boltzmann 1.380649e-23

    # quantities that do not scale with the finger width
    variable intensive {vth vdsat fug}

    # quantities blended as their ratio to ID
    variable ratios {gm gmb fug}

    # grid lines and their gm/ID peaks, by table serial and indexes
    variable line_cache
    array set line_cache {}
    variable peak_cache
    array set peak_cache {}
}

proc gimsize::gmid::fail {table message} {
    return -code error -errorcode {GIMSIZE LOOKUP} "[dict get $table device]: [dict get $table path]: $message"
}

# q/kT at the table's temperature
proc gimsize::gmid::thermal {table} {
    variable charge
    variable boltzmann
    return [expr {$charge / ($boltzmann * [dict get $table kelvin])}]
}

proc gimsize::gmid::check_number {table label value} {
    # decimal numbers only: 'string is double' also takes NaN, Inf and hexadecimal
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        fail $table "$label '$value' is no number"
    }
}

# the grid interval around VALUE on AXIS: lower index and fraction
proc gimsize::gmid::bracket {table axis value} {
    set label [dict get {length L vsb VSB vds VDS vgs VGS width W} $axis]
    set unit [expr {$axis in {length width} ? "um" : "V"}]
    check_number $table $label $value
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
    switch -- $axis {
        length {set fraction [expr {log($value / $x0) / log($x1 / $x0)}]}
        width {set fraction [expr {(1.0 / $value - 1.0 / $x0) / (1.0 / $x1 - 1.0 / $x0)}]}
        default {set fraction [expr {($value - $x0) / ($x1 - $x0)}]}
    }
    return [list $index $fraction]
}

# Finger width of a lookup, the table's widest when none is given: the width itself and its grid indexes
# with weights. A finger wider than the widest of the grid takes the widest's values per um.
proc gimsize::gmid::width_weights {table width} {
    set widths [dict get $table width]
    if {$width eq ""} {
        set width [lindex $widths end]
    }
    check_number $table W $width
    if {$width >= [lindex $widths end]} {
        return [list $width [list [expr {[llength $widths] - 1}] 1.0]]
    }
    if {[llength $widths] < 2 || $width < [lindex $widths 0]} {
        fail $table "finger width $width um is below the grid's narrowest of [lindex $widths 0] um"
    }
    lassign [bracket $table width $width] index fraction
    set weights {}
    foreach {step weight} [list 0 [expr {1 - $fraction}] 1 $fraction] {
        if {$weight != 0} {
            lappend weights [expr {$index + $step}] $weight
        }
    }
    return [list $width $weights]
}

# VSB grid indexes and weights: a cubic through the four grid points around the cell, the stencil shifted
# inside the axis at its ends, or the cell's two points when LINEAR is set or the axis is shorter.
proc gimsize::gmid::vsb_weights {table vsb linear} {
    lassign [bracket $table vsb $vsb] index fraction
    if {$fraction == 0} {
        return [list $index 1.0]
    }
    set points [dict get $table vsb]
    set count [llength $points]
    if {$linear || $count < 4} {
        return [list $index [expr {1 - $fraction}] [expr {$index + 1}] $fraction]
    }
    set first [expr {min(max($index - 1, 0), $count - 4)}]
    set stencil [list $first [expr {$first + 1}] [expr {$first + 2}] [expr {$first + 3}]]
    set weights {}
    foreach i $stencil {
        set weight 1.0
        foreach j $stencil {
            if {$j != $i} {
                set weight [expr {$weight * ($vsb - [lindex $points $j]) / ([lindex $points $i] - [lindex $points $j])}]
            }
        }
        lappend weights $i $weight
    }
    return $weights
}

# grid lines around (W, L, VDS, VSB) with their weights: iw il ib id weight ...
proc gimsize::gmid::lines {table length vds vsb {width ""} {linear 0}} {
    lassign [width_weights $table $width] width widths
    lassign [bracket $table length $length] il fl
    lassign [bracket $table vds $vds] id fd
    set bulks [vsb_weights $table $vsb $linear]
    set lines {}
    foreach {iw ww} $widths {
        foreach {dl wl} [list 0 [expr {1 - $fl}] 1 $fl] {
            foreach {ib wb} $bulks {
                foreach {dd wd} [list 0 [expr {1 - $fd}] 1 $fd] {
                    set weight [expr {$ww * $wl * $wb * $wd}]
                    if {$weight != 0} {
                        lappend lines $iw [expr {$il + $dl}] $ib [expr {$id + $dd}] $weight
                    }
                }
            }
        }
    }
    return $lines
}

# grid points around a bias point with their weights: iw il ib id ig weight ...
proc gimsize::gmid::corners {table length vgs vds vsb {width ""} {linear 0}} {
    set lines [lines $table $length $vds $vsb $width $linear]
    lassign [bracket $table vgs $vgs] ig fg
    set corners {}
    foreach {iw il ib id weight} $lines {
        foreach {dg wg} [list 0 [expr {1 - $fg}] 1 $fg] {
            if {$wg > 0} {
                lappend corners $iw $il $ib $id [expr {$ig + $dg}] [expr {$weight * $wg}]
            }
        }
    }
    return $corners
}

# Scale of each quantity from a grid finger of width W_i to one of WIDTH: WIDTH / W_i, or 1 for the
# quantities that do not scale.
proc gimsize::gmid::scales {table width iw} {
    variable intensive
    set factor [expr {$width / [lindex [dict get $table width] $iw]}]
    return [lmap name $gimsize::tables::quantities {expr {$name in $intensive ? 1.0 : $factor}}]
}

# The stored quantities blended over weighted grid points, for one finger of WIDTH. The points of each VDS
# form a group. In a group a quantity takes the weighted mean of its logarithms where it is positive at every
# point, and the plain weighted sum elsewhere; where ID is positive at every point, gm, gmb and fug are
# blended so as their ratios to ID and multiplied by the group's ID. A group of one point keeps its values.
# The groups are then added linearly.
proc gimsize::gmid::blend {table corners width} {
    variable ratios
    set names $gimsize::tables::quantities
    set count [llength $names]
    set zero [lrepeat $count 0.0]
    set ratio_flags [lmap name $names {expr {$name in $ratios}}]

    # In leakage PSP's gm takes in GIDL and junction terms that ids leaves out, and reads below zero where
    # the channel's gm/ID is near q/kT, so a ratio is held between zero and q/kT (fug/ID only above zero).
    set thermal [thermal $table]
    set ceilings [lmap name $names {expr {$name in {gm gmb} ? $thermal : Inf}}]
    set groups {}
    set single {}
    foreach {iw il ib id ig weight} $corners {
        if {![dict exists $groups $id]} {
            dict set groups $id [list 0.0 $zero $zero [lrepeat $count 1] $zero $zero [lrepeat $count 1]]
            dict set single $id {}
        }
        lassign [dict get $groups $id] total linear logs positive ratio_linear ratio_logs ratio_positive
        if {![info exists scale_of($iw)]} {
            set scale_of($iw) [scales $table $width $iw]
        }
        set values [lmap value [gimsize::tables::at $table $iw $il $ib $id $ig] scale $scale_of($iw) {
            expr {$value * $scale}
        }]
        dict lappend single $id $values
        set current [lindex $values 0]
        set total [expr {$total + $weight}]
        set linear [lmap sum $linear value $values {expr {$sum + $weight * $value}}]
        set positive [lmap flag $positive value $values {expr {$flag && $value > 0}}]
        set logs [lmap sum $logs value $values {expr {$value > 0 ? $sum + $weight * log($value) : $sum}}]
        if {$current > 0} {
            set ratio_values [lmap value $values ceiling $ceilings {expr {min(max($value / $current, 0.0), $ceiling)}}]
            set ratio_linear [lmap sum $ratio_linear value $ratio_values {expr {$sum + $weight * $value}}]
            set ratio_positive [lmap flag $ratio_positive value $ratio_values {expr {$flag && $value > 0}}]
            set ratio_logs [lmap sum $ratio_logs value $ratio_values {expr {$value > 0 ? $sum + $weight * log($value) : $sum}}]
        }
        dict set groups $id [list $total $linear $logs $positive $ratio_linear $ratio_logs $ratio_positive]
    }
    set result $zero
    dict for {id group} $groups {
        lassign $group total linear logs positive ratio_linear ratio_logs ratio_positive

        # a group of one grid point takes its values as they are
        if {[llength [dict get $single $id]] == 1} {
            set result [lmap sum $result value [lindex [dict get $single $id] 0] {expr {$sum + $total * $value}}]
            continue
        }
        set blended [lmap plain $linear logarithm $logs flag $positive {
            expr {$flag ? $total * exp($logarithm / $total) : $plain}
        }]
        if {[lindex $positive 0]} {
            set current [lindex $blended 0]
            set blended [lmap value $blended flag $ratio_flags plain $ratio_linear logarithm $ratio_logs ok $ratio_positive {
                expr {!$flag ? $value : $current * ($ok ? exp($logarithm / $total) : $plain / $total)}
            }]
        }
        set result [lmap sum $result value $blended {expr {$sum + $value}}]
    }
    return [dict create {*}[concat {*}[lmap name $names value $result {list $name $value}]]]
}

# True when a blend's gm/ID lies above q/kT
proc gimsize::gmid::above_thermal {table values} {
    set current [dict get $values id]
    return [expr {$current > 0 && [dict get $values gm] / $current > [thermal $table]}]
}

# Blends of a bias point by BLENDER (blend or blend_id) with cubic VSB weights, or with linear ones where
# the cubic lands above q/kT: a cubic along VSB can overshoot where gm/ID is near its limit, and linear
# weights keep gm/ID within its grid values. Returns the blend; fails where both are above q/kT.
proc gimsize::gmid::within_thermal {table blender length vgs vds vsb width} {
    foreach linear {0 1} {
        set values [$blender $table [corners $table $length $vgs $vds $vsb $width $linear] $width]
        if {$blender eq "blend"} {
            set current [dict get $values id]
            set gm [dict get $values gm]
        } else {
            lassign $values current gm
        }
        if {!($current > 0 && $gm / $current > [thermal $table])} {
            return $values
        }
    }
    fail $table "gm/ID [format %.4g [expr {$gm / $current}]] /V is above q/kT of [format %.4g [thermal $table]] /V at L $length um, VGS $vgs V, VDS $vds V, VSB $vsb V"
}

# the stored quantities at a bias point for one finger of WIDTH
proc gimsize::gmid::stored {table length vgs vds vsb {width ""}} {
    lassign [width_weights $table $width] width
    return [within_thermal $table blend $length $vgs $vds $vsb $width]
}

# ID alone at a bias point, by the same rule as all quantities; a solver that needs only ID reads ID and gm
# at each grid point instead of everything.
proc gimsize::gmid::stored_id {table length vgs vds vsb {width ""}} {
    lassign [width_weights $table $width] width
    return [lindex [within_thermal $table blend_id $length $vgs $vds $vsb $width] 0]
}

# ID and gm blended as blend does, from the first two stored quantities
proc gimsize::gmid::blend_id {table corners width} {
    set thermal [thermal $table]
    lassign [dict get $table strides] sw sl sb sd sg
    set data [dict get $table data]
    set widths [dict get $table width]
    set groups {}
    foreach {iw il ib id ig weight} $corners {
        binary scan $data @[expr {8 * ($iw * $sw + $il * $sl + $ib * $sb + $id * $sd + $ig * $sg)}]qq current gm
        set scale [expr {$width / [lindex $widths $iw]}]
        dict lappend groups $id [list $weight [expr {$current * $scale}] [expr {$gm * $scale}]]
    }
    set current_sum 0.0
    set gm_sum 0.0
    dict for {id points} $groups {
        if {[llength $points] == 1} {
            lassign [lindex $points 0] weight current gm
            set current_sum [expr {$current_sum + $weight * $current}]
            set gm_sum [expr {$gm_sum + $weight * $gm}]
            continue
        }
        set total 0.0
        foreach name {current gm ratio} {
            set plain($name) 0.0
            set logarithm($name) 0.0
            set positive($name) 1
        }
        foreach point $points {
            lassign $point weight value(current) value(gm)
            set total [expr {$total + $weight}]
            set value(ratio) [expr {$value(current) > 0 ? min(max($value(gm) / $value(current), 0.0), $thermal) : 0.0}]
            foreach name {current gm ratio} {
                set plain($name) [expr {$plain($name) + $weight * $value($name)}]
                if {$value($name) > 0} {
                    set logarithm($name) [expr {$logarithm($name) + $weight * log($value($name))}]
                } else {
                    set positive($name) 0
                }
            }
        }
        foreach name {current gm ratio} {
            set blended($name) [expr {$positive($name) ? $total * exp($logarithm($name) / $total) : $plain($name)}]
        }
        if {$positive(current)} {
            set blended(gm) [expr {$blended(current) * $blended(ratio) / $total}]
        }
        set current_sum [expr {$current_sum + $blended(current)}]
        set gm_sum [expr {$gm_sum + $blended(gm)}]
    }
    return [list $current_sum $gm_sum]
}

# One stored quantity at a bias point
proc gimsize::gmid::stored_one {table quantity length vgs vds vsb {width ""}} {
    if {$quantity ni $gimsize::tables::quantities} {
        fail $table "unknown quantity '$quantity'"
    }
    if {$quantity eq "id"} {
        return [stored_id $table $length $vgs $vds $vsb $width]
    }
    return [dict get [stored $table $length $vgs $vds $vsb $width] $quantity]
}

# The derived quantities of a point of one finger of WIDTH. gm/ID and gm/gds are left out where ID or gds
# is zero.
proc gimsize::gmid::derive {table point vgs width} {
    variable pi
    dict with point {
        dict set point ft [expr {$gm / (2 * $pi * $cgg)}]
        dict set point idw [expr {$id / $width}]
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
proc gimsize::gmid::lookup_all {table length vgs vds vsb {width ""}} {
    lassign [width_weights $table $width] width
    return [derive $table [stored $table $length $vgs $vds $vsb $width] $vgs $width]
}

proc gimsize::gmid::known {table quantity} {
    variable derived
    if {$quantity ni [concat $gimsize::tables::quantities $derived vgs]} {
        fail $table "unknown quantity '$quantity': give one of [join [concat $gimsize::tables::quantities $derived vgs] {, }]"
    }
}

proc gimsize::gmid::lookup {table quantity length vgs vds vsb {width ""}} {
    known $table $quantity
    set point [lookup_all $table $length $vgs $vds $vsb $width]
    if {![dict exists $point $quantity]} {
        set zero [dict get {gmid ID gain gds} $quantity]
        fail $table "$zero is zero at L $length um, VGS $vgs V, VDS $vds V, VSB $vsb V, so $quantity has no value"
    }
    return [dict get $point $quantity]
}

# VGS, gm and ID at every VGS of one grid line, of the grid's own finger width
proc gimsize::gmid::line {table iw il ib id} {
    variable line_cache
    set key [dict get $table serial],$iw,$il,$ib,$id
    if {[info exists line_cache($key)]} {
        return $line_cache($key)
    }
    lassign [dict get $table strides] sw sl sb sd sg
    set data [dict get $table data]
    set offset [expr {8 * ($iw * $sw + $il * $sl + $ib * $sb + $id * $sd)}]
    set line {}
    foreach vgs [dict get $table vgs] {
        binary scan $data @${offset}qq id_value gm
        lappend line $vgs $gm $id_value
        incr offset [expr {8 * $sg}]
    }
    set line_cache($key) $line
    return $line
}

# the name of one grid line, for messages
proc gimsize::gmid::grid_line {table iw il ib id} {
    set name "L [lindex [dict get $table length] $il] um, VDS [lindex [dict get $table vds] $id] V, VSB [lindex [dict get $table vsb] $ib] V"
    if {[llength [dict get $table width]] > 1} {
        set name "W [lindex [dict get $table width] $iw] um, $name"
    }
    return $name
}

# The gm/ID peak of one grid line, over the points where ID flows: its VGS index and value.
proc gimsize::gmid::line_peak {table iw il ib id where} {
    variable peak_cache
    set key [dict get $table serial],$iw,$il,$ib,$id
    if {[info exists peak_cache($key)]} {
        return $peak_cache($key)
    }
    set peak -1
    set top 0
    set index 0
    foreach {vgs gm current} [line $table $iw $il $ib $id] {
        if {$current > 0 && $gm > 0 && $gm / $current > $top} {
            set top [expr {$gm / $current}]
            set peak $index
        }
        incr index
    }
    if {$peak < 0} {
        fail $table "ID is zero at every VGS at $where, so gm/ID has no value"
    }
    set peak_cache($key) [list $peak $top]
    return $peak_cache($key)
}

# The VGS cell and fraction where gm/ID equals TARGET on one grid line, above the peak. Between two grid
# points ln(gm/ID) is linear in VGS, as gm/ID is blended as a logarithm, so the crossing is exact.
proc gimsize::gmid::crossing {table iw il ib id target where} {
    set where "$where (grid line [grid_line $table $iw $il $ib $id])"
    lassign [line_peak $table $iw $il $ib $id $where] peak top
    if {$target > $top} {
        fail $table "gm/ID $target /V is above the peak of [format %.4g $top] /V at $where"
    }
    if {$target == $top} {
        return [list $peak 0.0]
    }

    # the first crossing above the peak
    set line [line $table $iw $il $ib $id]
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

# The highest gm/ID that a lookup at (W, L, VDS, VSB) takes, the least of the peaks of the grid lines of
# its cell, and the VGS that the lookup gives there.
proc gimsize::gmid::peak {table length vds vsb {width ""}} {
    set where "L $length um, VDS $vds V, VSB $vsb V"
    set top ""
    foreach {iw il ib id weight} [lines $table $length $vds $vsb $width 1] {
        lassign [line_peak $table $iw $il $ib $id "$where (grid line [grid_line $table $iw $il $ib $id])"] index value
        if {$top eq "" || $value < $top} {
            set top $value
        }
    }
    return [list $top [solve $table $length $top $vds $vsb $width]]
}

# Grid points and weights of a gm/ID lookup on the lines of LINEAR's VSB weights, and the VGS it gives:
# the crossing on each grid line, weighted as the bias point would be.
proc gimsize::gmid::crossings {table length target vds vsb width linear} {
    set where "L $length um, VDS $vds V, VSB $vsb V"
    set grid [dict get $table vgs]
    set corners {}
    set vgs 0.0
    foreach {iw il ib id weight} [lines $table $length $vds $vsb $width $linear] {
        lassign [crossing $table $iw $il $ib $id $target $where] ig fraction
        set x0 [lindex $grid $ig]
        if {$fraction > 0} {
            set x1 [lindex $grid [expr {$ig + 1}]]
            lappend corners $iw $il $ib $id $ig [expr {$weight * (1 - $fraction)}] \
                $iw $il $ib $id [expr {$ig + 1}] [expr {$weight * $fraction}]
            set vgs [expr {$vgs + $weight * ($x0 + $fraction * ($x1 - $x0))}]
        } else {
            lappend corners $iw $il $ib $id $ig $weight
            set vgs [expr {$vgs + $weight * $x0}]
        }
    }
    return [list $vgs $corners]
}

# The VGS, grid points and weights of a gm/ID lookup, and the quantities there. The cubic VSB stencil
# reaches one grid line further on each side, whose peak can lie below the target; the lookup then takes
# the cell's own two VSB lines, as it does when the cubic blend lands above q/kT.
proc gimsize::gmid::solve_all {table length target vds vsb width} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $target] || $target <= 0} {
        fail $table "gm/ID '$target' is no positive number"
    }
    if {$target > [thermal $table]} {
        fail $table "gm/ID $target /V is above q/kT of [format %.4g [thermal $table]] /V at [dict get $table temperature] C, which no device reaches"
    }
    lassign [width_weights $table $width] width
    if {![catch {crossings $table $length $target $vds $vsb $width 0} solved]} {
        lassign $solved vgs corners
        set values [blend $table $corners $width]
        if {![above_thermal $table $values]} {
            return [list $vgs $corners $values $width]
        }
    }
    lassign [crossings $table $length $target $vds $vsb $width 1] vgs corners
    set values [blend $table $corners $width]
    if {[above_thermal $table $values]} {
        fail $table "gm/ID at $target /V came out above q/kT of [format %.4g [thermal $table]] /V at L $length um, VDS $vds V, VSB $vsb V"
    }
    return [list $vgs $corners $values $width]
}

proc gimsize::gmid::solve_corners {table length target vds vsb {width ""}} {
    return [lrange [solve_all $table $length $target $vds $vsb $width] 0 1]
}

# the VGS at which gm/ID equals TARGET, above the peak
proc gimsize::gmid::solve {table length target vds vsb {width ""}} {
    return [lindex [solve_all $table $length $target $vds $vsb $width] 0]
}

# the stored and derived quantities at a gm/ID
proc gimsize::gmid::at_gmid_all {table length target vds vsb {width ""}} {
    lassign [solve_all $table $length $target $vds $vsb $width] vgs corners values width
    return [derive $table $values $vgs $width]
}

proc gimsize::gmid::at_gmid {table quantity length target vds vsb {width ""}} {
    known $table $quantity
    return [dict get [at_gmid_all $table $length $target $vds $vsb $width] $quantity]
}
