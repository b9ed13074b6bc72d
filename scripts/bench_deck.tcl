# Turns xschem's netlist of a bench, a CACE template, into a plain ngspice deck at tt:
#   tclsh scripts/bench_deck.tcl TEMPLATE OUT
# Each CACE{name=default} takes its default, each CACE{name} a value from the table
# below, and CACE[...] is evaluated as arithmetic; anything else is an error. A seed
# option is dropped, because signoff and the plain runner give each run its seed.

namespace eval bench_deck {
    variable defaults {
        corner      tt
        vdd         3.3
        temperature 27
        res_corner  typ
        cap_corner  typ
    }
}

proc bench_deck::fail {message} {
    return -code error -errorcode {BENCH_DECK} $message
}

proc bench_deck::value {name template} {
    variable defaults
    switch -- $name {
        simpath  { return . }
        filename { return [file rootname [file tail $template]] }
        N        { return 0 }
    }
    if {[dict exists $defaults $name]} {
        return [dict get $defaults $name]
    }
    fail "$template: CACE\{$name\} has no default; write CACE\{$name=VALUE\} in the bench"
}

# one CACE{...} placeholder
proc bench_deck::placeholder {inside template} {
    if {[regexp {^([A-Za-z_]\w*)=(.*)$} $inside -> name default]} {
        if {$default eq ""} {
            fail "$template: CACE\{$inside\} has an empty default"
        }
        return $default
    }
    if {[regexp {^[A-Za-z_]\w*$} $inside]} {
        return [value $inside $template]
    }
    fail "$template: CACE\{$inside\} is no condition that a plain deck can give a value"
}

# one CACE[...] expression, after its placeholders are replaced
proc bench_deck::arithmetic {text template} {
    set number {(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {![regexp {^[-+*/().eE\d\s]+$} $text] || [string match *//* $text]} {
        fail "$template: can't evaluate CACE\[$text\]: only numbers and + - * / ( ) are taken"
    }
    # Python divides integers to a real, as CACE does, so every number is made a double.
    regsub -all "(^|\[^\\w.\])($number)" $text {\1double(\2)} expression
    if {[catch {expr $expression} result]} {
        fail "$template: can't evaluate CACE\[$text\]: $result"
    }
    return [format %.12g $result]
}

proc bench_deck::substitute {line template} {
    while {[regexp -indices {CACE\{([^{}]*)\}} $line whole inside]} {
        set text [string range $line {*}$inside]
        set line [string replace $line {*}$whole [placeholder $text $template]]
    }
    while {[regexp -indices {CACE\[([^][]*)\]} $line whole inside]} {
        set text [string range $line {*}$inside]
        set line [string replace $line {*}$whole [arithmetic $text $template]]
    }
    if {[regexp {CACE[\[\{]} $line]} {
        fail "$template: a placeholder is left in '$line'"
    }
    return $line
}

# The supply of a circuit line becomes {vdd}, which signoff sets at each corner.
# Placeholders inside CACE[...] are left to the expression. Returns the line and
# the defaults that it gave.
proc bench_deck::supply {line} {
    variable defaults
    set spans [regexp -all -indices -inline {CACE\[[^][]*\]} $line]
    set found [regexp -all -indices -inline {CACE\{vdd(?:=([^{}]*))?\}} $line]
    set given {}
    foreach {value whole} [lreverse $found] {
        set start [lindex $whole 0]
        set inside 0
        foreach span $spans {
            if {$start > [lindex $span 0] && $start < [lindex $span 1]} {
                set inside 1
            }
        }
        if {$inside} {
            continue
        }
        set volts [string range $line {*}$value]
        if {$volts eq ""} {
            set volts [dict get $defaults vdd]
        }
        lappend given $volts
        set line [string replace $line {*}$whole "{vdd}"]
    }
    return [list $line $given]
}

proc bench_deck::convert {text template} {
    set deck {}
    set control 0
    set volts ""
    set parameter 0
    foreach line [split $text \n] {
        # the cell comes from the schematic netlisted into this deck, and signoff drops it for its own
        if {[regexp -nocase {^\s*\.inc\w*\s+['"]?CACE\{DUT_path\}} $line]} {
            lappend deck "* cell under test: its subcircuit follows"
            continue
        }
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control 1
        } elseif {[regexp -nocase {^\s*\.endc\M} $line]} {
            set control 0
        } elseif {!$control && [regexp {^\s*[A-Za-z+]} $line]} {
            lassign [supply $line] line given
            foreach default $given {
                if {$volts ne "" && $volts != $default} {
                    fail "$template: the supply has two defaults, $volts and $default"
                }
                set volts $default
            }
        }
        # The seed is signoff's for each sample, or the plain runner's, never the deck's.
        if {[regexp -nocase {^\s*\.options?\s} $line] && [regexp -nocase {\mseed\s*=} $line]} {
            if {![regexp -nocase {^\s*\.options?\s+seed\s*=\s*\S+\s*$} $line]} {
                fail "$template: '$line': give the seed an .option line of its own, which a plain deck drops"
            }
            lappend deck "* seed given by signoff or by the plain runner"
            continue
        }
        if {![regexp {^\s*\*} $line] && [regexp -nocase {\msetseed\M} $line]} {
            fail "$template: '$line': a deck takes its seed from signoff or the plain runner, not from setseed"
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set parameter 1
        }
        set line [substitute $line $template]

        # ngspice keeps the last .temp, so a deck's own would override signoff's corner
        if {[regexp -nocase {^\s*\.temp\s+(\S+)\s*$} $line -> degrees]} {
            if {![string is double -strict $degrees] || $degrees != 27} {
                fail "$template: '$line': a plain deck runs at ngspice's 27 C, and signoff sets each corner's"
            }
            lappend deck "* .temp 27 left to ngspice's default"
            continue
        }
        lappend deck $line
    }

    # default supply for plain ngspice; signoff's .param comes later and wins
    if {$volts ne "" && !$parameter} {
        set deck [linsert $deck 1 ".param vdd=$volts"]
    }
    return [join $deck \n]
}

proc bench_deck::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: tclsh bench_deck.tcl TEMPLATE OUT"
    }
    lassign $arguments template out
    if {![file readable $template]} {
        fail "$template: no such bench netlist"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\*\* sch_path:} $text]} {
        fail "$template: not a netlist from xschem (no sch_path line)"
    }
    set deck [convert $text $template]

    # write and rename, so that a failed run leaves no half deck
    set temporary $out.[pid].tmp
    set channel [open $temporary w]
    if {[catch {puts -nonewline $channel $deck; close $channel} message]} {
        catch {close $channel}
        file delete -- $temporary
        fail "$out: $message"
    }
    if {[catch {file rename -force -- $temporary $out} message]} {
        file delete -- $temporary
        fail "$out: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench_deck::main $argv} message]} {
        puts stderr "bench_deck: $message"
        exit 1
    }
}
