# Tests of gimsize/xschem.tcl: sizes files, instance attributes of schematics, writing sizes and the menu.
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
configure -tmpdir [file join $root build test gimsize_write] {*}$argv
file delete -force [temporaryDirectory]
file mkdir [temporaryDirectory]
lappend auto_path $root
package require gimsize

set design [file join $root tests cases write_opamp.sch]
if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
    set pdk_root $env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}

# Root writes into a folder without write permission, so as root the unwritable case uses a schematic
# under a folder that does not exist.
testConstraint root [expr {[exec id -u] == 0}]

proc contents {file} {
    set channel [open $file r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc put {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $file
}

# a fresh folder NAME in the temporary folder
proc folder {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# a copy of the opamp schematic, under its own name, in a fresh folder
proc copy_schematic {name} {
    global design
    set copy [file join [folder $name] two_stage_opamp.sch]
    file copy $design $copy
    return $copy
}

proc sizes_file {name text} {
    return [put [file join [temporaryDirectory] sizes $name.sizes] $text]
}

# error code and message of SCRIPT, run in the caller
proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    if {$code != 1} {
        return [list $code $message]
    }
    return [list [dict get $options -errorcode] $message]
}

# Lines that differ between two files, as instance, attribute, old and new value, where the instance is
# the one whose C record is the nearest above. A difference outside an attribute line is "other".
proc changes {before after} {
    set old [split [contents $before] \n]
    set new [split [contents $after] \n]
    if {[llength $old] != [llength $new]} {
        return [list other "[llength $old] lines, then [llength $new]"]
    }
    set result {}
    set instance ""
    foreach line $old line_new $new {
        regexp {^C \{[^\}]*\} \S+ \S+ \S+ \S+ \{name=(\S+)} $line -> instance
        if {$line eq $line_new} {
            continue
        }
        if {[regexp {^(\w+)=(.*)$} $line -> attribute value]
            && [regexp {^(\w+)=(.*)$} $line_new -> attribute_new value_new] && $attribute eq $attribute_new} {
            lappend result [list $instance $attribute $value $value_new]
        } else {
            lappend result [list other $line $line_new]
        }
    }
    return $result
}

# instance and attribute of every value of a sizes file that a schematic does not hold
proc mismatches {sizes schematic} {
    set written [gimsize::xschem::instance_sizes $schematic]
    set result {}
    dict for {name values} [dict get [gimsize::xschem::read_sizes $sizes] instances] {
        dict for {attribute value} $values {
            if {![dict exists $written $name $attribute] || [dict get $written $name $attribute] ne $value} {
                lappend result $name $attribute
            }
        }
    }
    return $result
}

# xschem in batch with the project's xschemrc, a home folder of its own and the kit
proc run_xschem {name arguments} {
    global root pdk_root
    set home [file join [temporaryDirectory] $name home]
    file mkdir [file join $home .xschem]
    return [exec env HOME=$home PDK=ihp-sg13g2 PDK_ROOT=$pdk_root \
        xschem -q -x --rcfile [file join $root xschemrc] {*}$arguments 2>@1]
}

# w, l and ng of one device line of a netlist
proc netlist_sizes {netlist device} {
    set line [lsearch -inline -regexp [split [contents $netlist] \n] "^$device "]
    set result {}
    foreach attribute {w l ng} {
        if {[regexp "\\s$attribute=(\\S+)" $line -> value]} {
            lappend result $attribute $value
        }
    }
    return $result
}

# the report of a menu script as a dict
proc menu_run {name script variables} {
    set report [file join [temporaryDirectory] $name report.txt]
    file delete $report
    set setup [list [list set menu_report $report]]
    dict for {variable value} $variables {
        lappend setup [list set $variable $value]
    }
    run_xschem $name [list --tcl [join $setup "; "] --script $script]
    if {![file exists $report]} {
        return {error {no report}}
    }
    return [string map {\n " "} [contents $report]]
}

# sizes file

test sizes-read {a sizes file gives its block, schematic and instances in order} -body {
    set sizes [gimsize::xschem::read_sizes [file join $cases write_opamp.sizes]]
    list [dict get $sizes block] [dict get $sizes schematic] [dict keys [dict get $sizes instances]] \
        [dict get $sizes instances MB1] [dict get $sizes instances RZ]
} -result {two_stage_opamp design/two_stage_opamp.sch {MB1 MP1 MP2 MP5 MN7 RZ C1} {w 5u l 2.5u ng 1} {w 1.5u l 12.5u}}

test sizes-comments {comments, blank lines and a comment after a line are skipped} -body {
    set path [sizes_file comments "# header\n\nblock two_stage_opamp\ninstance MB1 w=5u   # wider\n\nend\n# trailer\n"]
    dict get [gimsize::xschem::read_sizes $path] instances
} -result {MB1 {w 5u}}

test sizes-plain-number {a plain number is taken as it is written} -body {
    set path [sizes_file plain "block two_stage_opamp\ninstance MB1 w=5e-6 l=2.5 ng=4\nend\n"]
    dict get [gimsize::xschem::read_sizes $path] instances MB1
} -result {w 5e-6 l 2.5 ng 4}

test sizes-missing {a missing sizes file is an error that names it} -body {
    set path [file join [temporaryDirectory] sizes none.sizes]
    failure {gimsize::xschem::read_sizes $path}
} -match glob -result {{GIMSIZE SIZES} {sizes file */none.sizes is missing}}

test sizes-truncated {a sizes file without its end line is cut short} -body {
    set path [file join $cases write_truncated.sizes]
    lassign [failure {gimsize::xschem::read_sizes $path}] code message
    list $code [expr {$message eq "$path:6: no end line: the file is cut short"}]
} -result {{GIMSIZE SIZES} 1}

test sizes-errors {every malformed sizes file is refused with its file and line} -body {
    set results {}
    foreach {name text} {
        unknown "block two_stage_opamp\nsize MB1 w=5u\nend\n"
        no_block "schematic design/two_stage_opamp.sch\nend\n"
        late_block "instance MB1 w=5u\nblock two_stage_opamp\nend\n"
        second_block "block two_stage_opamp\nblock two_stage_opamp\nend\n"
        twice "block two_stage_opamp\ninstance MB1 w=5u\ninstance MB1 l=2u\nend\n"
        attribute_twice "block two_stage_opamp\ninstance MB1 w=5u w=6u\nend\n"
        no_attribute "block two_stage_opamp\ninstance MB1\nend\n"
        no_equals "block two_stage_opamp\ninstance MB1 w\nend\n"
        unit "block two_stage_opamp\ninstance MB1 w=5um\nend\n"
        word "block two_stage_opamp\ninstance MB1 l=long\nend\n"
        empty "block two_stage_opamp\ninstance MB1 l=\nend\n"
        negative "block two_stage_opamp\ninstance MB1 w=-5u\nend\n"
        zero "block two_stage_opamp\ninstance MB1 w=0u\nend\n"
        fingers "block two_stage_opamp\ninstance MB1 ng=2.5\nend\n"
        finger_unit "block two_stage_opamp\ninstance MB1 ng=2u\nend\n"
        after_end "block two_stage_opamp\nend\ninstance MB1 w=5u\n"
        end_words "block two_stage_opamp\nend now\n"
    } {
        set path [sizes_file $name $text]
        lassign [failure {gimsize::xschem::read_sizes $path}] code message
        lappend results $name $code [string map [list $path PATH] $message]
    }
    join $results \n
} -result [join {
    unknown {GIMSIZE SIZES} {PATH:2: unknown line 'size'}
    no_block {GIMSIZE SIZES} {PATH:3: no block line}
    late_block {GIMSIZE SIZES} {PATH:1: instance before the block line}
    second_block {GIMSIZE SIZES} {PATH:2: second block line}
    twice {GIMSIZE SIZES} {PATH:3: instance MB1 is given twice}
    attribute_twice {GIMSIZE SIZES} {PATH:2: instance MB1 gives w twice}
    no_attribute {GIMSIZE SIZES} {PATH:2: give an instance as: instance NAME w=4u l=2u ...}
    no_equals {GIMSIZE SIZES} {PATH:2: 'w' of instance MB1 is no attribute=value}
    unit {GIMSIZE SIZES} {PATH:2: MB1 w='5um' is no number (give um with a 'u' suffix, as 4u)}
    word {GIMSIZE SIZES} {PATH:2: MB1 l='long' is no number (give um with a 'u' suffix, as 4u)}
    empty {GIMSIZE SIZES} {PATH:2: MB1 l='' is no number (give um with a 'u' suffix, as 4u)}
    negative {GIMSIZE SIZES} {PATH:2: MB1 w='-5u' is no number (give um with a 'u' suffix, as 4u)}
    zero {GIMSIZE SIZES} {PATH:2: MB1 w=0u is not positive}
    fingers {GIMSIZE SIZES} {PATH:2: MB1 ng=2.5 is no whole number of gate fingers}
    finger_unit {GIMSIZE SIZES} {PATH:2: MB1 ng=2u is no whole number of gate fingers}
    after_end {GIMSIZE SIZES} {PATH:3: 'instance' after the end line}
    end_words {GIMSIZE SIZES} {PATH:2: the end line holds nothing else}
} \n]

# instance attributes

test instances-opamp {the attributes of the opamp's devices, names excluded} -body {
    set sizes [gimsize::xschem::instance_sizes $design]
    list [dict get $sizes MB1] [dict get $sizes MP1] [dict get $sizes RZ] [dict get $sizes C1] \
        [dict get $sizes p_OUT] [llength [lsearch -all -regexp [dict keys $sizes] {^M}]]
} -result {{l 2u w 4u ng 2 m 1 model sg13_hv_nmos spiceprefix X} {l 2u w 160u ng 16 m 1 model sg13_hv_pmos spiceprefix X} {w 1u l 15.5u model rppd body VSS spiceprefix X b 0 m 1} {model cap_cmim w 17.5u l 17.5u m 1 spiceprefix X} {lab OUT} 22}

test instances-quoted {quoted, braced and escaped values, spaces around '=', and no instance in a text} -body {
    gimsize::xschem::instance_sizes [file join $cases write_quoted.sch]
} -result {M1 {w 2u l 0.5u ng 1 model sg13_hv_nmos note {keeps {braces} and spaces} spiceprefix X} p1 {sig_type std_logic lab D}}

test instances-embedded {instances inside an embedded symbol belong to the symbol} -body {
    set text [contents $design]
    append text "C {inner.sym} 0 0 0 0 {name=MB9 w=1u embed=true}\n\[\nv {xschem version=3.4.7 file_version=1.2}\n"
    append text "C {x.sym} 0 0 0 0 {name=MB1 w=99u}\n\]\n"
    set path [put [file join [temporaryDirectory] embedded two_stage_opamp.sch] $text]
    set sizes [gimsize::xschem::instance_sizes $path]
    list [dict get $sizes MB1 w] [dict get $sizes MB9 w]
} -result {4u 1u}

test instances-garbled {a schematic with unbalanced braces or without its version line is refused} -body {
    set text [contents $design]
    set open [put [file join [temporaryDirectory] garbled open.sch] [string map {"name=p_VSS lab=VSS\}" "name=p_VSS lab=VSS"} $text]]
    regsub {\{lab=IBIAS\}} $text "\{lab=IBIAS\}\}" stray
    set close [put [file join [temporaryDirectory] garbled close.sch] $stray]
    set version [put [file join [temporaryDirectory] garbled version.sch] [string range $text [string first \n $text]+1 end]]
    set results {}
    foreach path [list $open $close $version] {
        lassign [failure {gimsize::xschem::instance_sizes $path}] code message
        lappend results "[join $code]: [string map [list $path PATH] $message]"
    }
    join $results \n
} -result [join [list \
    "GIMSIZE XSCHEM: PATH:428: unbalanced braces: this '\{' is never closed" \
    "GIMSIZE XSCHEM: PATH:16: unbalanced braces: '\}' without '\{'" \
    "GIMSIZE XSCHEM: PATH is no xschem schematic: its first line is not 'v \{xschem version=...\}'" \
] \n]

test instances-missing {a missing schematic is an error} -body {
    failure {gimsize::xschem::instance_sizes [file join [temporaryDirectory] none.sch]}
} -match glob -result {{GIMSIZE XSCHEM} {schematic */none.sch is missing}}

# writing

test write-changed {a write returns the instances whose values changed, in the order of the sizes file} -body {
    set copy [copy_schematic changed]
    gimsize::xschem::write [file join $cases write_opamp.sizes] $copy
} -result {MB1 MP1 MP2 MP5 RZ C1}

test write-bytes {only the named values change and every other byte stays} -body {
    set copy [copy_schematic bytes]
    gimsize::xschem::write [file join $cases write_opamp.sizes] $copy
    join [changes $design $copy] \n
} -result [join {
    {MB1 l 2u 2.5u}
    {MB1 w 4u 5u}
    {MB1 ng 2 1}
    {MP5 w 60u 40u}
    {MP1 l 2u 1.5u}
    {MP1 w 160u 120u}
    {MP1 ng 16 12}
    {MP2 l 2u 1.5u}
    {MP2 w 160u 120u}
    {MP2 ng 16 12}
    {RZ w 1u 1.5u}
    {RZ l 15.5u 12.5u}
    {C1 w 17.5u 20u}
    {C1 l 17.5u 20u}
} \n]

test write-read-back {the written schematic reads back with the sizes of the sizes file} -body {
    set copy [copy_schematic read_back]
    gimsize::xschem::write [file join $cases write_opamp.sizes] $copy
    mismatches [file join $cases write_opamp.sizes] $copy
} -result {}

test write-again {writing the same sizes again changes nothing} -body {
    set copy [copy_schematic again]
    gimsize::xschem::write [file join $cases write_opamp.sizes] $copy
    set before [contents $copy]
    list [gimsize::xschem::write [file join $cases write_opamp.sizes] $copy] [expr {[contents $copy] eq $before}]
} -result {{} 1}

test write-quoted {a quoted or braced value keeps its quotes or braces} -body {
    set copy [file join [folder quoted] write_quoted.sch]
    file copy [file join $cases write_quoted.sch] $copy
    set changed [gimsize::xschem::write [file join $cases write_quoted.sizes] $copy]
    set lines [split [contents $copy] \n]
    set original [split [contents [file join $cases write_quoted.sch]] \n]
    list $changed [lindex $lines 7] [expr {[lreplace $lines 7 7] eq [lreplace $original 7 7]}]
} -result [list M1 "C \{sg13g2_pr/sg13_hv_nmos.sym\} 0 0 0 0 \{name=M1 w=\"3u\" l=\\\{0.45u\\\} ng = 2" 1]

test write-default-schematic {without a schematic the sizes file's own one is written, under the project root} -body {
    set project [folder project]
    file mkdir [file join $project design]
    file copy $design [file join $project design two_stage_opamp.sch]
    set saved $gimsize::root
    set gimsize::root $project
    try {
        set changed [gimsize::xschem::write [file join $cases write_opamp.sizes]]
    } finally {
        set gimsize::root $saved
    }
    list $changed [llength [changes $design [file join $project design two_stage_opamp.sch]]]
} -result {{MB1 MP1 MP2 MP5 RZ C1} 14}

test write-clean {a write leaves no temporary file and keeps the permissions} -body {
    set copy [copy_schematic clean]
    file attributes $copy -permissions 0640
    gimsize::xschem::write [file join $cases write_opamp.sizes] $copy
    list [glob -tails -directory [file dirname $copy] *] [file attributes $copy -permissions]
} -result {two_stage_opamp.sch 00640}

# refused writes, each leaving the schematic as it was

proc refused {name sizes {edit {}}} {
    set copy [copy_schematic $name]
    if {$edit ne ""} {
        put $copy [string map $edit [contents $copy]]
    }
    set before [contents $copy]
    lassign [failure {gimsize::xschem::write $sizes $copy}] code message
    list $code [string map [list $copy COPY $sizes SIZES] $message] [expr {[contents $copy] eq $before}] \
        [glob -tails -directory [file dirname $copy] *]
}

test write-missing-instance {an instance that the schematic lacks is refused} -body {
    refused missing_instance [file join $cases write_missing_instance.sizes]
} -result {{GIMSIZE XSCHEM} {instance MP9 of SIZES is not in COPY} 1 two_stage_opamp.sch}

test write-missing-attribute {an attribute that the instance lacks is never added} -body {
    refused missing_attribute [file join $cases write_missing_attribute.sizes]
} -result {{GIMSIZE XSCHEM} {instance RZ on line 360 of COPY has no attribute ng (attributes are never added)} 1 two_stage_opamp.sch}

test write-garbled {a garbled schematic is refused} -body {
    lassign [refused garbled [file join $cases write_opamp.sizes] {"name=p_VSS lab=VSS\}" "name=p_VSS lab=VSS"}] \
        code message same files
    list $code [expr {$message eq "COPY:428: unbalanced braces: this '\{' is never closed"}] $same $files
} -result {{GIMSIZE XSCHEM} 1 1 two_stage_opamp.sch}

test write-no-version {a schematic without its version line is refused} -body {
    refused no_version [file join $cases write_opamp.sizes] {"v {xschem version=3.4.7 file_version=1.2}\n" ""}
} -result {{GIMSIZE XSCHEM} {COPY is no xschem schematic: its first line is not 'v {xschem version=...}'} 1 two_stage_opamp.sch}

test write-other-block {sizes for another block are refused} -body {
    refused other_block [file join $cases write_other_block.sizes]
} -result {{GIMSIZE XSCHEM} {SIZES holds sizes for block autozero_amp, not for two_stage_opamp of COPY} 1 two_stage_opamp.sch}

test write-truncated {a truncated sizes file is refused} -body {
    refused truncated [file join $cases write_truncated.sizes]
} -result {{GIMSIZE SIZES} {SIZES:6: no end line: the file is cut short} 1 two_stage_opamp.sch}

test write-unwritable {a schematic in a folder without write permission is refused} -constraints {!root} -body {
    set copy [copy_schematic unwritable]
    set folder [file dirname $copy]
    set before [contents $copy]
    file attributes $folder -permissions 0555
    try {
        lassign [failure {gimsize::xschem::write [file join $cases write_opamp.sizes] $copy}] code message
    } finally {
        file attributes $folder -permissions 0755
    }
    list $code [string match "cannot write $copy: *" $message] [expr {[contents $copy] eq $before}] \
        [glob -tails -directory $folder *]
} -result {{GIMSIZE XSCHEM} 1 1 two_stage_opamp.sch}

test write-unwritable-root {as root, a schematic under a missing folder is refused and nothing is made} -constraints {root} -body {
    set folder [file join [folder unwritable] missing]
    set path [file join $folder two_stage_opamp.sch]
    lassign [failure {gimsize::xschem::write [file join $cases write_opamp.sizes] $path}] code message
    list $code [expr {$message eq "schematic $path is missing"}] [file exists $folder]
} -result {{GIMSIZE XSCHEM} 1 0}

# xschem reads the written schematic

test write-netlist {xschem netlists the written copy with the new sizes} -body {
    set copy [copy_schematic netlist]
    gimsize::xschem::write [file join $cases write_opamp.sizes] $copy
    set output [file join [temporaryDirectory] netlist spice]
    file mkdir $output
    run_xschem netlist [list -n -s --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $output -N two_stage_opamp.spice $copy]
    set netlist [file join $output two_stage_opamp.spice]
    lmap device {XMB1 XMP1 XMP2 XMP5 XMN7 XRZ XC1 XMB2} {
        list $device [netlist_sizes $netlist $device]
    }
} -result {{XMB1 {w 5u l 2.5u ng 1}} {XMP1 {w 120u l 1.5u ng 12}} {XMP2 {w 120u l 1.5u ng 12}} {XMP5 {w 40u l 2u ng 6}} {XMN7 {w 12u l 0.5u ng 2}} {XRZ {w 1.5u l 12.5u}} {XC1 {w 20u l 20u}} {XMB2 {w 4u l 2u ng 2}}}

# xschem menu

test menu-outside-xschem {the menu entry outside xschem is an error} -body {
    failure {gimsize::xschem::menu_size}
} -result {{GIMSIZE XSCHEM} {menu_size runs inside xschem only}}

test menu-stub-sizer {the menu with a stand-in sizer sizes the open schematic from its spec and reloads it, and in batch the rc loads no gimsize} -body {
    set copy [copy_schematic menu_stub]
    set project [folder menu_stub_root]
    put [file join $project specs two_stage_opamp.tcl] ""
    set report [menu_run menu_stub [file join $cases write_menu_stub.tcl] [dict create menu_copy $copy \
        menu_root $project menu_sizes [file join $cases write_opamp.sizes] menu_modified 0]]
    list [dict get $report menu] [dict get $report loaded] [dict get $report result] [dict get $report shown] \
        [expr {[dict get $report specs] eq [file join $project specs two_stage_opamp.tcl]}] \
        [llength [changes $design $copy]]
} -match glob -result {1 0 {schematic */menu_stub/two_stage_opamp.sch sizes */write_opamp.sizes changed {MB1 MP1 MP2 MP5 RZ C1}} 5u 1 14}

test menu-entry {the rc's menu entry, run as in the GUI, shows an error in an alert} -body {
    set copy [copy_schematic menu_entry]
    set project [folder menu_entry_root]
    set report [menu_run menu_entry [file join $cases write_menu_entry.tcl] \
        [dict create menu_copy $copy menu_root $project]]
    if {[dict exists $report error]} {
        return [list error [dict get $report error]]
    }
    list [dict get $report calls] [string map [list $project ROOT] [dict get $report alerts]] \
        [expr {[contents $copy] eq [contents $design]}]
} -result {{{.menubar insert Netlist cascade -label} {menu .menubar.gimsize -tearoff 0} {.menubar.gimsize add command -label {Size from specification}}} {{gimsize: no specification for two_stage_opamp: ROOT/specs/two_stage_opamp.tcl is missing}} 1}

test menu-stub-no-spec {a block without a spec is an error in batch and the schematic stays} -body {
    set copy [copy_schematic menu_no_spec]
    set project [folder menu_no_spec_root]
    set report [menu_run menu_no_spec [file join $cases write_menu_stub.tcl] [dict create menu_copy $copy \
        menu_root $project menu_sizes [file join $cases write_opamp.sizes] menu_modified 0]]
    list [string map [list $project ROOT] [dict get $report error]] [dict get $report specs] \
        [expr {[contents $copy] eq [contents $design]}]
} -result {{no specification for two_stage_opamp: ROOT/specs/two_stage_opamp.tcl is missing} {} 1}

test menu-stub-modified {a schematic with unsaved changes is not sized} -body {
    set copy [copy_schematic menu_modified]
    set project [folder menu_modified_root]
    put [file join $project specs two_stage_opamp.tcl] ""
    set report [menu_run menu_modified [file join $cases write_menu_stub.tcl] [dict create menu_copy $copy \
        menu_root $project menu_sizes [file join $cases write_opamp.sizes] menu_modified 1]]
    list [string map [list $copy COPY] [dict get $report error]] [dict get $report specs] \
        [expr {[contents $copy] eq [contents $design]}]
} -result {{COPY has unsaved changes: save it before sizing} {} 1}

test menu-sizer {the menu sizes a copy of the opamp with gimsize::size and xschem saves the new sizes} -body {
    set copy [copy_schematic menu]
    set report [menu_run menu [file join $cases write_menu.tcl] [dict create menu_copy $copy]]
    if {[dict exists $report error]} {
        return [list error [dict get $report error]]
    }
    set sizes [gimsize::xschem::read_sizes [dict get $report result sizes]]
    list [dict get $report menu] [dict get $report loaded] [dict get $sizes block] \
        [expr {[dict size [dict get $sizes instances]] > 0}] [mismatches [dict get $report result sizes] $copy]
} -result {1 0 two_stage_opamp 1 {}}

# empty the temporary folder
foreach folder [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $folder
}
cleanupTests
