# Tests of the auto-zeroed amplifier's sizing: the block meets its rows, each design floor and row is
# refused just past it, hand checks of the closed loop, and gimsize check on its schematics.
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gimsize
configure -tmpdir [file join $root build test gimsize_amplifier] {*}$argv
file delete -force [temporaryDirectory]
file mkdir [temporaryDirectory]

set base [file join $root specs autozero_amp.tcl]
set pi 3.141592653589793

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the block's specification with some lines replaced, in the test folder
proc variant {name replacements} {
    global base root
    set text [read_text $base]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "variant $name: '$old' is not in $base"
        }
        set text [string map [list $old $new] $text]
    }
    set text [string map [list "buffer specs/" "buffer [file join $root specs]/"] $text]
    set path [file join [temporaryDirectory] $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [dict get $options -errorcode] $message]
    }
    return [list none ""]
}

# one sizing of the buffer serves every variant of the block
set gimsize::opamp::folder [file join $root build tables]
set buffer [gimsize::size [file join $root specs vref_buffer.tcl] -write 0]
set block [gimsize::size $base -write 0]

# the misses of a variant, sized against the buffer above
proc misses_of {path} {
    global buffer
    set spec [gimsize::spec::load $path]
    set result [gimsize::amplifier::size $spec $buffer]
    return [lsort -unique [lmap miss [gimsize::amplifier::misses $spec [dict get $result predictions]] {lindex $miss 0}]]
}

# Closed loop against hand calculations

test closed-loop-one-pole {a one-pole amplifier in the loop falls 3 dB at beta times its gain-bandwidth} -body {
    # A = 1e6 with its pole at 10 Hz: GBW 10 MHz, beta 0.01, so -3 dB at 100 kHz (1 + beta A = 1e4)
    set band [gimsize::amplifier::bandwidth 0.01 1e6 10.0 1e12 1e12]
    format %.4f [expr {$band / (10.0 * (1 + 0.01 * 1e6))}]
} -result 1.0000

test closed-loop-input-pole {the input's pole alone sets the bandwidth when the loop is far wider} -body {
    set band [gimsize::amplifier::bandwidth 0.01 1e6 1e3 1e12 1e5]
    format %.3f [expr {$band / 1e5}]
} -result 1.000

test closed-loop-two-poles {two equal real poles at the loop's crossing: the closed loop is critically damped} -body {
    # with beta A >> 1 the loop is ft/s over (1 + s/p2), so H = 1/(1 + s/ft + s^2/(ft p2)); p2 = 4 ft gives
    # zeta = 0.5 sqrt(p2/ft) = 1 and |H| = 1/(1 + (f/fn)^2) with fn = sqrt(ft p2), -3 dB at 0.6436 fn
    set ft 1e6
    set second 4e6
    set gain 1e6
    set beta 1.0
    set band [gimsize::amplifier::bandwidth $beta $gain [expr {$ft / $gain}] $second 1e15]
    format %.3f [expr {$band / (sqrt($ft * $second) * sqrt(sqrt(2) - 1))}]
} -result 1.000

test feedback-units {1 + R2/R1 from units: 4 in parallel and 26 in series give 105} -body {
    gimsize::amplifier::feedback_units [gimsize::spec::load $base]
} -result {4 26}

test feedback-no-whole-units {a gain that is no whole number of units is refused} -body {
    lassign [error_of {gimsize::amplifier::feedback_units [gimsize::spec::load [variant gain_units {{gain 105 parallel 4} {gain 104 parallel 4}}]]}] code message
    list $code [regexp {feedback gain 104(\.0)? is not 1 \+ a whole number} $message]
} -result {{GIMSIZE SIZING} 1}

# The block

test block-meets {the block's predictions meet every row and floor at every corner} -body {
    dict get $block misses
} -result {}

test block-cells {sizes for the top cell and the core, and the buffer's own} -body {
    list [dict keys [dict get $block cells]] [dict get $block buffer spec block]
} -result {{autozero_amp core} vref_buffer}

test block-hold-switches-equal {the two hold switches are equal, so their charges are common mode} -body {
    set switches [dict get $block sizes switches]
    expr {[dict get $switches S5] eq [dict get $switches S6]}
} -result 1

test block-b-from-a {B is A gm_aux/gm1 at every corner} -body {
    set worst 0.0
    dict for {corner op} [dict get $block predictions] {
        set ratio [expr {[dict get $op devices MP4 gm] / [dict get $op devices MP2 gm]}]
        set expected [expr {pow(10, [dict get $op figures open_loop_db] / 20) * $ratio}]
        set worst [expr {max($worst, abs([dict get $op figures calibration_gain] / $expected - 1))}]
    }
    expr {$worst < 1e-9}
} -result 1

test block-vout1 {Vout(1) for 3 mV is -A/(1+B) 3 mV, near -gm1/gm_aux 3 mV} -body {
    set op [dict get $block predictions tt]
    set A [expr {pow(10, [dict get $op figures open_loop_db] / 20)}]
    set B [dict get $op figures calibration_gain]
    format %.6f [expr {[dict get $op figures vout1_mv] / (-$A / (1 + $B) * 3.0)}]
} -result 1.000000

test block-supply-sum {the supply is the reference, the core's sources and the buffer's own current} -body {
    set op [dict get $block predictions slow_hot]
    set sum [expr {10.0 + [dict get $buffer predictions slow_hot figures idd_ua]}]
    foreach name {MB3 MP5 MP9 MP7} {
        set sum [expr {$sum + [dict get $op devices $name id] * 1e6}]
    }
    # abs, so that a rounding below the last digit does not print -0.000000
    format %.6f [expr {abs([dict get $op figures idd_ua] - $sum)}]
} -result 0.000000

# Just past each row and floor

foreach {name replacements figure} {
    bandwidth {{margin 1.5 corner slow_hot} {margin 0.6 corner slow_hot} {ratio 40 l 5} {ratio 20 l 5}} bandwidth
    gain-high {{gain 105 parallel 4} {gain 121 parallel 4}} gain
    gain-low {{gain 105 parallel 4} {gain 85 parallel 4}} gain
    supply {{design second {units 8}} {design second {units 24}}} supply
    margin {{units 2 margin 45} {units 2 margin 80}} az_margin
    compression {{margin 45 compression 0.05} {margin 45 compression 0.002}} compression
} {
    test refused-$name "a design past the $figure row or floor is named in the misses" -body {
        expr {"$figure" in [misses_of [variant $name $replacements]]}
    } -result 1
}

test refused-command {gimsize size refuses a block that misses, naming the figure, and writes nothing} -body {
    set out [file join [temporaryDirectory] refused]
    set path [variant refused_command {{margin 1.5 corner slow_hot} {margin 0.6 corner slow_hot} {ratio 40 l 5} {ratio 20 l 5}}]
    lassign [error_of {gimsize::size $path -out $out}] code message
    list $code [regexp {bandwidth at slow_hot: predicted [0-9.]+, below the limit of 1} $message] \
        [file exists [file join $out autozero_amp.sizes]]
} -result {{GIMSIZE INFEASIBLE} 1 0}

foreach {name replacements pattern} {
    no-buffer {{buffer specs/vref_buffer.tcl} {}} {no buffer line}
    unknown-corner {{zero_corner tt} {zero_corner nokit}} {no corner 'nokit'}
    garbled-choice {{side 25.8} {side 25,8}} {'25,8' is no number}
} {
    test refused-input-$name "a wrong specification is refused: $name" -body {
        lassign [error_of {gimsize::size [variant $name $replacements] -write 0}] code message
        list [expr {$code ne "none"}] [regexp $pattern $message]
    } -result {1 1}
}

# The schematics

test check-schematics {the committed schematics hold the sizing within 1%} -body {
    gimsize::check $base
} -result {}

test check-narrow-switch {a hold switch narrowed in a copy of the top schematic fails the check, naming it} -body {
    set text [read_text [file join $root design autozero_amp.sch]]
    set width [dict get [dict get $block cells autozero_amp] S5 w]
    set start [string first "name=S5\n" $text]
    set at [string first "w=$width" $text $start]
    set text [string replace $text $at [expr {$at + [string length "w=$width"] - 1}] w=0.5u]
    set copy [file join [temporaryDirectory] autozero_amp.sch]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    set spec [gimsize::spec::load $base]
    set differences [gimsize::sizing::compare $copy [dict get $block cells autozero_amp] 0.01]
    list [llength $differences] [string match "S5: w 0.5u in the schematic*" [lindex $differences 0]]
} -result {1 1}

cleanupTests
