# Block specifications for sizing: the locked limits file and the block's own specification file.
# A specification file is a Tcl script run in a safe interpreter that knows only the commands below, so it
# can hold comments and arithmetic but cannot reach files or the tool. Rows come from the limits file by
# name; a block with no limits file of its own (the VREF buffer) gives its figures as limits.

namespace eval gimsize::spec {
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
}

proc gimsize::spec::fail {message} {
    return -code error -errorcode {GIMSIZE SPEC} $message
}

# A number with an optional SPICE suffix (5p, 10k, 1meg) or a plain one, as a double.
proc gimsize::spec::number {text {what value}} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        fail "$what '$text' is no number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $suffixes [string tolower $suffix]]
    }
    return [expr {double($mantissa) * $scale}]
}

# the text of a file, called WHAT where it is missing
proc gimsize::spec::read_text {path what} {
    if {![file readable $path]} {
        fail "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Limits file

# The part of TOML that the locked limits files use: comments, key = value with strings, numbers and
# booleans, and arrays of tables. Anything else is refused with its line.
proc gimsize::spec::read_limits {path} {
    set text [read_text $path "limits file"]
    set top {}
    set arrays {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_][A-Za-z0-9_]*)\]\]$} $line -> name]} {
            if {$current ne ""} {
                dict lappend arrays [lindex $current 0] [lindex $current 1]
            }
            set current [list $name {}]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path:$number: cannot read '$line'"
        }
        set value [toml_value $value "$path:$number"]
        if {$current eq ""} {
            if {[dict exists $top $key]} {
                fail "$path:$number: $key is given twice"
            }
            dict set top $key $value
        } else {
            set table [lindex $current 1]
            if {[dict exists $table $key]} {
                fail "$path:$number: $key is given twice in one \[\[[lindex $current 0]\]\]"
            }
            dict set table $key $value
            lset current 1 $table
        }
    }
    if {$current ne ""} {
        dict lappend arrays [lindex $current 0] [lindex $current 1]
    }
    return [dict create top $top arrays $arrays path $path]
}

proc gimsize::spec::toml_value {text where} {
    # a comment after the value
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> flag]} {
        return [expr {$flag eq "true"}]
    }
    if {[regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(#.*)?$} $text -> value]} {
        return $value
    }
    # a list of strings on one line, such as a row's corners
    if {[regexp {^\[\s*((?:"[^"\\]*"\s*,\s*)*"[^"\\]*")?\s*\]\s*(#.*)?$} $text -> items]} {
        return [regexp -all -inline {[^",\s]+} $items]
    }
    fail "$where: cannot read the value '$text'"
}

# the corners of a limits file: name -> process vdd temp res cap
proc gimsize::spec::corners {limits} {
    set path [dict get $limits path]
    if {![dict exists $limits arrays corner]} {
        fail "$path: no \[\[corner\]\]"
    }
    set corners {}
    foreach table [dict get $limits arrays corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                fail "$path: a \[\[corner\]\] has no $key"
            }
        }
        set corner [dict create process [dict get $table process] vdd [number [dict get $table vdd] vdd] \
            temp [dict get $table temp] res typ cap typ]
        foreach key {res cap} {
            if {[dict exists $table $key]} {
                dict set corner $key [dict get $table $key]
            }
        }
        dict set corners [dict get $table name] $corner
    }
    return $corners
}

# one [[spec]] row of a limits file by name
proc gimsize::spec::limit_row {limits name} {
    foreach table [expr {[dict exists $limits arrays spec] ? [dict get $limits arrays spec] : {}}] {
        if {[dict exists $table name] && [dict get $table name] eq $name} {
            return $table
        }
    }
    fail "[dict get $limits path]: no \[\[spec\]\] named $name"
}

# Specification file

# Reads a specification file into a dict: block, topology, schematic, limits (path), corners, conditions,
# rows (figure -> dict of min/max/unit/at/stretch/row), design (group -> dict), path.
proc gimsize::spec::load {path} {
    set script [read_text $path specification]

    set interp [interp create -safe]
    set state [dict create path $path conditions {} rows {} limits_given {} design {} inputs {}]
    foreach command {block topology schematic limits corner condition row limit design input_load supply_budget subcell buffer} {
        $interp alias $command gimsize::spec::command_$command
    }
    variable loading $state
    set failed [catch {$interp eval $script} message options]
    interp delete $interp
    set state $loading
    unset loading
    if {$failed} {
        if {[dict get $options -errorcode] eq {GIMSIZE SPEC}} {
            fail "$path: $message"
        }
        fail "$path: $message (line [dict get $options -errorline])"
    }
    foreach key {block topology schematic} {
        if {![dict exists $state $key]} {
            fail "$path: no '$key' line"
        }
    }
    set root $gimsize::root
    if {[dict exists $state limits]} {
        set limits_path [dict get $state limits]
        if {[file pathtype $limits_path] ne "absolute"} {
            set limits_path [file join $root $limits_path]
        }
        set limits [read_limits $limits_path]
        dict set state corners [corners $limits]
        dict for {figure row} [dict get $state rows] {
            set table [limit_row $limits [dict get $row row]]
            foreach key {min max unit stretch statistic} {
                if {[dict exists $table $key]} {
                    dict set row $key [dict get $table $key]
                }
            }
            dict set state rows $figure $row
        }
    } elseif {![dict exists $state corners]} {
        fail "$path: no limits file and no corners"
    }
    dict for {figure row} [dict get $state limits_given] {
        if {[dict exists $state rows $figure]} {
            fail "$path: $figure is both a row of the limits file and a limit"
        }
        dict set state rows $figure $row
    }
    return $state
}

proc gimsize::spec::set_once {key value} {
    variable loading
    if {[dict exists $loading $key]} {
        fail "'$key' is given twice"
    }
    dict set loading $key $value
}

proc gimsize::spec::command_block {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "block name '$name' is no cell name"
    }
    set_once block $name
}

proc gimsize::spec::command_topology {name} {
    if {$name ni {two_stage autozero}} {
        fail "unknown topology '$name': gimsize sizes two_stage and autozero"
    }
    set_once topology $name
}

proc gimsize::spec::command_schematic {path} {
    set_once schematic $path
}

proc gimsize::spec::command_limits {path} {
    set_once limits $path
}

# a corner of a block without a limits file: corner NAME process P vdd V temp T ?res R? ?cap C?
proc gimsize::spec::command_corner {name args} {
    variable loading
    if {[dict exists $loading limits]} {
        fail "corner $name: the corners come from the limits file"
    }
    set corner [dict create res typ cap typ]
    foreach {key value} $args {
        if {$key ni {process vdd temp res cap}} {
            fail "corner $name: unknown key '$key'"
        }
        dict set corner $key $value
    }
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            fail "corner $name has no $key"
        }
    }
    dict set corner vdd [number [dict get $corner vdd] "corner $name vdd"]
    dict set loading corners $name $corner
}

# conditions: load C, swing_load R V, common_mode V, bias I
proc gimsize::spec::command_condition {name args} {
    variable loading
    set shapes {load 1 swing_load 2 common_mode 1 bias 1}
    if {![dict exists $shapes $name]} {
        fail "unknown condition '$name': give one of [join [dict keys $shapes] {, }]"
    }
    if {[llength $args] != [dict get $shapes $name]} {
        fail "condition $name takes [dict get $shapes $name] value(s)"
    }
    if {[dict exists $loading conditions $name]} {
        fail "condition $name is given twice"
    }
    dict set loading conditions $name [lmap value $args {number $value "condition $name"}]
}

# a figure that the sizing meets, from a row of the limits file: row FIGURE ROW ?at FREQUENCY?
proc gimsize::spec::command_row {figure row args} {
    variable loading
    check_figure $figure
    set entry [dict create row $row]
    foreach {key value} $args {
        if {$key ne "at"} {
            fail "row $figure: unknown option '$key'"
        }
        dict set entry at [number $value "row $figure frequency"]
    }
    if {[dict exists $loading rows $figure]} {
        fail "row $figure is given twice"
    }
    dict set loading rows $figure $entry
}

# a figure given here: limit FIGURE min|max VALUE UNIT ?at FREQUENCY? ?up_to FREQUENCY?
proc gimsize::spec::command_limit {figure bound value unit args} {
    variable loading
    check_figure $figure
    if {$bound ni {min max}} {
        fail "limit $figure: give min or max, not '$bound'"
    }
    set entry [dict create $bound [number $value "limit $figure"] unit $unit]
    foreach {key option} $args {
        if {$key ni {at up_to}} {
            fail "limit $figure: unknown option '$key'"
        }
        dict set entry $key [number $option "limit $figure $key"]
    }
    if {[dict exists $loading limits_given $figure]} {
        fail "limit $figure is given twice"
    }
    dict set loading limits_given $figure $entry
}

proc gimsize::spec::check_figure {figure} {
    set figures {gain gbw phase_margin slew supply swing_low swing_high offset noise output_impedance bandwidth overshoot}
    if {$figure ni $figures} {
        fail "unknown figure '$figure': give one of [join $figures {, }]"
    }
}

# a capacitance on one input, such as the next stage's gate: input_load INN|INP C
proc gimsize::spec::command_input_load {pin value} {
    variable loading
    if {$pin ni {INN INP}} {
        fail "input_load: give INN or INP, not '$pin'"
    }
    dict set loading inputs $pin [number $value "input_load $pin"]
}

# the current that the block may draw at every corner
proc gimsize::spec::command_supply_budget {value} {
    set_once supply_budget [number $value supply_budget]
}

# a cell inside the block that the sizing also sizes: subcell NAME SCHEMATIC
proc gimsize::spec::command_subcell {name path} {
    variable loading
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "subcell name '$name' is no cell name"
    }
    if {[dict exists $loading subcells $name]} {
        fail "subcell $name is given twice"
    }
    dict set loading subcells $name $path
}

# the specification file of a buffer inside the block, sized by its own topology: buffer PATH
proc gimsize::spec::command_buffer {path} {
    set_once buffer $path
}

# design choices of one group: design GROUP {key value ...}
proc gimsize::spec::command_design {group choices} {
    variable loading
    if {[catch {dict size $choices}]} {
        fail "design $group: give key value pairs"
    }
    if {[dict exists $loading design $group]} {
        fail "design $group is given twice"
    }
    dict set loading design $group $choices
}
