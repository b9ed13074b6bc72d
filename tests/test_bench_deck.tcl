# Tests of scripts/bench_deck.tcl, run as make runs it.
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts bench_deck.tcl]
set cases [file join $root tests cases]
configure -tmpdir [file join $root build test bench_deck] {*}$argv
file mkdir [temporaryDirectory]

# exit code, messages, deck and leftover temporary files of one conversion
proc convert {name} {
    global script cases
    set template [file join $cases $name]
    set out [file join [temporaryDirectory] [file rootname $name].spice]
    file delete -- $out
    set code [catch {exec tclsh $script $template $out 2>@1} message]
    set deck ""
    if {[file exists $out]} {
        set channel [open $out r]
        set deck [read $channel]
        close $channel
        file delete -- $out
    }
    set leftover [glob -nocomplain -directory [temporaryDirectory] *.tmp]
    return [list $code $message $deck $leftover]
}

proc deck_line {deck pattern} {
    foreach line [split $deck \n] {
        if {[regexp -- $pattern $line]} {
            return $line
        }
    }
    return ""
}

# good template
test good-runs {a good template gives a deck and no message} -body {
    lassign [convert bench_deck_good.spice] code message deck leftover
    list $code $message [expr {$deck ne ""}] $leftover
} -result {0 {} 1 {}}

test good-no-placeholder {no CACE placeholder is left} -body {
    lassign [convert bench_deck_good.spice] code message deck
    regexp {CACE[\[\{]} $deck
} -result 0

test good-defaults {defaults and the table give the values at tt} -body {
    lassign [convert bench_deck_good.spice] code message deck
    list [deck_line $deck {^Ibias }] [deck_line $deck {^Cload }] \
        [deck_line $deck {cornerMOShv}] [deck_line $deck {cornerRES}]
} -result {{Ibias VDD IBIAS 10u} {Cload OUT GND 5p m=1} {.lib cornerMOShv.lib mos_tt} {.lib cornerRES.lib res_typ}}

test good-supply {the supply stays {vdd}, with its default as a .param} -body {
    lassign [convert bench_deck_good.spice] code message deck
    list [deck_line $deck {^Vdd }] [deck_line $deck {^\.param vdd}]
} -result {{Vdd VDD GND {vdd}} {.param vdd=3.3}}

test good-dut {the include of the cell under test is commented out} -body {
    lassign [convert bench_deck_good.spice] code message deck
    list [deck_line $deck {^\.inc}] [string match {\**} [deck_line $deck {cell under test}]]
} -result {{} 1}

test good-temperature {.temp 27 is left to ngspice} -body {
    lassign [convert bench_deck_good.spice] code message deck
    deck_line $deck {^\s*\.temp}
} -result {}

test good-data {the result file lands in the run's folder} -body {
    lassign [convert bench_deck_good.spice] code message deck
    deck_line $deck {\.data}
} -result {echo $&idd_ua > ./bench_deck_good_0.data}

test supply {a supply written CACE{vdd=...} becomes {vdd}, with a default .param} -body {
    lassign [convert bench_deck_supply.spice] code message deck
    list $code [deck_line $deck {^Vdd }] [deck_line $deck {^Vripple }] \
        [lindex [split $deck \n] 1] [deck_line $deck {^let supply}]
} -result {0 {Vdd VDD GND {vdd}} {Vripple RIPPLE GND dc {vdd} ac 1} {.param vdd=3.3} {let supply = 3.3}}

# failures
test missing-file {a missing template fails and names it} -body {
    lassign [convert bench_deck_absent.spice] code message deck leftover
    list $code [string match *bench_deck_absent.spice*no\ such* $message] $deck $leftover
} -result {1 1 {} {}}

test unknown-placeholder {a condition with no default fails and writes nothing} -body {
    lassign [convert bench_deck_unknown.spice] code message deck leftover
    list $code [string match {*CACE{rload} has no default*} $message] $deck $leftover
} -result {1 1 {} {}}

test bad-expression {an expression that is not arithmetic fails} -body {
    lassign [convert bench_deck_bad_expression.spice] code message deck leftover
    list $code [string match {*can't evaluate CACE\[10u \* 2\]*} $message] $deck $leftover
} -result {1 1 {} {}}

test temperature {a .temp other than 27 fails} -body {
    lassign [convert bench_deck_temperature.spice] code message deck
    list $code [string match {*.temp 125*} $message] $deck
} -result {1 1 {}}

test arguments {a call without two arguments fails with the usage} -body {
    set code [catch {exec tclsh $script 2>@1} message]
    list $code [string match *usage* $message]
} -result {1 1}

# seeds
test seed-dropped {a lone seed option is dropped, and the deck runs on} -body {
    lassign [convert bench_deck_seed.spice] code message deck leftover
    list $code [regexp -nocase {\.options?\s+seed|setseed} $deck] \
        [deck_line $deck {^\* seed}] [deck_line $deck {^let idd_ua}]
} -result {0 0 {* seed given by signoff or by the plain runner} {let idd_ua = -i(Vdd) * 1e6}}

test seed-mixed {a seed among other options fails and writes nothing} -body {
    lassign [convert bench_deck_seed_mixed.spice] code message deck leftover
    list $code [string match {*reltol=1e-4 seed=*line of its own*} $message] $deck $leftover
} -result {1 1 {} {}}

test setseed {setseed in the control section fails and writes nothing} -body {
    lassign [convert bench_deck_setseed.spice] code message deck leftover
    list $code [string match {*'setseed 3'*} $message] $deck $leftover
} -result {1 1 {} {}}

# expressions
test expression {CACE[...] is evaluated as Python would} -body {
    lassign [convert bench_deck_expression.spice] code message deck
    list $code [deck_line $deck {^Vin }] [deck_line $deck {^Vstep }]
} -result {0 {Vin IN GND 1.65} {Vstep STEP GND pulse(0 1.5 1u 1n 1n 4u 8u)}}

cleanupTests
