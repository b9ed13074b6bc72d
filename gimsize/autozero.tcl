# Auto-zero equations of an amplifier with an offset-calibration port, after the reference notes
# (Offset compensation using an additional input port), where Vout = A (Vi1 - vn) + B Vi2 and the output is
# fed to the calibration port in the auto-zero phase. The procedures work on plain numbers in SI units and
# refuse bad input with errorcode {GIMSIZE AUTOZERO}. A figure that misses its limit raises {GIMSIZE INFEASIBLE}.

namespace eval gimsize::autozero {
    variable pi 3.141592653589793
    variable boltzmann 1.380649e-23
    variable zero_celsius 273.15

    # bisection counts
    variable steps 100
    # VGS step of the central difference for gm
    variable gm_step 1e-4
}

proc gimsize::autozero::fail {message} {
    return -code error -errorcode {GIMSIZE AUTOZERO} $message
}

# input checks, named after the procedure that was called
proc gimsize::autozero::caller {} {
    for {set level [expr {[info level] - 1}]} {$level > 0} {incr level -1} {
        set name [namespace tail [lindex [info level $level] 0]]
        if {$name ni {number positive nonnegative frequencies loop_factor}} {
            return $name
        }
    }
    return autozero
}

proc gimsize::autozero::number {name value} {
    # 'string is double' also takes NaN and Inf
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        fail "[caller]: $name '$value' is no number"
    }
    return [expr {double($value)}]
}

proc gimsize::autozero::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        fail "[caller]: $name $value is not positive"
    }
    return $value
}

proc gimsize::autozero::nonnegative {name value} {
    set value [number $name $value]
    if {$value < 0} {
        fail "[caller]: $name $value is negative"
    }
    return $value
}

proc gimsize::autozero::frequencies {name values} {
    if {![string is list $values]} {
        fail "[caller]: $name '$values' is no list"
    }
    set checked {}
    foreach value $values {
        lappend checked [positive "$name frequency" $value]
    }
    return $checked
}

proc gimsize::autozero::calibration_gain {A gm_aux gm1} {
    set A [number A $A]
    set gm_aux [positive gm_aux $gm_aux]
    set gm1 [positive gm1 $gm1]
    return [expr {$A * $gm_aux / $gm1}]
}

proc gimsize::autozero::loop_factor {B} {
    set B [number B $B]
    if {1 + $B <= 0} {
        fail "[caller]: 1+B is [expr {1 + $B}], at or below zero"
    }
    return [expr {1 + $B}]
}

proc gimsize::autozero::phase1_output {A B vn} {
    set A [number A $A]
    set factor [loop_factor $B]
    set vn [number vn $vn]
    return [expr {-$A / $factor * $vn}]
}

proc gimsize::autozero::residual {B vn} {
    set factor [loop_factor $B]
    set vn [number vn $vn]
    return [expr {$vn / $factor}]
}

proc gimsize::autozero::referred {voltage gm_aux gm1} {
    set voltage [number voltage $voltage]
    set gm_aux [positive gm_aux $gm_aux]
    set gm1 [positive gm1 $gm1]
    return [expr {$voltage * $gm_aux / $gm1}]
}

# White noise sampled in a one-pole loop has the noise bandwidth pi/2 times its unity-gain frequency.
proc gimsize::autozero::sampled_rms {density unity} {
    variable pi
    set density [nonnegative density $density]
    set unity [positive unity $unity]
    return [expr {$density * sqrt($pi / 2 * $unity)}]
}

proc gimsize::autozero::sinc {x} {
    variable pi
    if {$x == 0} {
        return 1.0
    }
    return [expr {sin($pi * $x) / ($pi * $x)}]
}

# A value held for 'held' of every 'period' is a train of pulses of that length with random heights, so
# its density is the pulse's spectrum, rms^2 held^2 sinc^2(f held) per period, made one-sided.
proc gimsize::autozero::held_density {rms held period frequency} {
    set rms [nonnegative rms $rms]
    set held [positive held $held]
    set period [positive period $period]
    set frequency [nonnegative frequency $frequency]
    if {$period < $held} {
        fail "held_density: period $period s is shorter than the held time $held s"
    }
    set shape [sinc [expr {$frequency * $held}]]
    return [expr {sqrt(2 * $rms ** 2 * $held ** 2 / $period) * abs($shape)}]
}

proc gimsize::autozero::ktc {capacitance temperature} {
    variable boltzmann
    variable zero_celsius
    set capacitance [positive capacitance $capacitance]
    set temperature [number temperature $temperature]
    set kelvin [expr {$temperature + $zero_celsius}]
    if {$kelvin <= 0} {
        fail "ktc: temperature $temperature C is at or below absolute zero"
    }
    return [expr {sqrt(2 * $boltzmann * $kelvin / $capacitance)}]
}

proc gimsize::autozero::channel_charge {width length cox overdrive} {
    set width [positive width $width]
    set length [positive length $length]
    set cox [positive cox $cox]
    set overdrive [nonnegative overdrive $overdrive]
    return [expr {$width * $length * $cox * $overdrive}]
}

# The channel charge divides as the magnitudes of the two sides' admittances at 1/(2 pi edge), with
# jwC on the hold side and 1/R + jwC' on the other, here multiplied through by R so that R = 0 (an
# ideal source, which takes all the charge) gives a share of 0 without a division.
proc gimsize::autozero::hold_share {hold other_resistance other_capacitance edge} {
    set hold [positive hold $hold]
    set other_resistance [nonnegative other_resistance $other_resistance]
    set other_capacitance [nonnegative other_capacitance $other_capacitance]
    set edge [positive edge $edge]
    set x [expr {$other_resistance / $edge}]
    return [expr {$x * $hold / hypot(1.0, $x * ($hold + $other_capacitance))}]
}

proc gimsize::autozero::injection_step {charge share hold overlap swing} {
    set charge [nonnegative charge $charge]
    set share [nonnegative share $share]
    if {$share > 1} {
        fail "injection_step: share $share is above 1"
    }
    set hold [positive hold $hold]
    set overlap [nonnegative overlap $overlap]
    set swing [nonnegative swing $swing]
    return [expr {-$share * $charge / $hold - $overlap / ($overlap + $hold) * $swing}]
}

proc gimsize::autozero::droop {leakage hold time} {
    set leakage [number leakage $leakage]
    set hold [positive hold $hold]
    set time [positive time $time]
    return [expr {$leakage * $time / $hold}]
}

proc gimsize::autozero::hold_swing {sigma_core sigma_buffer systematic gm1 gm_aux} {
    set sigma_core [nonnegative sigma_core $sigma_core]
    set sigma_buffer [nonnegative sigma_buffer $sigma_buffer]
    set systematic [number systematic $systematic]
    set gm1 [positive gm1 $gm1]
    set gm_aux [positive gm_aux $gm_aux]
    return [expr {$gm1 / $gm_aux * (4 * hypot($sigma_core, $sigma_buffer) + abs($systematic))}]
}

# A square-law pair switches fully at a differential input of sqrt(2) Vov, where one device takes the
# whole tail. The closed form holds up to there, so it is refused beyond (it would run on to 2 Vov).
proc gimsize::autozero::compression_square {swing gmid} {
    set swing [expr {abs([number swing $swing])}]
    set gmid [positive gmid $gmid]
    set overdrive [expr {2 / $gmid}]
    if {$swing >= sqrt(2) * $overdrive} {
        fail "compression_square: swing $swing V switches the pair fully (Vov [format %.4g $overdrive] V, full switching at [format %.4g [expr {sqrt(2) * $overdrive}]] V)"
    }
    return [expr {1 - sqrt(1 - ($swing / (2 * $overdrive)) ** 2)}]
}

proc gimsize::autozero::drain_current {command vgs} {
    if {[catch {uplevel #0 [list {*}$command $vgs]} current options]} {
        fail "pair_compression: '$command' fails at VGS $vgs V: $current"
    }
    if {![string is double -strict $current] || [catch {expr {abs($current) < Inf}} finite] || !$finite} {
        fail "pair_compression: '$command' gives '$current' at VGS $vgs V, no number"
    }
    return $current
}

# The device law is taken as rising with VGS over the window searched, which is the span of the gm/ID
# tables (0 to 3.3 V) unless given.
proc gimsize::autozero::pair_compression {current_command tail swing {window {0.0 3.3}}} {
    variable steps
    variable gm_step
    set tail [positive tail $tail]
    set swing [expr {abs([number swing $swing])}]
    if {![string is list $window] || [llength $window] != 2} {
        fail "pair_compression: window '$window' is not a low and a high VGS"
    }
    lassign $window low high
    set low [number "window low" $low]
    set high [number "window high" $high]
    if {$high - $low <= $swing + 2 * $gm_step} {
        fail "pair_compression: window $low to $high V is too narrow for a swing of $swing V"
    }

    # balance point, both devices at tail/2
    set half [expr {$tail / 2}]
    set bottom [expr {$low + $gm_step}]
    set top [expr {$high - $gm_step}]
    if {[drain_current $current_command $bottom] >= $half || [drain_current $current_command $top] <= $half} {
        fail "pair_compression: '$current_command' does not cross tail/2 = $half A between $bottom and $top V"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($bottom + $top) / 2}]
        if {[drain_current $current_command $middle] < $half} {
            set bottom $middle
        } else {
            set top $middle
        }
    }
    set balance [expr {($bottom + $top) / 2}]
    set gm [expr {([drain_current $current_command [expr {$balance + $gm_step}]] \
        - [drain_current $current_command [expr {$balance - $gm_step}]]) / (2 * $gm_step)}]
    if {$gm <= 0} {
        fail "pair_compression: gm at the balance point $balance V is not positive"
    }
    if {$swing == 0} {
        return 0.0
    }

    # common-source shift at which the two currents sum to the tail
    set bottom [expr {$low + $swing / 2}]
    set top [expr {$high - $swing / 2}]
    set sum_bottom [expr {[drain_current $current_command [expr {$bottom + $swing / 2}]] \
        + [drain_current $current_command [expr {$bottom - $swing / 2}]]}]
    set sum_top [expr {[drain_current $current_command [expr {$top + $swing / 2}]] \
        + [drain_current $current_command [expr {$top - $swing / 2}]]}]
    if {$sum_bottom >= $tail || $sum_top <= $tail} {
        fail "pair_compression: no common-source level in $low to $high V gives the tail $tail A at a swing of $swing V"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($bottom + $top) / 2}]
        set sum [expr {[drain_current $current_command [expr {$middle + $swing / 2}]] \
            + [drain_current $current_command [expr {$middle - $swing / 2}]]}]
        if {$sum < $tail} {
            set bottom $middle
        } else {
            set top $middle
        }
    }
    set level [expr {($bottom + $top) / 2}]
    set difference [expr {[drain_current $current_command [expr {$level + $swing / 2}]] \
        - [drain_current $current_command [expr {$level - $swing / 2}]]}]
    return [expr {1 - $difference / ($gm * $swing)}]
}

# natural log of |T| and phase in radians
proc gimsize::autozero::loop_point {dc_gain dominant poles zeros frequency} {
    set magnitude [expr {log($dc_gain) - log(hypot(1.0, $frequency / $dominant))}]
    set phase [expr {-atan($frequency / $dominant)}]
    foreach pole $poles {
        set magnitude [expr {$magnitude - log(hypot(1.0, $frequency / $pole))}]
        set phase [expr {$phase - atan($frequency / $pole)}]
    }
    # right-half-plane zeros raise the gain and lag the phase
    foreach zero $zeros {
        set magnitude [expr {$magnitude + log(hypot(1.0, $frequency / $zero))}]
        set phase [expr {$phase - atan($frequency / $zero)}]
    }
    return [list $magnitude $phase]
}

# The dominant pole sits at unity/dc_gain, so that the gain-bandwidth product is 'unity' whatever the
# further poles do to the crossing.
proc gimsize::autozero::loop_margin {dc_gain unity poles zeros} {
    variable pi
    variable steps
    set dc_gain [number dc_gain $dc_gain]
    if {$dc_gain <= 1} {
        fail "loop_margin: DC gain $dc_gain is not above 1"
    }
    set unity [positive unity $unity]
    set poles [frequencies poles $poles]
    set zeros [frequencies zeros $zeros]
    set dominant [expr {$unity / $dc_gain}]

    # a loop whose gain levels off at or above 1 never crosses
    set excess [expr {[llength $zeros] - [llength $poles] - 1}]
    if {$excess > 0} {
        fail "loop_margin: more zeros than poles, the loop gain never falls below 1"
    }
    if {$excess == 0} {
        set level [expr {log($dc_gain) + log($dominant)}]
        foreach pole $poles {
            set level [expr {$level + log($pole)}]
        }
        foreach zero $zeros {
            set level [expr {$level - log($zero)}]
        }
        if {$level >= 0} {
            fail "loop_margin: the loop gain levels off at [format %.4g [expr {exp($level)}]], never below 1"
        }
    }

    # bracket of the crossing, upward by decades
    set all [list $dominant {*}$poles {*}$zeros]
    set low [expr {[tcl::mathfunc::min {*}$all] / 1e3}]
    if {[lindex [loop_point $dc_gain $dominant $poles $zeros $low] 0] <= 0} {
        fail "loop_margin: loop gain is below 1 at $low Hz"
    }
    set high $low
    set decades 0
    while {[lindex [loop_point $dc_gain $dominant $poles $zeros $high] 0] > 0} {
        set low $high
        set high [expr {$high * 10}]
        if {[incr decades] > 40} {
            fail "loop_margin: loop gain is still above 1 at $high Hz"
        }
    }

    # crossing, by bisection in log frequency
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [loop_point $dc_gain $dominant $poles $zeros $middle] 0] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase [lindex [loop_point $dc_gain $dominant $poles $zeros [expr {sqrt($low * $high)}]] 1]
    return [expr {180 + $phase * 180 / $pi}]
}

# zero: the right-half-plane zero gm6/Cc
proc gimsize::autozero::auto_zero_poles {gm_aux cc gm6 load hold ron} {
    variable pi
    set gm_aux [positive gm_aux $gm_aux]
    set cc [positive cc $cc]
    set gm6 [positive gm6 $gm6]
    set load [nonnegative load $load]
    set hold [positive hold $hold]
    set ron [positive ron $ron]
    return [dict create \
        unity [expr {$gm_aux / (2 * $pi * $cc)}] \
        output [expr {$gm6 / (2 * $pi * ($load + $hold))}] \
        switch [expr {1 / (2 * $pi * $ron * $hold)}] \
        zero [expr {$gm6 / (2 * $pi * $cc)}]]
}

proc gimsize::autozero::settling {ron hold time} {
    set ron [positive ron $ron]
    set hold [positive hold $hold]
    set time [positive time $time]
    return [expr {exp(-$time / ($ron * $hold))}]
}

proc gimsize::autozero::check_margin {margin floor} {
    set margin [number margin $margin]
    set floor [number floor $floor]
    if {$margin < $floor} {
        return -code error -errorcode {GIMSIZE INFEASIBLE} \
            "auto-zero loop phase margin [format %.4g $margin] deg below [format %g $floor] deg"
    }
    return $margin
}

proc gimsize::autozero::check_compression {value {limit 0.05}} {
    set value [nonnegative compression $value]
    set limit [positive limit $limit]
    if {$value > $limit} {
        return -code error -errorcode {GIMSIZE INFEASIBLE} \
            "calibration pair compression [format %.3g [expr {$value * 100}]]% above [format %g [expr {$limit * 100}]]%"
    }
    return $value
}
