# Tests of the auto-zero equations against hand-worked numbers, and their refusal of bad input.
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gimsize
configure {*}$argv

namespace path ::gimsize::autozero

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list none ""]
}

# device laws for pair_compression
proc square_law {k threshold vgs} {
    expr {$vgs > $threshold ? 0.5 * $k * ($vgs - $threshold) ** 2 : 0.0}
}

proc weak_inversion {saturation slope vgs} {
    expr {$saturation * exp($vgs / $slope)}
}

# Calibration port and residual

test calibration-gain {B = A gm_aux/gm1} -body {
    # 5000 * 1/40 = 125
    near [calibration_gain 5000 1e-6 40e-6] 125 1e-12
} -result 1

test phase1-output {Vout(1) = -A/(1+B) vn} -body {
    # -5000 / 126 * 3e-3 = -119.05e-3
    near [phase1_output 5000 [calibration_gain 5000 1e-6 40e-6] 3e-3] -119.05e-3 1e-4
} -result 1

test phase1-dropped-factor {Vout(1) without its 1+B misses a 3% check by far} -body {
    # -5000 * 3e-3 = -15 V against -119.05e-3 V
    set right [phase1_output 5000 125 3e-3]
    set dropped [expr {-5000 * 3e-3}]
    list [near $right -119.05e-3 0.03] [near $dropped $right 0.03] [expr {abs($dropped / $right) > 100}]
} -result {1 0 1}

test residual {residual input offset vn/(1+B)} -body {
    # 3e-3 / 126 = 23.81e-6
    near [residual 125 3e-3] 23.81e-6 1e-3
} -result 1

# Noise

test ktc {kT/C of the differential hold} -body {
    # sqrt(2 * 1.380649e-23 * 300.15 / 1e-12) = 91.04e-6
    near [ktc 1e-12 27] 91.04e-6 1e-3
} -result 1

test ktc-referred {kT/C referred to the input through gm_aux/gm1} -body {
    # 91.04e-6 / 40 = 2.276e-6
    near [referred [ktc 1e-12 27] 1e-6 40e-6] 2.276e-6 1e-3
} -result 1

test sampled-rms {white noise sampled in a one-pole loop} -body {
    # 40e-9 * sqrt(pi/2 * 5e6) = 112.1e-6
    near [sampled_rms 40e-9 5e6] 112.1e-6 1e-3
} -result 1

test held-density {density of the held sample} -body {
    # sqrt(2 * 112e-6^2 * 248e-6^2 / 250e-6) * sin(0.8 pi) / (24.8 pi) = 2.484e-6 * 7.544e-3 = 18.74e-9
    near [held_density 112e-6 248e-6 250e-6 100e3] 18.74e-9 2e-3
} -result 1

test held-density-dc {the held sample at DC has no sinc loss} -body {
    # sqrt(2 * 1e-6^2 * 1e-6^2 / 4e-6) = 0.7071e-9
    near [held_density 1e-6 1e-6 4e-6 0] 0.7071e-9 1e-4
} -result 1

# Charge injection and droop

test channel-charge {W L Cox Vov} -body {
    # 10e-6 * 0.45e-6 * 2.2e-3 * 1 = 9.9e-15
    near [channel_charge 10e-6 0.45e-6 2.2e-3 1] 9.9e-15 1e-12
} -result 1

test hold-share-ideal-source {an ideal source on the other side takes the whole charge} -body {
    hold_share 1e-12 0 1e-12 1e-9
} -result 0.0

test hold-share-open {an open other side leaves the whole charge on the hold} -body {
    # 1e24 * 1e-12 / hypot(1, 1e24 * 1e-12) = 1 - 5e-25
    near [hold_share 1e-12 1e15 0 1e-9] 1 1e-9
} -result 1

test hold-share-equal {equal capacitances share the charge equally} -body {
    # 1e-12 / (1e-12 + 1e-12) = 0.5
    near [hold_share 1e-12 1e15 1e-12 1e-9] 0.5 1e-9
} -result 1

test hold-share-unequal {unequal capacitances in both orders share as C/(C + C')} -body {
    # 1e-12 / 3e-12 = 0.33333 and 2e-12 / 3e-12 = 0.66667
    list [near [hold_share 1e-12 1e15 2e-12 1e-9] 0.33333 1e-4] [near [hold_share 2e-12 1e15 1e-12 1e-9] 0.66667 1e-4]
} -result {1 1}

test hold-share-resistive {a resistor at the edge's frequency} -body {
    # x = 1e3 / 1e-9 = 1e12; 1e12 * 1e-12 / hypot(1, 1e12 * 1e-12) = 1 / sqrt(2) = 0.7071
    near [hold_share 1e-12 1e3 0 1e-9] 0.7071 1e-4
} -result 1

test injection-step {half of 10 fC on 1 pF without overlap} -body {
    # -0.5 * 10e-15 / 1e-12 = -5e-3
    near [injection_step 10e-15 0.5 1e-12 0 3.3] -5e-3 1e-12
} -result 1

test injection-step-overlap {gate feedthrough of the overlap alone} -body {
    # -1e-15 / (1e-15 + 1e-12) * 3.3 = -3.297e-3
    near [injection_step 0 0 1e-12 1e-15 3.3] -3.297e-3 1e-3
} -result 1

test droop {1 fA over 248 us on 1 pF} -body {
    # 1e-15 * 248e-6 / 1e-12 = 0.248e-6
    list [near [droop 1e-15 1e-12 248e-6] 0.248e-6 1e-9] [near [droop -1e-15 1e-12 248e-6] -0.248e-6 1e-9]
} -result {1 1}

# Calibration range

test hold-swing {the holds carry gm1/gm_aux times the 4 sigma offset} -body {
    # 36 * 4 * sqrt(1e-3^2 + 0.64e-3^2) = 36 * 4.749e-3 = 171.0e-3
    near [hold_swing 1e-3 0.64e-3 0 36e-6 1e-6] 171.0e-3 1e-3
} -result 1

test hold-swing-orders {core and buffer sigmas in both orders, systematic of either sign} -body {
    # 36 * (4.749e-3 + 0.5e-3) = 189.0e-3
    set first [hold_swing 1e-3 0.64e-3 0.5e-3 36e-6 1e-6]
    set second [hold_swing 0.64e-3 1e-3 -0.5e-3 36e-6 1e-6]
    list [near $first 189.0e-3 1e-3] [near $second $first 1e-12]
} -result {1 1}

test compression-square-below {4.9% at gm/ID 10} -body {
    # Vov = 0.2; 1 - sqrt(1 - (0.1236 / 0.4)^2) = 1 - sqrt(0.904519) = 0.04894
    set value [compression_square 0.1236 10]
    list [near $value 0.04894 1e-3] [expr {[check_compression $value 0.05] == $value}]
} -result {1 1}

test compression-square-above {5.1% at gm/ID 10 fails the check} -body {
    # Vov = 0.2; 1 - sqrt(1 - (0.1262 / 0.4)^2) = 1 - sqrt(0.900460) = 0.05107
    set value [compression_square 0.1262 10]
    lassign [error_of {check_compression $value 0.05}] code message
    list [near $value 0.05107 1e-3] $code [regexp {compression 5.11% above 5%} $message]
} -result {1 {GIMSIZE INFEASIBLE} 1}

test compression-square-sign {a negative swing compresses alike} -body {
    expr {[compression_square -0.1236 10] == [compression_square 0.1236 10]}
} -result 1

test compression-square-switched {past full switching the closed form is refused} -body {
    # Vov = 0.2; full switching at sqrt(2) * 0.2 = 0.2828
    lindex [error_of {compression_square 0.3 10}] 0
} -result {GIMSIZE AUTOZERO}

test pair-compression-square {bisection on a square law agrees with the closed form} -body {
    # k = 1 mA/V^2, tail 40 uA: Vov = sqrt(40e-6 / 1e-3) = 0.2, gm/ID = 10
    set small [pair_compression {square_law 1e-3 0.5} 40e-6 0.1236]
    set large [pair_compression {square_law 1e-3 0.5} 40e-6 0.25]
    list [near $small [compression_square 0.1236 10] 1e-6] [near $large [compression_square 0.25 10] 1e-6]
} -result {1 1}

test pair-compression-tanh {weak inversion: 1 - tanh(x)/x with x = swing / (2 n UT)} -body {
    # n UT = 40 mV, swing 40 mV: x = 0.5; 1 - 0.46212 / 0.5 = 0.07577
    near [pair_compression {weak_inversion 1e-12 0.04} 10e-6 0.04] 0.07577 1e-4
} -result 1

test pair-compression-no-balance {a device that cannot carry half the tail in the window is refused} -body {
    lindex [error_of {pair_compression {weak_inversion 1e-60 0.04} 10e-6 0.04}] 0
} -result {GIMSIZE AUTOZERO}

# Auto-zero loop

test loop-margin-one-pole {one pole only} -body {
    # 90 + atan(1 / sqrt(5000^2 - 1)) = 90.0115
    set margin [loop_margin 5000 5e6 {} {}]
    list [near $margin 90.0115 1e-6] [expr {abs($margin - 90) < 0.02}]
} -result {1 1}

test loop-margin-pole-at-unity {a further pole at the unity frequency crosses below it} -body {
    # x = f/unity: x^2 (1 + x^2) = 1, x = sqrt(0.618034) = 0.78615; 90 - atan(0.78615) + atan(1 / (5000 * 0.78615)) = 90 - 38.1727 + 0.0146 = 51.842
    near [loop_margin 5000 5e6 {5e6} {}] 51.842 1e-4
} -result 1

test loop-margin-orders {poles and zeros listed in either order give the same margin} -body {
    set forward [loop_margin 5000 5.116e6 {31.83e6 159.2e6} {90.9e6 300e6}]
    set backward [loop_margin 5000 5.116e6 {159.2e6 31.83e6} {300e6 90.9e6}]
    list [near $forward $backward 1e-9] [expr {$forward > 45 && $forward < 90}]
} -result {1 1}

test loop-margin-zero {a right-half-plane zero at four times the unity frequency} -body {
    # x = f/unity: (1 + x^2/16) / x^2 = 1, x = 4/sqrt(15) = 1.0328; 90 - atan(1/sqrt(15)) + atan(1 / (5000 * 1.0328)) = 90 - 14.4775 + 0.0111 = 75.534
    near [loop_margin 5000 5e6 {} {20e6}] 75.534 1e-4
} -result 1

test loop-margin-no-crossing {a zero at the unity frequency levels the gain off at 1} -body {
    lindex [error_of {loop_margin 5000 5e6 {} {5e6}}] 0
} -result {GIMSIZE AUTOZERO}

test check-margin-pass {45.1 deg passes a 45 deg floor} -body {
    check_margin 45.1 45
} -result 45.1

test check-margin-fail {44.9 deg fails a 45 deg floor} -body {
    error_of {check_margin 44.9 45}
} -result {{GIMSIZE INFEASIBLE} {auto-zero loop phase margin 44.9 deg below 45 deg}}

test auto-zero-poles {poles and zero of the auto-zero loop} -body {
    # 22.5e-6 / (2 pi 0.7e-12) = 5.116e6; 0.4e-3 / (2 pi 2e-12) = 31.83e6; 1 / (2 pi 1e3 1e-12) = 159.2e6; 0.4e-3 / (2 pi 0.7e-12) = 90.95e6
    set poles [auto_zero_poles 22.5e-6 0.7e-12 0.4e-3 1e-12 1e-12 1e3]
    list [dict keys $poles] [near [dict get $poles unity] 5.116e6 1e-3] [near [dict get $poles output] 31.83e6 1e-3] \
        [near [dict get $poles switch] 159.2e6 1e-3] [near [dict get $poles zero] 90.95e6 1e-3]
} -result {{unity output switch zero} 1 1 1 1}

test settling-fast {20 ns on 1 kOhm and 1 pF} -body {
    # exp(-20e-9 / (1e3 * 1e-12)) = exp(-20) = 2.061e-9, or 1.03 nV left of 0.5 V
    near [expr {0.5 * [settling 1e3 1e-12 20e-9]}] 1.031e-9 1e-3
} -result 1

test settling-slow {20 ns on 20 kOhm and 1 pF} -body {
    # exp(-20e-9 / (20e3 * 1e-12)) = exp(-1) = 0.3679, or 184 mV left of 0.5 V
    near [settling 20e3 1e-12 20e-9] 0.3679 1e-3
} -result 1

# Bad input

foreach {name script pattern} {
    garbled-number {residual 125 3mV} {residual: vn '3mV' is no number}
    not-a-number {ktc NaN 27} {ktc: capacitance 'NaN' is no number}
    infinite {droop 1e-15 1e-12 Inf} {droop: time 'Inf' is no number}
    negative-capacitance {ktc -1e-12 27} {ktc: capacitance -1e-12 is not positive}
    zero-length {channel_charge 10e-6 0 2.2e-3 1} {channel_charge: length 0.0 is not positive}
    negative-resistance {hold_share 1e-12 -1 0 1e-9} {hold_share: other_resistance -1.0 is negative}
    held-past-period {held_density 112e-6 251e-6 250e-6 100e3} {held_density: period 0.00025 s is shorter than the held time 0.000251 s}
    factor-zero {phase1_output 5000 -1 3e-3} {phase1_output: 1\+B is 0.0, at or below zero}
    factor-negative {residual -2 3e-3} {residual: 1\+B is -1.0, at or below zero}
    unity-zero {sampled_rms 40e-9 0} {sampled_rms: unity 0.0 is not positive}
    pole-garbled {loop_margin 5000 5e6 {5e6 x} {}} {loop_margin: poles frequency 'x' is no number}
    share-above-one {injection_step 10e-15 1.5 1e-12 0 3.3} {injection_step: share 1.5 is above 1}
    below-absolute-zero {ktc 1e-12 -300} {ktc: temperature -300.0 C is at or below absolute zero}
} {
    test refused-$name "bad input is refused: $name" -body {
        lassign [error_of $script] code message
        list $code [regexp $pattern $message] $message
    } -match glob -result [list {GIMSIZE AUTOZERO} 1 *]
}

cleanupTests
