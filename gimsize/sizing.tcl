# Sizing a block from its specification file: the sizes and predictions files, the report, and the check
# of a committed schematic against a fresh sizing.

namespace eval gimsize::sizing {
    # figures of the predictions file: key, unit
    variable figures {
        gain_db dB ugf_mhz MHz gm1_cc_mhz MHz pm_deg deg slew_v_us V/us idd_ua uA
    }
}

proc gimsize::sizing::fail {message} {
    return -code error -errorcode {GIMSIZE SIZING} $message
}

proc gimsize::sizing::project_path {path} {
    if {[file pathtype $path] eq "absolute"} {
        return $path
    }
    return [file join $gimsize::root $path]
}

# micrometres as xschem writes them
proc gimsize::sizing::um {value} {
    return "[format %.6g $value]u"
}

# Writes TEXT to PATH through a temporary file in the same folder.
proc gimsize::sizing::write_file {path text} {
    set folder [file dirname $path]
    if {[catch {file mkdir $folder} message]} {
        fail "cannot make $folder: $message"
    }
    set temporary $path.[pid].tmp
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        catch {close $channel}
        file delete -- $temporary
        fail "cannot write $path: $message"
    }
    file rename -force -- $temporary $path
}

# Sizes the block of SPEC_PATH. Options: -out DIR (build/sizing), -tables DIR (build/tables), -jobs N,
# -write 0|1 (write the sizes and predictions files). Returns a dict: spec, sizes, predictions, misses,
# report, and the paths written.
proc gimsize::size {spec_path args} {
    set options [dict merge [dict create -out [file join $gimsize::root build sizing] \
        -tables [file join $gimsize::root build tables] -jobs [gimsize::tables::cores] -write 1] $args]
    set spec [gimsize::spec::load $spec_path]
    set gimsize::opamp::folder [dict get $options -tables]
    set gimsize::opamp::jobs [dict get $options -jobs]
    if {[dict get $spec topology] eq "autozero"} {
        return [gimsize::sizing::size_amplifier $spec_path $spec $options]
    }
    if {[catch {gimsize::opamp::size $spec} result failure]} {
        if {[dict get $failure -errorcode] eq {GIMSIZE INFEASIBLE}} {
            return -code error -errorcode {GIMSIZE INFEASIBLE} "[dict get $spec block]: the specification is not met:\n  $result"
        }
        return -options $failure $result
    }
    set misses [gimsize::opamp::misses $spec [dict get $result predictions] [dict get $result crossings] [dict get $result sizes]]
    set report [gimsize::sizing::report $spec $result $misses]
    if {[llength $misses]} {
        set lines [lmap miss $misses {gimsize::sizing::miss_line $miss}]
        return -code error -errorcode {GIMSIZE INFEASIBLE} \
            "[dict get $spec block]: the specification is not met:\n[join $lines \n]\n\n$report"
    }
    dict set result spec $spec
    dict set result misses $misses
    dict set result report $report
    if {[dict get $options -write]} {
        set block [dict get $spec block]
        set sizes_path [file join [dict get $options -out] $block.sizes]
        set predict_path [file join [dict get $options -out] $block.predict]
        gimsize::sizing::write_file $sizes_path [gimsize::sizing::sizes_text $spec_path $spec [dict get $result sizes]]
        gimsize::sizing::write_file $predict_path [gimsize::sizing::predict_text $spec_path $spec $result]
        dict set result sizes_path $sizes_path
        dict set result predict_path $predict_path
    }
    return $result
}

# The auto-zeroed amplifier: its buffer by the buffer's own specification first, then the block, with
# one sizes file for each cell and one predictions file for the block.
proc gimsize::sizing::size_amplifier {spec_path spec options} {
    if {![dict exists $spec buffer]} {
        fail "[dict get $spec path]: no buffer line"
    }
    set buffer [gimsize::size [project_path [dict get $spec buffer]] {*}$options]
    if {[catch {gimsize::amplifier::size $spec $buffer} result failure]} {
        if {[dict get $failure -errorcode] eq {GIMSIZE INFEASIBLE}} {
            return -code error -errorcode {GIMSIZE INFEASIBLE} "[dict get $spec block]: the specification is not met:\n  $result"
        }
        return -options $failure $result
    }
    set misses [gimsize::amplifier::misses $spec [dict get $result predictions]]
    set report [gimsize::amplifier::report $spec $result $misses]
    if {[llength $misses]} {
        set lines [lmap miss $misses {gimsize::sizing::miss_line $miss}]
        return -code error -errorcode {GIMSIZE INFEASIBLE} \
            "[dict get $spec block]: the specification is not met:\n[join $lines \n]\n\n$report"
    }
    dict set result spec $spec
    dict set result misses $misses
    dict set result report "[dict get $buffer report]\n\n$report"
    dict set result buffer $buffer
    dict set result cells [gimsize::amplifier::instances $spec [dict get $result sizes]]
    if {[dict get $options -write]} {
        set paths {}
        dict for {cell attributes} [dict get $result cells] {
            set path [file join [dict get $options -out] [gimsize::amplifier::cell_name $spec $cell].sizes]
            write_file $path [gimsize::amplifier::sizes_text $spec_path $spec $cell $attributes]
            lappend paths $path
        }
        set predict_path [file join [dict get $options -out] [dict get $spec block].predict]
        write_file $predict_path [gimsize::amplifier::predict_text $spec_path $spec $result]
        dict set result sizes_path [concat [dict get $buffer sizes_path] $paths]
        dict set result predict_path [list [dict get $buffer predict_path] $predict_path]
    }
    return $result
}

proc gimsize::sizing::miss_line {miss} {
    lassign $miss figure corner value bound limit
    set word [expr {$bound eq "min" ? "below" : "above"}]
    return "  $figure at $corner: predicted [format %.4g $value], $word the limit of [format %g $limit]"
}

# Sizes file

# every instance of the schematic that the sizing sets, with its attributes
proc gimsize::sizing::instances {sizes} {
    set result {}
    dict for {name size} [dict get $sizes devices] {
        dict set result $name [dict create w [um [dict get $size w]] l [um [dict get $size l]] ng [dict get $size ng]]
    }
    dict set result RZ [dict create w [um [dict get $sizes rz w]] l [um [dict get $sizes rz l]]]
    set unit [dict get $sizes compensation unit]
    for {set k 1} {$k <= [dict get $sizes compensation units]} {incr k} {
        dict set result C$k [dict create w [um $unit] l [um $unit]]
    }
    return $result
}

proc gimsize::sizing::sizes_text {spec_path spec sizes} {
    set lines [list "# Sizes of [dict get $spec block], written by gimsize size [file tail $spec_path] (generated)" \
        "block [dict get $spec block]" "schematic [dict get $spec schematic]"]
    dict for {name attributes} [instances $sizes] {
        set pairs [lmap {key value} $attributes {string cat $key = $value}]
        lappend lines "instance $name [join $pairs { }]"
    }
    lappend lines end
    return [join $lines \n]\n
}

# Predictions file

proc gimsize::sizing::predict_text {spec_path spec result} {
    variable figures
    set lines [list "# Predictions for [dict get $spec block], written by gimsize size [file tail $spec_path] (generated)" \
        "# corner kind name value unit; ugf_mhz is the unity-gain frequency of the whole transfer function," \
        "# gm1_cc_mhz is gm1/(2 pi Cc) and is not the unity-gain frequency" \
        "block [dict get $spec block]"]
    if {[dict exists $spec rows output_impedance up_to]} {
        set lines [linsert $lines 3 "# zout_ohm is the largest closed-loop output impedance in unity gain up to\
            [frequency_text [dict get $spec rows output_impedance up_to]]"]
    }
    if {[dict size [dict get $result crossings]]} {
        lappend lines "# a crossing PROCESS_VDDV_TEMPC_PASSIVES of the corners' span has gain_db, ugf_mhz and pm_deg alone"
    }
    set offset_corner [gimsize::opamp::choice $spec offset corner]
    dict for {corner op} [dict get $result predictions] {
        foreach name [lsort -dictionary [dict keys [dict get $op devices]]] {
            set point [dict get $op devices $name]
            foreach {quantity unit} {id A gm S gds S} {
                lappend lines [format "%s device %s %s %.6g %s" $corner $name $quantity [dict get $point $quantity] $unit]
            }
            lappend lines [format "%s device %s gmid %.6g 1/V" $corner $name [expr {[dict get $point gm] / [dict get $point id]}]]
        }
        set values [dict get $op figures]
        foreach {key unit} $figures {
            lappend lines [format "%s figure %s %.6g %s" $corner $key [dict get $values $key] $unit]
        }
        if {$corner eq $offset_corner} {
            lappend lines [format "%s figure vos_sigma_mv %.6g mV" $corner [dict get $values vos_sigma_mv]]
        }
        if {[dict exists $values noise_nv]} {
            set at [dict get $values noise_at]
            lappend lines [format "%s figure vn_%s_nv %.6g nV/rtHz" $corner [frequency_name $at] [dict get $values noise_nv]]
        }
        if {[dict exists $values zout_ohm]} {
            lappend lines [format "%s figure zout_ohm %.6g Ohm" $corner [dict get $values zout_ohm]]
        }
    }
    dict for {crossing op} [dict get $result crossings] {
        foreach {key unit} {gain_db dB ugf_mhz MHz pm_deg deg} {
            lappend lines [format "%s figure %s %.6g %s" $crossing $key [dict get $op figures $key] $unit]
        }
    }
    lappend lines end
    return [join $lines \n]\n
}

# 10000 -> 10k, 100000 -> 100k, 1e6 -> 1meg
proc gimsize::sizing::frequency_name {value} {
    foreach {scale suffix} {1e6 meg 1e3 k 1 ""} {
        if {$value >= $scale} {
            return [format %g [expr {$value / $scale}]]$suffix
        }
    }
    return [format %g $value]
}

# 1e6 -> 1 MHz, 1e5 -> 100 kHz
proc gimsize::sizing::frequency_text {value} {
    foreach {scale unit} {1e6 MHz 1e3 kHz 1 Hz} {
        if {$value >= $scale} {
            return "[format %g [expr {$value / $scale}]] $unit"
        }
    }
    return "[format %g $value] Hz"
}

# Report

proc gimsize::sizing::report {spec result misses} {
    set sizes [dict get $result sizes]
    set predictions [dict get $result predictions]
    set corners [dict keys $predictions]
    set lines [list "[dict get $spec block]: sized from [file tail [dict get $spec path]]" ""]
    foreach note [dict get $sizes notes] {
        lappend lines "  $note"
    }
    lappend lines ""

    # devices
    set header [format "%-6s %8s %6s %4s %9s %7s" device "W (um)" "L (um)" ng "ID (uA)" gm/ID]
    foreach corner $corners {
        append header [format " %14s" "gm $corner"]
    }
    lappend lines "$header" "[string repeat - [string length $header]]"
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
    lappend lines [format "%-6s %8.2f %6.2f %4s  rppd" RZ [dict get $sizes rz w] [dict get $sizes rz l] ""]
    lappend lines [format "%-6s %8.2f %6.2f %4s  cmim units of this size, C1 to C%d" Cc \
        [dict get $sizes compensation unit] [dict get $sizes compensation unit] "" [dict get $sizes compensation units]] ""

    # figures against the rows
    set header [format "%-34s %-18s" figure limit]
    foreach corner $corners {
        append header [format " %10s" $corner]
    }
    lappend lines $header [string repeat - [string length $header]]
    set pm_target [gimsize::opamp::choice $spec compensation pm]
    set rows [list \
        gain_db "DC gain (dB)" [limit_text $spec gain] \
        ugf_mhz "unity-gain frequency (MHz)" [limit_text $spec gbw] \
        gm1_cc_mhz "gm1/(2 pi Cc) (MHz), not the UGF" "" \
        pm_deg "phase margin (deg)" "[limit_text $spec phase_margin], aim $pm_target" \
        slew_v_us "slew rate (V/us)" [limit_text $spec slew] \
        idd_ua "supply current (uA)" [supply_text $spec] \
        vos_3sigma_mv "offset, 3 sigma (mV)" [limit_text $spec offset]]
    if {[dict exists $spec rows noise]} {
        set at [frequency_name [dict get [dict get $predictions $first] figures noise_at]]
        lappend rows noise_nv "noise at ${at}Hz (nV/rtHz)" [limit_text $spec noise]
    }
    if {[dict exists $spec rows output_impedance]} {
        set label "output impedance (Ohm)"
        if {[dict exists $spec rows output_impedance up_to]} {
            set label "output impedance to [frequency_text [dict get $spec rows output_impedance up_to]] (Ohm)"
        }
        lappend rows zout_ohm $label [limit_text $spec output_impedance]
    }
    foreach {key label limit} $rows {
        set line [format "%-34s %-18s" $label $limit]
        foreach corner $corners {
            set values [dict get $predictions $corner figures]
            if {$key eq "vos_3sigma_mv"} {
                set value [expr {3 * [dict get $values vos_sigma_mv]}]
            } else {
                set value [dict get $values $key]
            }
            append line [format " %10.4g" $value]
        }
        lappend lines $line
    }

    # margin at the crossings
    set crossings [dict get $result crossings]
    if {[dict size $crossings]} {
        lassign [gimsize::opamp::least_margin {} $crossings] least where
        lappend lines "" [format "phase margin at %d crossings, aim %g: least %.2f deg at %s" [dict size $crossings] \
            [gimsize::opamp::margin_aim $spec 1] $least [gimsize::opamp::place $where]]
        set header [format "%-22s %10s %10s %10s" crossing "gain (dB)" "UGF (MHz)" "pm (deg)"]
        lappend lines $header [string repeat - [string length $header]]
        dict for {name op} $crossings {
            set figures [dict get $op figures]
            lappend lines [format "%-22s %10.2f %10.2f %10.2f" $name [dict get $figures gain_db] [dict get $figures ugf_mhz] [dict get $figures pm_deg]]
        }
    }
    if {[llength $misses]} {
        lappend lines "" "not met:"
        foreach miss $misses {
            lappend lines [miss_line $miss]
        }
    }
    return [join $lines \n]
}

# the supply row, or the block's budget where it has no row
proc gimsize::sizing::supply_text {spec} {
    if {![dict exists $spec rows supply] && [dict exists $spec supply_budget]} {
        return "<= [format %g [expr {[dict get $spec supply_budget] * 1e6}]] budget"
    }
    return [limit_text $spec supply]
}

proc gimsize::sizing::limit_text {spec figure} {
    if {![dict exists $spec rows $figure]} {
        return ""
    }
    set row [dict get $spec rows $figure]
    set parts {}
    if {[dict exists $row min]} {
        lappend parts ">= [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "<= [dict get $row max]"
    }
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        lappend parts (stretch)
    }
    return [join $parts " "]
}

# Check

# Sizes the block again and compares with its schematic: a list of differences, empty when every W and
# L is within TOLERANCE and every ng equal.
proc gimsize::check {spec_path args} {
    set options [dict merge [dict create -tolerance 0.01 -schematic ""] $args]
    set sizing [gimsize::size $spec_path {*}[dict remove $options -tolerance -schematic] -write 0]
    set spec [dict get $sizing spec]
    set tolerance [dict get $options -tolerance]
    if {[dict get $spec topology] eq "autozero"} {
        set differences [gimsize::check [gimsize::sizing::project_path [dict get $spec buffer]] -tolerance $tolerance \
            {*}[dict remove $options -tolerance -schematic]]
        dict for {cell wanted} [dict get $sizing cells] {
            set schematic [gimsize::sizing::project_path [gimsize::amplifier::schematic_of $spec $cell]]
            lappend differences {*}[gimsize::sizing::compare $schematic $wanted $tolerance]
        }
        return $differences
    }
    set schematic [dict get $options -schematic]
    if {$schematic eq ""} {
        set schematic [gimsize::sizing::project_path [dict get $spec schematic]]
    }
    return [gimsize::sizing::compare $schematic [gimsize::sizing::instances [dict get $sizing sizes]] $tolerance]
}

# differences of a schematic from the instances that a sizing wants
proc gimsize::sizing::compare {schematic instances tolerance} {
    set drawn [gimsize::xschem::instance_sizes $schematic]
    set differences {}
    dict for {name wanted} $instances {
        if {![dict exists $drawn $name]} {
            lappend differences "$name: not in $schematic"
            continue
        }
        dict for {key value} $wanted {
            if {![dict exists $drawn $name $key]} {
                lappend differences "$name: no $key in $schematic"
                continue
            }
            set have [dict get $drawn $name $key]
            if {$key eq "ng"} {
                if {$have ne $value} {
                    lappend differences "$name: ng $have in the schematic, $value from the sizing"
                }
                continue
            }
            if {[catch {gimsize::spec::number $have} drawn_value]} {
                lappend differences "$name: $key '$have' in the schematic is no number"
                continue
            }
            set sized [gimsize::spec::number $value]
            if {abs($drawn_value - $sized) > $tolerance * abs($sized)} {
                lappend differences [format "%s: %s %s in the schematic, %s from the sizing (%+.1f%%)" \
                    $name $key $have $value [expr {100 * ($drawn_value / $sized - 1)}]]
            }
        }
    }
    return $differences
}
