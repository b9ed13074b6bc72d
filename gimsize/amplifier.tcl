# Auto-zeroed amplifier: its core with the calibration pair, the switches, the holds and the feedback
# resistors, sized from the gm/ID tables and the auto-zero equations, with the VREF buffer sized by the
# two-stage procedure for its own specification. A prediction solves the core's operating point in the
# auto-zero phase and takes gain, bandwidth, the auto-zero loop's margin and the offset terms at a corner.

namespace eval gimsize::amplifier {
    variable pi 3.141592653589793
    variable boltzmann 1.380649e-23

    # core devices: kind, drain, gate, source and a bulk where it is not the rail (NMOS at VSS, PMOS at VDD)
    variable devices {
        MB1  {nmos IBIAS IBIAS VSS}
        MB2  {nmos VBP IBIAS VSS}
        MB3  {pmos VBP VBP VDD}
        MP5  {pmos TAIL VBP VDD}
        MP1  {pmos N3 INN TAIL}
        MP2  {pmos N1 INP TAIL}
        MP9  {pmos TAILC VBP VDD}
        MP3  {pmos N3 HOLDO TAILC TAILC}
        MP4  {pmos N1 HOLDR TAILC TAILC}
        MN3  {nmos N3 N3 VSS}
        MN4  {nmos N1 N3 VSS}
        MP7  {pmos OUT VBP VDD}
        MN6  {nmos OUT N1 VSS}
        MP11 {pmos BUFBIAS VBP VDD}
    }

    # matched pairs of the core's offset, each referred through its gm over gm1
    variable matched {{MP1 MP2} {MN3 MN4} {MP3 MP4}}

    # top-level switches: the input shorts and taps, and the hold switches
    variable inputs {S1 S2 S3 S4}
    variable holds {S5 S6}

    # the known offset of the auto-zero loop's check, as in the probe of the plan
    variable known_offset 3e-3
}

proc gimsize::amplifier::fail {message} {
    return -code error -errorcode {GIMSIZE SIZING} $message
}

proc gimsize::amplifier::infeasible {message} {
    return -code error -errorcode {GIMSIZE INFEASIBLE} $message
}

# a design choice; a key ending in corner names a corner of the limits file
proc gimsize::amplifier::choice {spec group key} {
    if {[string match *corner $key]} {
        if {![dict exists $spec design $group $key]} {
            fail "[dict get $spec path]: design $group has no $key"
        }
        set value [dict get $spec design $group $key]
        if {![dict exists $spec corners $value]} {
            fail "[dict get $spec path]: design $group: no corner '$value' in the limits file"
        }
        return $value
    }
    return [gimsize::opamp::choice $spec $group $key]
}

proc gimsize::amplifier::condition {spec name} {
    if {![dict exists $spec conditions $name]} {
        fail "[dict get $spec path]: no condition $name"
    }
    return [lindex [dict get $spec conditions $name] 0]
}

proc gimsize::amplifier::micron {value} {
    return [gimsize::opamp::micron $value]
}

# widths rounded up to 10 nm, so that a device never falls short of its target
proc gimsize::amplifier::micron_up {value} {
    return [expr {ceil($value * 100 - 1e-6) / 100.0}]
}

# Passives

# Cc unit, hold capacitance and the rppd line of the feedback and RZ width at a corner
proc gimsize::amplifier::passives {spec corner} {
    set width [choice $spec feedback width]
    set cc [gimsize::opamp::corner_passives $corner [dict create compensation \
        [dict create unit [choice $spec compensation unit] rz_width $width]]]
    set hold [gimsize::opamp::corner_passives $corner [dict create compensation \
        [dict create unit [choice $spec hold side] rz_width $width]]]
    return [dict create unit [dict get $cc unit] hold [dict get $hold unit] \
        offset [dict get $cc offset] slope [dict get $cc slope]]
}

proc gimsize::amplifier::resistance {passive length} {
    return [expr {[dict get $passive offset] + [dict get $passive slope] * $length}]
}

# feedback: R1 of PARALLEL units, R2 of SERIES units, so that 1 + R2/R1 = 1 + series parallel
proc gimsize::amplifier::feedback_units {spec} {
    set gain [choice $spec feedback gain]
    set parallel [expr {int([choice $spec feedback parallel])}]
    set product [expr {$gain - 1}]
    set series [expr {int(round($product / $parallel))}]
    if {$series < 1 || abs($series * $parallel - $product) > 1e-9} {
        fail "[dict get $spec path]: feedback gain $gain is not 1 + a whole number of units times $parallel"
    }
    return [list $parallel $series]
}

# Sizing

# One pass of the core. PREVIOUS holds each device's VDS and VSB at its group's corner from the pass
# before.
proc gimsize::amplifier::size_pass {spec buffer previous} {
    variable pi
    set unit [choice $spec bias unit]
    set bias [condition $spec bias]
    set reference_fingers [expr {int(round($bias / $unit))}]
    if {abs($bias / $unit - $reference_fingers) > 1e-6} {
        fail "the bias current [format %g $bias] A is no whole number of units of [format %g $unit] A"
    }
    set devices {}
    set notes {}

    # reference
    set corner [choice $spec reference corner]
    set length [choice $spec reference l]
    lassign [gimsize::opamp::bias_of $previous MB1 1.0 0] vds vsb
    set finger [micron [gimsize::opamp::finger_for $spec MB1 nmos $corner $unit [choice $spec reference gmid] $length $vds $vsb 1]]
    foreach name {MB1 MB2} {
        dict set devices $name [dict create w [expr {$finger * $reference_fingers}] l $length ng $reference_fingers]
    }

    # PMOS sources, one unit a finger
    set corner [choice $spec source corner]
    set source_length [choice $spec source l]
    lassign [gimsize::opamp::bias_of $previous MB3 1.0 0] vds vsb
    set source_finger [micron [gimsize::opamp::finger_for $spec MB3 pmos $corner $unit [choice $spec source gmid] $source_length $vds $vsb 1]]
    set buffer_bias [lindex [dict get $buffer spec conditions bias] 0]
    set counts [dict create MB3 $reference_fingers \
        MP9 [expr {int([choice $spec calibration units])}] \
        MP7 [expr {int([choice $spec second units])}] \
        MP11 [expr {int(round($buffer_bias / $unit))}]]
    if {abs($buffer_bias / $unit - [dict get $counts MP11]) > 1e-6} {
        fail "the buffer's bias [format %g $buffer_bias] A is no whole number of units of [format %g $unit] A"
    }

    # gm1 from the bandwidth row where Cc is high: the loop crosses near gm1/(2 pi Cc G)
    set bandwidth_corner [choice $spec compensation corner]
    set passive [passives $spec [dict get $spec corners $bandwidth_corner]]
    set units [expr {int([choice $spec compensation units])}]
    set cc [expr {$units * [dict get $passive unit]}]
    lassign [feedback_units $spec] parallel series
    set gain [expr {1.0 + $parallel * $series}]
    set bandwidth [expr {[gimsize::opamp::row $spec bandwidth min] * 1e6 * [choice $spec compensation margin]}]
    set gm1 [expr {2 * $pi * $bandwidth * $gain * $cc}]

    # tail in whole units nearest the pair's gm/ID
    set gmid [choice $spec pair gmid]
    set tail_units [expr {max(1, int(round(2 * $gm1 / $gmid / $unit)))}]
    set tail [expr {$tail_units * $unit}]
    set gmid [expr {2 * $gm1 / $tail}]
    dict set counts MP5 $tail_units
    dict for {name count} $counts {
        dict set devices $name [dict create w [expr {$source_finger * $count}] l $source_length ng $count]
    }
    lappend notes "gm1 [format %.0f [expr {$gm1 * 1e6}]] uS from a bandwidth of [format %.3g [expr {$bandwidth / 1e6}]] MHz at gain [format %g $gain] and Cc [format %.3g [expr {$cc * 1e12}]] pF at $bandwidth_corner; tail $tail_units units"

    # main pair
    set corner [choice $spec pair corner]
    set length [choice $spec pair l]
    set corner_vdd [dict get $spec corners $corner vdd]
    set vcm [condition $spec common_mode]
    lassign [gimsize::opamp::bias_of $previous MP1 1.2 [expr {$corner_vdd - $vcm - 1.0}]] vds vsb
    set finger [choice $spec pair finger]
    set width [expr {$tail / 2 / [gimsize::opamp::density $spec pmos $corner $gmid $length $vds [expr {max(0.0, $vsb)}] 0 $finger]}]
    set step [expr {int([choice $spec pair step])}]
    set pair_fingers [expr {$step * max(1, int(round($width / $finger / $step)))}]
    foreach name {MP1 MP2} {
        dict set devices $name [dict create w [expr {$finger * $pair_fingers}] l $length ng $pair_fingers]
    }

    # Calibration pair at gm1/ratio, its well on its own source: at the low gm/ID that the hold's swing
    # needs, the body effect would leave its tail source too little room at slow_hot.
    set corner [choice $spec calibration corner]
    set length [choice $spec calibration l]
    set ratio [choice $spec calibration ratio]
    set calibration [expr {[dict get $counts MP9] * $unit}]
    set gm_aux [expr {$gm1 / $ratio}]
    set gmid_aux [expr {$gm_aux / ($calibration / 2)}]
    lassign [gimsize::opamp::bias_of $previous MP3 1.2 0] vds vsb
    set width [micron [gimsize::opamp::finger_for $spec MP3 pmos $corner [expr {$calibration / 2}] $gmid_aux $length $vds [expr {max(0.0, $vsb)}]]]
    foreach name {MP3 MP4} {
        dict set devices $name [dict create w $width l $length ng 1]
    }
    lappend notes "calibration pair at gm1/[format %g $ratio], gm/ID [format %.2f $gmid_aux] on [format %.0f [expr {$calibration * 1e6}]] uA"

    # mirror, carrying both pairs
    set corner [choice $spec mirror corner]
    set length [choice $spec mirror l]
    set fingers [expr {int([choice $spec mirror fingers])}]
    set branch [expr {($tail + $calibration) / 2}]
    lassign [gimsize::opamp::bias_of $previous MN3 1.0 0] vds vsb
    set finger [micron [gimsize::opamp::finger_for $spec MN3 nmos $corner [expr {$branch / $fingers}] [choice $spec mirror gmid] $length $vds $vsb 1]]
    foreach name {MN3 MN4} {
        dict set devices $name [dict create w [expr {$finger * $fingers}] l $length ng $fingers]
    }

    # second stage at the mirror's current density, so that N1 sits at N3
    set second [expr {[dict get $counts MP7] * $unit}]
    set count [expr {max(1, int(round($fingers * $second / $branch)))}]
    set total [expr {$finger * $fingers * $second / $branch}]
    dict set devices MN6 [dict create w [expr {[micron [expr {$total / $count}]] * $count}] l $length ng $count]

    return [dict create devices $devices compensation [dict create units $units unit [choice $spec compensation unit]] \
        rz [dict create w [choice $spec feedback width] l 10.0] notes $notes]
}

# each core device's VDS and VSB at its group's sizing corner
proc gimsize::amplifier::biases {spec buffer sizes} {
    set groups {MB1 reference MB2 reference MB3 source MP5 source MP9 source MP7 source MP11 source
        MP1 pair MP2 pair MP3 calibration MP4 calibration MN3 mirror MN4 mirror MN6 mirror}
    set result [dict create sizes $sizes]
    set ops {}
    dict for {name group} $groups {
        set corner [choice $spec $group corner]
        if {![dict exists $ops $corner]} {
            dict set ops $corner [operating_point $spec $buffer $sizes [dict get $spec corners $corner]]
        }
        set point [dict get $ops $corner devices $name]
        dict set result points $name [dict create vds [dict get $point vds] vsb [dict get $point vsb]]
    }
    return $result
}

# RZ at 1/gm6 where the design places it, so that the zero of Cc leaves to infinity
proc gimsize::amplifier::place_zero {spec buffer sizes} {
    set corner [dict get $spec corners [choice $spec compensation zero_corner]]
    set op [operating_point $spec $buffer $sizes $corner]
    set passive [passives $spec $corner]
    set target [expr {1.0 / [dict get $op devices MN6 gm]}]
    set length [micron [expr {($target - [dict get $passive offset]) / [dict get $passive slope]}]]
    if {$length < 1.0} {
        fail "RZ of [format %.0f $target] Ohm needs an rppd shorter than 1 um"
    }
    dict set sizes rz l $length
    dict lappend sizes notes "RZ [format %.0f $target] Ohm (1/gm6 at [choice $spec compensation zero_corner]), l $length um"
    return $sizes
}

# the on-conductance per um of width of an NMOS switch of one finger of WIDTH um at the source level
# LEVEL, gate at VDD
proc gimsize::amplifier::switch_conductance {spec corner length level width} {
    set table [dict get [gimsize::opamp::corner_tables $corner] nmos]
    set vdd [dict get $corner vdd]
    set vds 0.025
    set current [gimsize::gmid::lookup $table idw $length [expr {$vdd - $level}] $vds $level $width]
    return [expr {$current / $vds}]
}

# Switches at the least width whose on-resistance meets the design's at its corner, in steps of 0.1 um;
# the hold switches alike on both sides, so that their charges are common mode.
proc gimsize::amplifier::size_switches {spec sizes} {
    set level [condition $spec common_mode]
    foreach {group names} [list input $gimsize::amplifier::inputs hold $gimsize::amplifier::holds] {
        set corner [dict get $spec corners [choice $spec $group corner]]
        set length [choice $spec $group l]
        set widths [dict get [gimsize::opamp::corner_tables $corner] nmos width]
        set width [gimsize::opamp::settle_finger "$group switches" [expr {1.0 / [choice $spec $group ron]}] \
            [list gimsize::amplifier::switch_conductance $spec $corner $length $level] [lindex $widths 0] [lindex $widths end]]
        set width [expr {ceil($width * 10 - 1e-9) / 10.0}]
        set width [expr {max($width, [choice $spec $group w_min])}]
        set conductance [switch_conductance $spec $corner $length $level $width]
        foreach name $names {
            dict set sizes switches $name [dict create w $width l $length ng 1]
        }
        dict lappend sizes notes [format "%s switches %.1f/%.2f um: %.0f Ohm at %s" $group $width $length \
            [expr {1.0 / ($conductance * $width)}] [choice $spec $group corner]]
    }

    # holds and feedback units
    set side [choice $spec hold side]
    dict set sizes holds [dict create CH1 [dict create w $side l $side] CH2 [dict create w $side l $side]]
    set passive [passives $spec [dict get $spec corners tt]]
    set unit [choice $spec feedback unit]
    set length [micron [expr {($unit - [dict get $passive offset]) / [dict get $passive slope]}]]
    lassign [feedback_units $spec] parallel series
    dict set sizes feedback [dict create w [choice $spec feedback width] l $length parallel $parallel series $series]
    return $sizes
}

# Operating point

# The core in the auto-zero phase at the common mode: both pairs balanced, the output at VCM, and the
# buffer's bias pin at the voltage its own sizing solved.
proc gimsize::amplifier::operating_point {spec buffer sizes corner} {
    set tabs [gimsize::opamp::corner_tables $corner]
    set vdd [dict get $corner vdd]
    set vcm [condition $spec common_mode]
    set bias [condition $spec bias]
    set s [dict get $sizes devices]

    # reference and PMOS line
    set v(IBIAS) [gimsize::opamp::vgs_for $tabs [dict get $s MB1] nmos $bias 0 0 1]
    set vsg 1.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set line [gimsize::opamp::current $tabs [dict get $s MB2] nmos $v(IBIAS) [expr {$vdd - $vsg}] 0]
        set vsg [gimsize::opamp::vgs_for $tabs [dict get $s MB3] pmos $line 0 0 1]
    }
    set v(VBP) [expr {$vdd - $vsg}]

    # main and calibration pairs, and the mirror that carries both
    set tail [expr {$vcm + 1.0}]
    set tailc [expr {$vcm + 1.0}]
    set n3 0.8
    for {set pass 0} {$pass < 5} {incr pass} {
        set i5 [gimsize::opamp::current $tabs [dict get $s MP5] pmos $vsg [expr {$vdd - $tail}] 0]
        set i9 [gimsize::opamp::current $tabs [dict get $s MP9] pmos $vsg [expr {$vdd - $tailc}] 0]
        set n3 [gimsize::opamp::vgs_for $tabs [dict get $s MN3] nmos [expr {($i5 + $i9) / 2}] 0 0 1]
        set vsg1 [gimsize::opamp::vgs_for $tabs [dict get $s MP1] pmos [expr {$i5 / 2}] [expr {$tail - $n3}] [expr {$vdd - $tail}]]
        set vsg3 [gimsize::opamp::vgs_for $tabs [dict get $s MP3] pmos [expr {$i9 / 2}] [expr {$tailc - $n3}] 0]
        set tail [expr {$vcm + $vsg1}]
        set tailc [expr {$vcm + $vsg3}]
    }

    # second stage: N1 where MN6 takes MP7's current at the output's level
    set i7 [gimsize::opamp::current $tabs [dict get $s MP7] pmos $vsg [expr {$vdd - $vcm}] 0]
    set n1 [gimsize::opamp::vgs_for $tabs [dict get $s MN6] nmos $i7 $vcm 0]

    set v(VDD) $vdd
    set v(VSS) 0.0
    set v(TAIL) $tail
    set v(TAILC) $tailc
    set v(N3) $n3
    set v(N1) $n1
    foreach node {INP INN HOLDO HOLDR OUT} {
        set v($node) $vcm
    }
    set v(BUFBIAS) [dict get $buffer predictions [corner_name $spec $corner] voltages IBIAS]

    variable devices
    set points {}
    dict for {name device} $devices {
        lassign $device kind drain gate source bulk
        if {$bulk eq ""} {
            set bulk [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
        }
        if {$kind eq "nmos"} {
            set vgs [expr {$v($gate) - $v($source)}]
            set vds [expr {$v($drain) - $v($source)}]
            set vsb [expr {$v($source) - $v($bulk)}]
        } else {
            set vgs [expr {$v($source) - $v($gate)}]
            set vds [expr {$v($source) - $v($drain)}]
            set vsb [expr {$v($bulk) - $v($source)}]
        }
        dict set points $name [gimsize::opamp::point $tabs [dict get $s $name] $kind $vgs $vds $vsb]
    }
    return [dict create voltages [array get v] devices $points corner $corner]
}

# the specification's name of a corner's values
proc gimsize::amplifier::corner_name {spec corner} {
    dict for {name values} [dict get $spec corners] {
        if {$values eq $corner} {
            return $name
        }
    }
    fail "no corner of [dict get $spec path] has the values $corner"
}

# Predictions

# |H(f)| of the closed loop relative to its DC value: a two-pole amplifier in the loop (1/beta) T/(1+T),
# behind the input's pole of the source resistance on the pair's gate
proc gimsize::amplifier::closed_loop {beta gain first second input frequency} {
    set re 1.0
    set im 0.0
    foreach pole [list $first $second] {
        set x [expr {$frequency / $pole}]
        set next_re [expr {$re - $im * $x}]
        set im [expr {$im + $re * $x}]
        set re $next_re
    }
    # T = beta A / (re + j im); T/(1+T) = beta A / (re + beta A + j im)
    set loop [expr {$beta * $gain}]
    set magnitude [expr {$loop / hypot($re + $loop, $im) / ($loop / (1 + $loop))}]
    return [expr {$magnitude / hypot(1.0, $frequency / $input)}]
}

proc gimsize::amplifier::bandwidth {beta gain first second input} {
    set target [expr {1 / sqrt(2)}]
    set low 1.0
    set high 1e10
    if {[closed_loop $beta $gain $first $second $input $high] > $target} {
        fail "the closed loop does not fall 3 dB below 10 GHz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[closed_loop $beta $gain $first $second $input $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# one-sigma input offset of the core before the correction, each matched pair through its gm over gm1
proc gimsize::amplifier::offset_sigma {sizes op} {
    variable matched
    set kit [gimsize::opamp::mismatch]
    set gm1 [dict get $op devices MP2 gm]
    set total 0.0
    foreach pair $matched {
        foreach name $pair {
            set size [dict get $sizes devices $name]
            set area [expr {[dict get $size w] * [dict get $size l]}]
            set p [dict get $op devices $name]
            set kind [lindex [dict get $gimsize::amplifier::devices $name] 0]
            set vt [expr {[dict get $kit $kind vt] / sqrt($area)}]
            set beta [expr {[dict get $kit $kind beta] / sqrt($area) / ([dict get $p gm] / [dict get $p id])}]
            set referred [expr {[dict get $p gm] / $gm1}]
            set total [expr {$total + ($vt * $vt + $beta * $beta) * $referred * $referred}]
        }
    }
    return [expr {sqrt($total)}]
}

# input-referred density of the core's devices at FREQUENCY, each through its gm over gm1
proc gimsize::amplifier::core_noise {op frequency} {
    set exponents [gimsize::opamp::flicker_exponents]
    set gm1 [dict get $op devices MP2 gm]
    set total 0.0
    foreach name {MP1 MP2 MN3 MN4 MP3 MP4} {
        set p [dict get $op devices $name]
        set kind [lindex [dict get $gimsize::amplifier::devices $name] 0]
        set density [expr {[dict get $p sid] + [dict get $p sfl] / pow($frequency, [dict get $exponents $kind])}]
        set total [expr {$total + $density / ($gm1 * $gm1)}]
    }
    return [expr {sqrt($total)}]
}

proc gimsize::amplifier::predict_corner {spec buffer sizes name} {
    variable pi
    variable boltzmann
    variable known_offset
    set corner [dict get $spec corners $name]
    set tabs [gimsize::opamp::corner_tables $corner]
    set op [operating_point $spec $buffer $sizes $corner]
    set passive [passives $spec $corner]
    set p [dict get $op devices]
    set vdd [dict get $corner vdd]
    set vcm [condition $spec common_mode]
    set kelvin [expr {[dict get $corner temp] + 273.15}]

    # open-loop gain and calibration gain
    set gm1 [dict get $p MP2 gm]
    set gm_aux [dict get $p MP4 gm]
    set gm6 [dict get $p MN6 gm]
    lassign [feedback_units $spec] parallel series
    set unit [resistance $passive [dict get $sizes feedback l]]
    set r1 [expr {$unit / $parallel}]
    set r2 [expr {$unit * $series}]
    set first [expr {[dict get $p MP2 gds] + [dict get $p MN4 gds] + [dict get $p MP4 gds]}]
    set out [expr {[dict get $p MN6 gds] + [dict get $p MP7 gds] + 1.0 / ($r1 + $r2)}]
    set A [expr {$gm1 / $first * $gm6 / $out}]
    set B [gimsize::autozero::calibration_gain $A $gm_aux $gm1]

    # poles: Miller pole, the second pole with N1's and the output's capacitance, the input's RC
    set cc [expr {[dict get $sizes compensation units] * [dict get $passive unit]}]
    set node [expr {[dict get $p MP2 cdb] + [dict get $p MN4 cdb] + [dict get $p MP4 cdb] + [dict get $p MN4 cgd] + [dict get $p MN6 cgs]}]
    set load [expr {[condition $spec load] + [dict get $p MN6 cdb] + [dict get $p MP7 cdb]}]
    set hold [dict get $passive hold]
    set miller [expr {$gm1 / (2 * $pi * $A * $cc)}]
    set second [expr {$gm6 * $cc / ($node * $load + $cc * ($node + $load)) / (2 * $pi)}]
    set source [choice $spec hold source]
    set gate [expr {[dict get $p MP2 cgg] + [dict get [dict get $sizes switches] S1 w] * 1e-15}]
    set input [expr {1.0 / (2 * $pi * $source * $gate)}]
    set beta [expr {$r1 / ($r1 + $r2)}]
    set closed [expr {1.0 / $beta / (1 + 1.0 / ($beta * $A))}]
    set band [bandwidth $beta $A $miller $second $input]

    # step overshoot of the two-pole closed loop
    set crossing [expr {$beta * $gm1 / (2 * $pi * $cc)}]
    set damping [expr {0.5 * sqrt($second / $crossing)}]
    set overshoot [expr {$damping < 1 ? 100 * exp(-$pi * $damping / sqrt(1 - $damping * $damping)) : 0.0}]

    # auto-zero loop: the hold on the output, the hold switch's pole, and the zero that RZ leaves
    set hold_switch [dict get $sizes switches S5]
    set hold_ron [expr {1.0 / ([switch_conductance $spec $corner [dict get $hold_switch l] $vcm [dict get $hold_switch w]] \
        * [dict get $hold_switch w])}]
    set poles [gimsize::autozero::auto_zero_poles $gm_aux $cc $gm6 $load $hold $hold_ron]
    set loaded [expr {$load + $hold}]
    set second_az [expr {$gm6 * $cc / ($node * $loaded + $cc * ($node + $loaded)) / (2 * $pi)}]
    set rz [resistance $passive [dict get $sizes rz l]]
    set zeros {}
    if {1 - $gm6 * $rz > 1e-3} {
        lappend zeros [expr {$gm6 / (2 * $pi * $cc * (1 - $gm6 * $rz))}]
    }
    set margin [gimsize::autozero::loop_margin $B [dict get $poles unity] [list $second_az [dict get $poles switch]] $zeros]

    # offset terms
    set buffer_figures [dict get $buffer predictions $name figures]
    set sigma_core [offset_sigma $sizes $op]
    set sigma_buffer [expr {[dict get $buffer_figures vos_sigma_mv] * 1e-3}]
    set residual [gimsize::autozero::residual $B [expr {hypot($sigma_core, $sigma_buffer)}]]
    set buffer_left [expr {$sigma_buffer / $closed}]
    set ktc [gimsize::autozero::referred [gimsize::autozero::ktc $hold [dict get $corner temp]] $gm_aux $gm1]
    set white [core_noise $op 1e8]
    set sampled [gimsize::autozero::sampled_rms $white [dict get $poles unity]]

    # each hold's injection: the switch's channel charge and the impedance beyond it, the output side
    # at 1/gm6 with the load, the reference side at the source resistance with the pin's gates
    set switch [dict get $sizes switches S5]
    set on [gimsize::opamp::point $tabs $switch nmos [expr {$vdd - $vcm}] 0.025 $vcm]
    set charge [expr {[dict get $on cgg] * ($vdd - $vcm - [dict get $on vth])}]
    set off [gimsize::opamp::point $tabs $switch nmos 0.0 0.025 $vcm]
    set overlap [dict get $off cgd]
    set edge [choice $spec hold edge]
    set pin [expr {[dict get $buffer predictions $name devices MP2 cgg] + [dict get $on cgs]}]
    set step_out [gimsize::autozero::injection_step $charge \
        [gimsize::autozero::hold_share $hold [expr {1.0 / $gm6}] $load $edge] $hold $overlap $vdd]
    set step_ref [gimsize::autozero::injection_step $charge \
        [gimsize::autozero::hold_share $hold $source $pin $edge] $hold $overlap $vdd]
    set injection [gimsize::autozero::referred [expr {$step_out - $step_ref}] $gm_aux $gm1]

    # droop of one hold over the amplify phase from its switch's off current, referred as a bound of the
    # difference, which is common mode for equal switches
    set leakage [dict get $off id]
    set period [choice $spec hold period]
    set droop [gimsize::autozero::referred [gimsize::autozero::droop $leakage $hold [expr {$period - [choice $spec hold time]}]] $gm_aux $gm1]
    set random [expr {sqrt($residual ** 2 + $buffer_left ** 2 + $ktc ** 2 + $sampled ** 2)}]
    set offset [expr {3 * $random + abs($injection) + abs($droop)}]

    # correction range: the holds carry the raw offset at 4 sigma, and the pair must not compress
    set systematic [choice $spec calibration systematic]
    set swing [gimsize::autozero::hold_swing $sigma_core $sigma_buffer $systematic $gm1 $gm_aux]
    set size [dict get $sizes devices MP3]
    set tailc [dict get [dict get $op voltages] TAILC]
    set command [list gimsize::amplifier::pair_current $tabs $size [expr {$tailc - [dict get [dict get $op voltages] N3]}] 0]
    set compression [gimsize::autozero::pair_compression $command [expr {2 * [dict get $p MP3 id]}] $swing]

    # supply: the reference, the core's sources and the buffer with its own bias
    set supply [condition $spec bias]
    foreach device {MB3 MP5 MP9 MP7} {
        set supply [expr {$supply + [dict get $p $device id]}]
    }
    set supply [expr {$supply + [dict get $buffer_figures idd_ua] * 1e-6}]

    # input noise at the noise row's frequency: core, buffer and the feedback resistors
    set at [expr {[dict exists $spec rows noise at] ? [dict get $spec rows noise at] : 1e5}]
    set core [core_noise $op $at]
    set resistors [expr {4 * $boltzmann * $kelvin * $r1 * $r2 / ($r1 + $r2)}]
    set buffer_noise [expr {[dict exists $buffer_figures noise_nv] ? [dict get $buffer_figures noise_nv] * 1e-9 : 0.0}]
    set noise [expr {sqrt($core ** 2 + $resistors + $buffer_noise ** 2)}]

    dict set op figures [dict create \
        open_loop_db [expr {20 * log10($A)}] \
        calibration_gain $B \
        gain_db [expr {20 * log10($closed)}] \
        bandwidth_mhz [expr {$band / 1e6}] \
        overshoot_pct $overshoot \
        gm1_cc_mhz [expr {$gm1 / (2 * $pi * $cc) / 1e6}] \
        second_pole_mhz [expr {$second / 1e6}] \
        az_unity_mhz [expr {[dict get $poles unity] / 1e6}] \
        az_margin_deg $margin \
        vout1_mv [expr {[gimsize::autozero::phase1_output $A $B $known_offset] * 1e3}] \
        raw_sigma_mv [expr {hypot($sigma_core, $sigma_buffer) * 1e3}] \
        residual_sigma_uv [expr {$residual * 1e6}] \
        buffer_left_sigma_uv [expr {$buffer_left * 1e6}] \
        ktc_uv [expr {$ktc * 1e6}] \
        sampled_uv [expr {$sampled * 1e6}] \
        injection_uv [expr {$injection * 1e6}] \
        droop_uv [expr {$droop * 1e6}] \
        offset_3sigma_uv [expr {$offset * 1e6}] \
        hold_swing_mv [expr {$swing * 1e3}] \
        compression_pct [expr {$compression * 100}] \
        idd_ua [expr {$supply * 1e6}] \
        noise_nv [expr {$noise * 1e9}] \
        noise_at $at]
    return $op
}

# the calibration device's current at VGS, for the compression of its pair
proc gimsize::amplifier::pair_current {tabs size vds vsb vgs} {
    return [gimsize::opamp::current $tabs $size pmos $vgs $vds $vsb]
}

# Sizes the block: the buffer by its own specification, two passes of the core, RZ, the switches and
# the predictions at every corner. Returns sizes, predictions and the buffer's sizing.
proc gimsize::amplifier::size {spec buffer} {
    set sizes [size_pass $spec $buffer {}]
    set sizes [size_pass $spec $buffer [biases $spec $buffer $sizes]]
    set sizes [place_zero $spec $buffer $sizes]
    set sizes [size_switches $spec $sizes]
    set predictions {}
    foreach name [dict keys [dict get $spec corners]] {
        dict set predictions $name [predict_corner $spec $buffer $sizes $name]
    }
    return [dict create sizes $sizes predictions $predictions]
}

# Figures against the rows and the design's floors: a list of {figure corner value bound limit}
proc gimsize::amplifier::misses {spec predictions} {
    set misses {}
    set margin_floor [choice $spec calibration margin]
    set compression_limit [choice $spec calibration compression]
    dict for {corner op} $predictions {
        set figures [dict get $op figures]
        foreach {figure key} {gain gain_db bandwidth bandwidth_mhz overshoot overshoot_pct supply idd_ua} {
            foreach bound {min max} {
                if {![dict exists $spec rows $figure $bound]} {
                    continue
                }
                set limit [dict get $spec rows $figure $bound]
                set value [dict get $figures $key]
                if {($bound eq "min" && $value < $limit) || ($bound eq "max" && $value > $limit)} {
                    lappend misses [list $figure $corner $value $bound $limit]
                }
            }
        }
        if {[dict exists $spec rows offset max] && [dict get $figures offset_3sigma_uv] > [dict get $spec rows offset max]} {
            lappend misses [list offset $corner [dict get $figures offset_3sigma_uv] max [dict get $spec rows offset max]]
        }
        if {[dict get $figures az_margin_deg] < $margin_floor} {
            lappend misses [list az_margin $corner [dict get $figures az_margin_deg] min $margin_floor]
        }
        if {[dict get $figures compression_pct] > 100 * $compression_limit} {
            lappend misses [list compression $corner [dict get $figures compression_pct] max [expr {100 * $compression_limit}]]
        }
    }
    return $misses
}

# Files

# instances of each cell that the sizing sets: cell -> instance -> attributes
proc gimsize::amplifier::instances {spec sizes} {
    set um gimsize::sizing::um
    set core {}
    dict for {name size} [dict get $sizes devices] {
        dict set core $name [dict create w [$um [dict get $size w]] l [$um [dict get $size l]] ng [dict get $size ng]]
    }
    dict set core RZ [dict create w [$um [dict get $sizes rz w]] l [$um [dict get $sizes rz l]]]
    set unit [dict get $sizes compensation unit]
    for {set k 1} {$k <= [dict get $sizes compensation units]} {incr k} {
        dict set core C$k [dict create w [$um $unit] l [$um $unit]]
    }
    set top {}
    dict for {name size} [dict get $sizes switches] {
        dict set top $name [dict create w [$um [dict get $size w]] l [$um [dict get $size l]] ng [dict get $size ng]]
    }
    dict for {name size} [dict get $sizes holds] {
        dict set top $name [dict create w [$um [dict get $size w]] l [$um [dict get $size l]]]
    }
    set feedback [dict get $sizes feedback]
    set resistor [dict create w [$um [dict get $feedback w]] l [$um [dict get $feedback l]]]
    for {set k 0} {$k < [dict get $feedback parallel]} {incr k} {
        dict set top R1_$k $resistor
    }
    for {set k 0} {$k < [dict get $feedback series]} {incr k} {
        dict set top R2_$k $resistor
    }
    return [dict create [dict get $spec block] $top core $core]
}

proc gimsize::amplifier::schematic_of {spec cell} {
    if {$cell eq [dict get $spec block]} {
        return [dict get $spec schematic]
    }
    if {![dict exists $spec subcells $cell]} {
        fail "[dict get $spec path]: no subcell line for $cell"
    }
    return [dict get $spec subcells $cell]
}

proc gimsize::amplifier::cell_name {spec cell} {
    return [file rootname [file tail [schematic_of $spec $cell]]]
}

proc gimsize::amplifier::sizes_text {spec_path spec cell attributes} {
    set lines [list "# Sizes of [cell_name $spec $cell], written by gimsize size [file tail $spec_path] (generated)" \
        "block [cell_name $spec $cell]" "schematic [schematic_of $spec $cell]"]
    dict for {name values} $attributes {
        set pairs [lmap {key value} $values {string cat $key = $value}]
        lappend lines "instance $name [join $pairs { }]"
    }
    lappend lines end
    return [join $lines \n]\n
}

proc gimsize::amplifier::predict_text {spec_path spec result} {
    set lines [list "# Predictions for [dict get $spec block], written by gimsize size [file tail $spec_path] (generated)" \
        "# corner kind name value unit; devices of the core in the auto-zero phase; vout1_mv is the phase-1" \
        "# output for a 3 mV offset at the core's input; the buffer's own are in its predictions file" \
        "block [dict get $spec block]"]
    set units {open_loop_db dB calibration_gain V/V gain_db dB bandwidth_mhz MHz overshoot_pct % gm1_cc_mhz MHz
        second_pole_mhz MHz az_unity_mhz MHz az_margin_deg deg vout1_mv mV raw_sigma_mv mV residual_sigma_uv uV
        buffer_left_sigma_uv uV ktc_uv uV sampled_uv uV injection_uv uV droop_uv uV offset_3sigma_uv uV
        hold_swing_mv mV compression_pct % idd_ua uA}
    dict for {corner op} [dict get $result predictions] {
        foreach name [lsort -dictionary [dict keys [dict get $op devices]]] {
            set point [dict get $op devices $name]
            foreach {quantity unit} {id A gm S gds S} {
                lappend lines [format "%s device %s %s %.6g %s" $corner $name $quantity [dict get $point $quantity] $unit]
            }
            lappend lines [format "%s device %s gmid %.6g 1/V" $corner $name [expr {[dict get $point gm] / [dict get $point id]}]]
        }
        set values [dict get $op figures]
        foreach {key unit} $units {
            lappend lines [format "%s figure %s %.6g %s" $corner $key [dict get $values $key] $unit]
        }
        lappend lines [format "%s figure vn_%s_nv %.6g nV/rtHz" $corner \
            [gimsize::sizing::frequency_name [dict get $values noise_at]] [dict get $values noise_nv]]
    }
    lappend lines end
    return [join $lines \n]\n
}

proc gimsize::amplifier::report {spec result misses} {
    set sizes [dict get $result sizes]
    set predictions [dict get $result predictions]
    set corners [dict keys $predictions]
    set lines [list "[dict get $spec block]: sized from [file tail [dict get $spec path]]" ""]
    foreach note [dict get $sizes notes] {
        lappend lines "  $note"
    }
    lappend lines ""
    set header [format "%-6s %8s %6s %4s %9s %7s" device "W (um)" "L (um)" ng "ID (uA)" gm/ID]
    foreach corner $corners {
        append header [format " %14s" "gm $corner"]
    }
    lappend lines $header [string repeat - [string length $header]]
    set first [lindex $corners 0]
    foreach name [lsort -dictionary [dict keys [dict get $sizes devices]]] {
        set size [dict get $sizes devices $name]
        set point [dict get $predictions $first devices $name]
        set line [format "%-6s %8.2f %6.2f %4d %9.2f %7.2f" $name [dict get $size w] [dict get $size l] [dict get $size ng] \
            [expr {[dict get $point id] * 1e6}] [expr {[dict get $point gm] / [dict get $point id]}]]
        foreach corner $corners {
            append line [format " %11.1f uS" [expr {[dict get $predictions $corner devices $name gm] * 1e6}]]
        }
        lappend lines $line
    }
    set feedback [dict get $sizes feedback]
    lappend lines [format "%-6s %8.2f %6.2f %4s  rppd" RZ [dict get $sizes rz w] [dict get $sizes rz l] ""] \
        [format "%-6s %8.2f %6.2f %4s  cmim units, C1 to C%d" Cc [dict get $sizes compensation unit] \
            [dict get $sizes compensation unit] "" [dict get $sizes compensation units]] \
        [format "%-6s %8.2f %6.2f %4s  rppd units, %d in parallel (R1) and %d in series (R2)" R [dict get $feedback w] \
            [dict get $feedback l] "" [dict get $feedback parallel] [dict get $feedback series]]
    dict for {name size} [dict get $sizes switches] {
        lappend lines [format "%-6s %8.2f %6.2f %4d  switch" $name [dict get $size w] [dict get $size l] [dict get $size ng]]
    }
    dict for {name size} [dict get $sizes holds] {
        lappend lines [format "%-6s %8.2f %6.2f %4s  cmim hold" $name [dict get $size w] [dict get $size l] ""]
    }
    lappend lines ""

    set header [format "%-36s %-16s" figure limit]
    foreach corner $corners {
        append header [format " %10s" $corner]
    }
    lappend lines $header [string repeat - [string length $header]]
    set rows [list \
        open_loop_db "open-loop gain A (dB)" "" \
        calibration_gain "calibration gain B" "" \
        gain_db "closed-loop gain (dB)" [gimsize::sizing::limit_text $spec gain] \
        bandwidth_mhz "-3 dB bandwidth (MHz)" [gimsize::sizing::limit_text $spec bandwidth] \
        overshoot_pct "overshoot (%)" [gimsize::sizing::limit_text $spec overshoot] \
        gm1_cc_mhz "gm1/(2 pi Cc) (MHz)" "" \
        second_pole_mhz "second pole (MHz)" "" \
        az_unity_mhz "auto-zero loop unity (MHz)" "" \
        az_margin_deg "auto-zero loop margin (deg)" ">= [choice $spec calibration margin]" \
        vout1_mv "Vout(1) for 3 mV (mV)" "" \
        raw_sigma_mv "raw offset, core and buffer (mV)" "" \
        residual_sigma_uv "residual vn/(1+B), sigma (uV)" "" \
        buffer_left_sigma_uv "buffer's b/G, sigma (uV)" "" \
        ktc_uv "kT/C referred (uV)" "" \
        sampled_uv "sampled noise referred (uV)" "" \
        injection_uv "injection difference (uV)" "" \
        droop_uv "droop of one hold (uV)" "" \
        offset_3sigma_uv "offset, 3 sigma and bounds (uV)" [gimsize::sizing::limit_text $spec offset] \
        hold_swing_mv "hold swing at 4 sigma (mV)" "" \
        compression_pct "calibration compression (%)" "<= [expr {100 * [choice $spec calibration compression]}]" \
        idd_ua "supply current (uA)" [gimsize::sizing::limit_text $spec supply] \
        noise_nv "noise (nV/rtHz)" [gimsize::sizing::limit_text $spec noise]]
    foreach {key label limit} $rows {
        set line [format "%-36s %-16s" $label $limit]
        foreach corner $corners {
            append line [format " %10.4g" [dict get $predictions $corner figures $key]]
        }
        lappend lines $line
    }
    if {[llength $misses]} {
        lappend lines "" "not met:"
        foreach miss $misses {
            lappend lines [gimsize::sizing::miss_line $miss]
        }
    }
    return [join $lines \n]
}
