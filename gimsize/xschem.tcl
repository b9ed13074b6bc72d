# Sizes written into xschem schematics, and the sizing entry of xschem's menu.
# A schematic is edited in place of the attribute values only: the file is read as bytes, the values named
# by the sizes file are replaced at their offsets, and every other byte is kept. The new file goes through
# a temporary file in the same folder and a rename, so a failed write leaves the schematic as it was.

namespace eval gimsize::xschem {}

proc gimsize::xschem::fail {message} {
    return -code error -errorcode {GIMSIZE XSCHEM} $message
}

proc gimsize::xschem::fail_sizes {path line message} {
    return -code error -errorcode {GIMSIZE SIZES} "$path:$line: $message"
}

# sizes file

# A size is a positive number in um, with a 'u' suffix or plain, and ng a plain positive integer.
proc gimsize::xschem::check_value {path line instance name value} {
    if {![regexp {^([+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(u?)$} $value -> number suffix]} {
        fail_sizes $path $line "$instance $name='$value' is no number (give um with a 'u' suffix, as 4u)"
    }
    if {$number <= 0} {
        fail_sizes $path $line "$instance $name=$value is not positive"
    }
    if {$name eq "ng" && ($suffix ne "" || ![string is integer -strict $number])} {
        fail_sizes $path $line "$instance ng=$value is no whole number of gate fingers"
    }
}

proc gimsize::xschem::read_sizes {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {GIMSIZE SIZES} "sizes file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set block ""
    set schematic ""
    set instances {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(^|\s)#.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {$ended} {
            fail_sizes $path $number "'[lindex $words 0]' after the end line"
        }
        set keyword [lindex $words 0]
        switch -- $keyword {
            block {
                if {[llength $words] != 2} {
                    fail_sizes $path $number "give the block as: block NAME"
                }
                if {$block ne ""} {
                    fail_sizes $path $number "second block line"
                }
                set block [lindex $words 1]
            }
            schematic {
                if {[llength $words] != 2} {
                    fail_sizes $path $number "give the schematic as: schematic PATH"
                }
                if {$schematic ne ""} {
                    fail_sizes $path $number "second schematic line"
                }
                set schematic [lindex $words 1]
            }
            instance {
                if {$block eq ""} {
                    fail_sizes $path $number "instance before the block line"
                }
                if {[llength $words] < 3} {
                    fail_sizes $path $number "give an instance as: instance NAME w=4u l=2u ..."
                }
                set name [lindex $words 1]
                if {[dict exists $instances $name]} {
                    fail_sizes $path $number "instance $name is given twice"
                }
                set attributes {}
                foreach word [lrange $words 2 end] {
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> attribute value]} {
                        fail_sizes $path $number "'$word' of instance $name is no attribute=value"
                    }
                    if {[dict exists $attributes $attribute]} {
                        fail_sizes $path $number "instance $name gives $attribute twice"
                    }
                    check_value $path $number $name $attribute $value
                    dict set attributes $attribute $value
                }
                dict set instances $name $attributes
            }
            end {
                if {[llength $words] != 1} {
                    fail_sizes $path $number "the end line holds nothing else"
                }
                set ended 1
            }
            default {
                fail_sizes $path $number "unknown line '$keyword'"
            }
        }
    }

    if {$block eq ""} {
        fail_sizes $path $number "no block line"
    }
    if {!$ended} {
        fail_sizes $path $number "no end line: the file is cut short"
    }
    return [dict create block $block schematic $schematic instances $instances]
}

# schematic

proc gimsize::xschem::read_bytes {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "schematic $path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# The index of the brace that closes the string opened just before FIRST, as xschem reads it: a backslash
# escapes the next character and braces do not nest. Returns -1 when the string is never closed.
proc gimsize::xschem::closing_brace {text first} {
    set index $first
    while {[regexp -start $index -indices {[\\\}]} $text match]} {
        set index [lindex $match 0]
        if {[string index $text $index] eq "\}"} {
            return $index
        }
        incr index 2
    }
    return -1
}

proc gimsize::xschem::line_of {text index} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$index - 1}]]] + 1}]
}

# Attributes of the brace field between FIRST and LAST (exclusive) of TEXT, as a list of name, value, and
# the offsets in TEXT of the first and last character of the value (last is first - 1 for an empty value).
# The field is unescaped as xschem loads it, then split into name=value tokens as xschem splits them: a
# value ends at a space outside double quotes. A value wholly in "..." or in braces is given without them.
proc gimsize::xschem::attributes {path text first last} {
    # unescaped characters and their offsets in the file
    set plain ""
    set offsets {}
    for {set index $first} {$index < $last} {incr index} {
        set char [string index $text $index]
        if {$char eq "\\"} {
            incr index
            set char [string index $text $index]
        }
        append plain $char
        lappend offsets $index
    }
    lappend offsets $last

    set result {}
    set length [string length $plain]
    set position 0
    while {[regexp -start $position -indices {\S} $plain found]} {
        set position [lindex $found 0]

        # name, then '=' with optional spaces around it
        regexp -start $position -indices {\A[^\s=]*} $plain word
        set name [string range $plain {*}$word]
        set position [expr {[lindex $word 1] + 1}]
        if {![regexp -start $position -indices {\A\s*=\s*} $plain separator]} {
            continue
        }
        if {$name eq ""} {
            fail "$path:[line_of $text [lindex $offsets $position]]: an attribute has no name"
        }
        set position [expr {[lindex $separator 1] + 1}]

        # value, quoted, braced or bare
        set opening [string index $plain $position]
        if {$opening eq "\{"} {
            set start [expr {$position + 1}]
            set end $start
            set depth 1
            while {$end < $length} {
                set char [string index $plain $end]
                if {$char eq "\{"} {
                    incr depth
                } elseif {$char eq "\}" && [incr depth -1] == 0} {
                    break
                }
                incr end
            }
            if {$end >= $length} {
                fail "$path:[line_of $text [lindex $offsets $position]]: the brace of $name is never closed"
            }
            set position [expr {$end + 1}]
        } else {
            set start $position
            set end $position
            set quoted 0
            while {$end < $length} {
                set char [string index $plain $end]
                if {$char eq "\\"} {
                    incr end
                } elseif {$char eq "\""} {
                    set quoted [expr {!$quoted}]
                } elseif {!$quoted && [string is space $char]} {
                    break
                }
                incr end
            }
            if {$quoted} {
                fail "$path:[line_of $text [lindex $offsets $position]]: the quote of $name is never closed"
            }
            set position $end
            if {$opening eq "\"" && [string index $plain [expr {$end - 1}]] eq "\"" && $end - $start >= 2} {
                incr start
                incr end -1
            }
        }
        set value [string range $plain $start [expr {$end - 1}]]
        if {$end > $start} {
            set span [list [lindex $offsets $start] [lindex $offsets [expr {$end - 1}]]]
        } else {
            set at [lindex $offsets $start]
            set span [list $at [expr {$at - 1}]]
        }
        lappend result $name $value {*}$span
    }
    return $result
}

# The named instances of a schematic: name -> dict of line, symbol and attributes, where attributes maps
# each attribute to its value and offsets. Records are read as xschem reads them: a tag, then fields up to
# the end of the line, where a {...} field can span lines. Instances of an embedded symbol ([ ... ]) are
# part of the symbol, not of the schematic.
proc gimsize::xschem::parse {path text} {
    if {![string match "v \{xschem version=*" $text]} {
        fail "$path is no xschem schematic: its first line is not 'v {xschem version=...}'"
    }
    set length [string length $text]
    set index 0
    set line 1
    set counted 0
    set embedded 0
    set instances {}
    while {[regexp -start $index -indices {\S} $text found]} {
        set index [lindex $found 0]
        set tag [string index $text $index]
        incr line [regexp -all {\n} [string range $text $counted $index]]
        set counted [expr {$index + 1}]
        if {$tag eq "\}"} {
            fail "$path:$line: unbalanced braces: '\}' without '\{'"
        }
        if {$tag ne "\{"} {
            incr index
        }

        # fields up to the end of the line
        set fields {}
        while {$index < $length} {
            set char [string index $text $index]
            if {$char eq "\n"} {
                break
            } elseif {[string is space $char]} {
                incr index
            } elseif {$char eq "\{"} {
                set close [closing_brace $text [expr {$index + 1}]]
                if {$close < 0} {
                    fail "$path:[line_of $text $index]: unbalanced braces: this '\{' is never closed"
                }
                lappend fields [list brace [expr {$index + 1}] $close]
                set index [expr {$close + 1}]
            } elseif {$char eq "\}"} {
                fail "$path:[line_of $text $index]: unbalanced braces: '\}' without '\{'"
            } else {
                regexp -start $index -indices {[^\s\{\}]+} $text word
                lappend fields [list word {*}$word]
                set index [expr {[lindex $word 1] + 1}]
            }
        }

        switch -- $tag {
            \[ {
                incr embedded
            }
            \] {
                if {[incr embedded -1] < 0} {
                    fail "$path:$line: ']' without the '\[' of an embedded symbol"
                }
            }
            C {
                if {$embedded} {
                    continue
                }
                if {[llength $fields] < 6 || [lindex $fields 0 0] ne "brace" || [lindex $fields 5 0] ne "brace"} {
                    fail "$path:$line: instance record is not 'C {symbol} x y rotation flip {attributes}'"
                }
                lassign [lindex $fields 0] kind first last
                set symbol [string range $text $first [expr {$last - 1}]]
                lassign [lindex $fields 5] kind first last
                set attributes {}
                foreach {name value start end} [attributes $path $text $first $last] {
                    dict set attributes $name [list $value $start $end]
                }
                if {![dict exists $attributes name]} {
                    continue
                }
                set name [lindex [dict get $attributes name] 0]
                if {[dict exists $instances $name]} {
                    fail "$path:$line: instance $name appears twice (first on line\
                        [dict get $instances $name line])"
                }
                dict set instances $name [dict create line $line symbol $symbol attributes $attributes]
            }
        }
    }
    if {$embedded} {
        fail "$path: an embedded symbol '\[' is never closed by ']'"
    }
    return $instances
}

proc gimsize::xschem::instance_sizes {schematic} {
    set result {}
    dict for {name instance} [parse $schematic [read_bytes $schematic]] {
        set values {}
        dict for {attribute entry} [dict get $instance attributes] {
            if {$attribute ne "name"} {
                dict set values $attribute [lindex $entry 0]
            }
        }
        dict set result $name $values
    }
    return $result
}

# writing

proc gimsize::xschem::write {sizes_path {schematic ""}} {
    set sizes [read_sizes $sizes_path]
    if {$schematic eq ""} {
        set schematic [dict get $sizes schematic]
        if {$schematic eq ""} {
            fail "$sizes_path names no schematic: give one"
        }
        if {[file pathtype $schematic] ne "absolute"} {
            set schematic [file join $gimsize::root $schematic]
        }
    }
    set block [dict get $sizes block]
    set cell [file rootname [file tail $schematic]]
    if {$block ne $cell} {
        fail "$sizes_path holds sizes for block $block, not for $cell of $schematic"
    }

    set text [read_bytes $schematic]
    set instances [parse $schematic $text]

    # edits, checked in full before anything is written
    set edits {}
    set changed {}
    dict for {name values} [dict get $sizes instances] {
        if {![dict exists $instances $name]} {
            fail "instance $name of $sizes_path is not in $schematic"
        }
        set attributes [dict get $instances $name attributes]
        set line [dict get $instances $name line]
        dict for {attribute value} $values {
            if {![dict exists $attributes $attribute]} {
                fail "instance $name on line $line of $schematic has no attribute $attribute\
                    (attributes are never added)"
            }
            lassign [dict get $attributes $attribute] old first last
            if {$old ne $value} {
                lappend edits [list $first $last $value]
                if {$name ni $changed} {
                    lappend changed $name
                }
            }
        }
    }
    if {![llength $edits]} {
        return {}
    }

    # new text, every byte outside the edited values kept
    set result ""
    set position 0
    foreach edit [lsort -integer -index 0 $edits] {
        lassign $edit first last value
        append result [string range $text $position [expr {$first - 1}]] $value
        set position [expr {$last + 1}]
    }
    append result [string range $text $position end]

    # write through a temporary file in the same folder
    set temporary $schematic.[pid].tmp
    if {[catch {
        set channel [open $temporary {WRONLY CREAT EXCL}]
        fconfigure $channel -translation binary
        puts -nonewline $channel $result
        close $channel
        file attributes $temporary -permissions [file attributes $schematic -permissions]
        file rename -force -- $temporary $schematic
    } message]} {
        catch {close $channel}
        catch {file delete -- $temporary}
        fail "cannot write $schematic: $message"
    }
    return $changed
}

# xschem menu

# Sizes the schematic open in xschem from specs/ROOTNAME.tcl, writes the sizes into its file and reloads
# it. Returns a dict of schematic, sizes (the sizes file) and changed (the instances whose values
# changed). In the GUI an error is shown in an alert, and in batch it is raised.
proc gimsize::xschem::menu_size {} {
    if {![info exists ::has_x]} {
        return [size_open_schematic]
    }
    if {[catch {size_open_schematic} message]} {
        alert_ "gimsize: $message"
        return
    }
    return $message
}

proc gimsize::xschem::size_open_schematic {} {
    if {![llength [info commands ::xschem]]} {
        fail "menu_size runs inside xschem only"
    }
    set schematic [::xschem get schname]
    if {[file extension $schematic] ne ".sch" || ![file isfile $schematic]} {
        fail "the open schematic '$schematic' is no saved .sch file"
    }

    # a reload after the write would drop unsaved edits
    if {[::xschem get modified]} {
        fail "$schematic has unsaved changes: save it before sizing"
    }

    set block [file rootname [file tail $schematic]]
    set spec [file join $gimsize::root specs $block.tcl]
    if {![file isfile $spec]} {
        fail "no specification for $block: $spec is missing"
    }
    if {![llength [info commands ::gimsize::size]]} {
        fail "gimsize::size is not in this gimsize"
    }
    set sizes [dict get [gimsize::size $spec] sizes_path]
    set changed [write $sizes $schematic]
    ::xschem reload
    return [dict create schematic $schematic sizes $sizes changed $changed]
}
