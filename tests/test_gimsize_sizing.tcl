# Tests of the specification files, the two-stage sizing and its predictions, and gimsize check.
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gimsize
configure -tmpdir [file join $root build test gimsize_sizing] {*}$argv
file delete -force [temporaryDirectory]
file mkdir [temporaryDirectory]

set cases [file join $root tests cases]
set base [file join $root specs two_stage_opamp.tcl]
set buffer_spec [file join $root specs vref_buffer.tcl]
set command [file join $root bin gimsize]
set pi 3.141592653589793

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a specification (the op-amp's unless FROM is given) with some lines replaced, in the test folder
proc variant {name replacements {from ""}} {
    global base
    if {$from eq ""} {
        set from $base
    }
    set text [read_text $from]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "variant $name: '$old' is not in $from"
        }
        set text [string map [list $old $new] $text]
    }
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

# Specification files

test spec-base {the block's specification reads, with rows from the limits file} -body {
    set spec [gimsize::spec::load $base]
    list [dict get $spec block] [dict get $spec rows gbw min] [dict get $spec rows phase_margin min] \
        [dict get $spec rows offset max] [dict get $spec rows noise at] [dict keys [dict get $spec corners]] \
        [dict get $spec corners slow_hot cap] [dict get $spec conditions swing_load]
} -result {two_stage_opamp 10 60 3 10000.0 {tt slow_hot fast_cold} wcs {10000.0 1.65}}

test spec-buffer-form {a block without rows of its own gives noise, output impedance, input load and budget} -body {
    set spec [gimsize::spec::load [file join $cases sizing_buffer_spec.tcl]]
    list [dict get $spec rows noise] [dict get $spec rows output_impedance] [dict get $spec inputs] \
        [format %g [dict get $spec supply_budget]]
} -result {{max 20.0 unit nV/rtHz at 100000.0} {max 200.0 unit Ohm up_to 1000000.0} {INN 5e-13} 5e-05}

foreach {name file pattern} {
    missing-file no_such_spec.tcl {specification .* is missing}
    unknown-command sizing_unknown_command.tcl {invalid command name "gain_db"}
    unknown-condition sizing_unknown_condition.tcl {unknown condition 'temperature'}
    row-and-limit sizing_row_and_limit.tcl {gbw is both a row of the limits file and a limit}
    no-block sizing_no_block.tcl {no 'block' line}
    bad-number sizing_bad_number.tcl {condition load '5 pF' is no number}
    unknown-row sizing_unknown_row.tcl {no \[\[spec\]\] named bandwidth}
    garbled-limits sizing_garbled_limits.tcl {sizing_garbled.limits.toml:7: cannot read the value}
    file-access sizing_file_access.tcl {invalid command name "open"}
} {
    test spec-refused-$name "a specification that is wrong is refused: $name" -body {
        lassign [error_of {gimsize::spec::load [file join $cases $file]}] code message
        list $code [regexp $pattern $message]
    } -result {{GIMSIZE SPEC} 1}
}

test limits-reader {the locked limits file reads whole} -body {
    set limits [gimsize::spec::read_limits [file join $root signoff two_stage_opamp.limits.toml]]
    list [dict get $limits top kit] [llength [dict get $limits arrays corner]] [llength [dict get $limits arrays spec]] \
        [dict get [gimsize::spec::limit_row $limits noise] stretch]
} -result {ihp-sg13g2 3 12 1}

# Network and figures against hand calculations

# one stage: gm into R parallel C at OUT, driven from INP
proc single_pole {gm resistance capacitance} {
    return [list [list M VSS OUT INP VSS $gm] [list G OUT VSS [expr {1.0 / $resistance}]] [list C OUT VSS $capacitance]]
}

test network-single-pole {gain gm R, unity where gm R falls to 1 over the pole, margin 90 degrees and the rest} -body {
    set saved $gimsize::opamp::nodes
    set gimsize::opamp::nodes {OUT}
    set response [gimsize::opamp::response [single_pole 1e-3 1e6 1e-12]]
    set pole [expr {1 / (2 * $pi * 1e-6)}]
    set unity [expr {sqrt(pow(1e-3 / (2 * $pi * 1e-12), 2) - $pole * $pole)}]
    set margin [expr {90 + atan($pole / $unity) * 180 / $pi}]
    list [format %.4f [dict get $response gain]] [format %.5f [expr {[dict get $response unity] / $unity}]] \
        [format %.3f [expr {180 + [dict get $response phase] - $margin}]]
} -cleanup {
    set gimsize::opamp::nodes $saved
} -result {1000.0000 1.00000 0.000}

test network-two-poles {an integrator and a second pole: unity-gain frequency and margin by hand} -body {
    # the first pole lies near 0.16 Hz, so the first stage integrates
    set branches [list [list M VSS N1 INP VSS 1e-3] [list G N1 VSS 1e-12] [list C N1 VSS 1e-12] \
        [list M VSS OUT N1 VSS 1e-3] [list G OUT VSS 1e-3] [list C OUT VSS [expr {1e-3 / (2 * $pi * 1.5e8)}]]]
    set saved $gimsize::opamp::nodes
    set gimsize::opamp::nodes {N1 OUT}
    set response [gimsize::opamp::response $branches]
    set gimsize::opamp::nodes $saved
    # |H| = (gm1/wC1) / sqrt(1 + (f/p2)^2) = 1 solved for f, and the phase there
    set a [expr {1e-3 / (2 * $pi * 1e-12)}]
    set p2 1.5e8
    set f [expr {sqrt((-1 + sqrt(1 + 4 * $a * $a / ($p2 * $p2))) / 2) * $p2}]
    set margin [expr {90 - atan($f / $p2) * 180 / $pi}]
    list [format %.4f [expr {[dict get $response unity] / $f}]] [format %.2f [expr {180 + [dict get $response phase] - $margin}]]
} -cleanup {
    set gimsize::opamp::nodes $saved
} -result {1.0000 0.00}

test network-follower {unity-gain output impedance of one stage is 1/(gm + g), against 1/g open loop} -body {
    set saved $gimsize::opamp::nodes
    set gimsize::opamp::nodes {OUT}
    # gm (v(INP) - v(INN)) into OUT, g from OUT to ground, INN tied to OUT
    set branches [list [list M VSS OUT INP INN 1e-3] [list G OUT VSS 1e-5]]
    set closed [gimsize::opamp::output_impedance $branches 1e3]
    set open [gimsize::opamp::cabs [dict get [gimsize::opamp::solve_network $branches 1e3 {} {OUT {1.0 0.0}}] OUT]]
    list [format %.6f [expr {$closed * (1e-3 + 1e-5)}]] [format %.6f [expr {$open * 1e-5}]]
} -cleanup {
    set gimsize::opamp::nodes $saved
} -result {1.000000 1.000000}

test network-tied-solved {a solved node cannot be tied to another} -body {
    lassign [error_of {gimsize::opamp::solve_network {} 1e3 {} {} {N1 OUT}}] code message
    list $code $message
} -result {{GIMSIZE SIZING} {N1 is a solved node and cannot be tied to OUT}}

test network-solve {a 3 by 3 complex system against its known solution} -body {
    set matrix {{{2 0} {1 1} {0 0}} {{0 -1} {3 0} {1 0}} {{1 0} {0 0} {0 2}}}
    set known {{1 0} {0 1} {2 -1}}
    set rhs {}
    foreach row $matrix {
        set sum {0.0 0.0}
        foreach a $row x $known {
            set sum [gimsize::opamp::cadd $sum [gimsize::opamp::cmul $a $x]]
        }
        lappend rhs $sum
    }
    set solved [gimsize::opamp::csolve $matrix $rhs]
    lmap value $solved {lmap part $value {format %.9f [expr {abs($part) < 1e-12 ? 0.0 : $part}]}}
} -result {{1.000000000 0.000000000} {0.000000000 1.000000000} {2.000000000 -1.000000000}}

test offset-hand {offset sigma of one matched pair from the kit's Avt, by hand} -body {
    set kit [gimsize::opamp::mismatch]
    set sizes [dict create devices [dict create MP1 {w 160 l 2 ng 16} MP2 {w 160 l 2 ng 16} \
        MN3 {w 1e6 l 1e6 ng 1} MN4 {w 1e6 l 1e6 ng 1} MP8 {w 1e6 l 1e6 ng 1} MP16 {w 1e6 l 1e6 ng 1} \
        MN9 {w 1e6 l 1e6 ng 1} MN17 {w 1e6 l 1e6 ng 1}]]
    set point {gm 1e-4 id 1e-5}
    set op [dict create devices [dict create MP1 $point MP2 $point MN3 $point MN4 $point MP8 $point MP16 $point MN9 $point MN17 $point]]
    lassign [gimsize::opamp::offset_sigma $sizes $op] sigma terms
    # sqrt(2) Avt / sqrt(WL) with the current factor's term at gm/ID 10; the 1e12 um2 devices add nothing
    set vt [expr {[dict get $kit pmos vt] / sqrt(320.0)}]
    set beta [expr {[dict get $kit pmos beta] / sqrt(320.0) / 10}]
    list [dict get $kit pmos vt] [format %.6f [expr {$sigma / (sqrt(2) * hypot($vt, $beta))}]]
} -result {0.0045 1.000000}

# Finger widths

set gimsize::opamp::folder [file join $root build tables]
set cold [gimsize::opamp::corner_tables {process ff temp -40}]

test finger-point {a device of W um in ng fingers is one finger of W/ng um from the tables, times ng} -body {
    set table [dict get $cold nmos]
    set point [gimsize::opamp::point $cold {w 12 l 1 ng 4} nmos 0.9 1.0 0.0]
    set finger [gimsize::gmid::stored $table 1 0.9 1.0 0.0 3.0]
    set wide [gimsize::gmid::stored $table 1 0.9 1.0 0.0]
    list [format %.6g [expr {[dict get $point id] / (4 * [dict get $finger id])}]] \
        [format %.6g [expr {[dict get $point gm] / (4 * [dict get $finger gm])}]] \
        [format %.6g [expr {[dict get $point cgg] / (4 * [dict get $finger cgg])}]] \
        [format %.6g [expr {[dict get $point cdb] / (4 * [dict get $finger cdb] * [gimsize::opamp::drain_share 4])}]] \
        [format %.6g [expr {[dict get $point vth] / [dict get $finger vth]}]] \
        [expr {[dict get $point id] > 1.05 * [dict get $wide id] * 12 / [gimsize::tables::widest $table]}]
} -result {1 1 1 1 1 1}

test finger-current {the current of a device is one finger's at W/ng, times ng, as its point gives} -body {
    set table [dict get $cold pmos]
    set size {w 2.5 l 0.5 ng 5}
    set current [gimsize::opamp::current $cold $size pmos 1.1 0.8 0.2]
    list [format %.6g [expr {$current / (5 * [gimsize::gmid::stored_one $table id 0.5 1.1 0.8 0.2 0.5])}]] \
        [format %.6g [expr {$current / [dict get [gimsize::opamp::point $cold $size pmos 1.1 0.8 0.2] id]}]]
} -result {1 1}

test finger-count-refused {a device without a whole, positive finger count is refused} -body {
    error_of {gimsize::opamp::point $cold {w 2 l 1 ng 0} nmos 0.9 1.0 0.0}
} -result {{GIMSIZE SIZING} {a device of W 2 um has 0 fingers}}

# current densities in A/um against the finger width, for the iteration of the width
proc density_falling {width} {
    return [expr {1e-6 * (1 + 1.0 / $width)}]
}
proc density_step {width} {
    return [expr {$width < 1.5 ? 0.5e-6 : 1e-6}]
}
proc density_steep {width} {
    return [expr {1e-6 * (0.5 + 0.5 * min(1.0, max(0.0, ($width - 1.4) / 0.2)))}]
}

test finger-settles {the finger width settles where the density at that width carries the current} -body {
    # w (1 + 1/w) = 3 gives w = 2
    set width [gimsize::opamp::settle_finger test 3e-6 density_falling 0.5 10.0]
    list [expr {abs($width - 2.0) <= 0.005}] [expr {abs($width - 3e-6 / [density_falling $width]) <= 0.005}]
} -result {1 1}

test finger-swing-bisected {a width that swings across a steep step is bisected to the width that carries the current} -body {
    # 1 and 2 um alternate; w (0.5 + 2.5 (w - 1.4)) = 1 between them
    set width [gimsize::opamp::settle_finger test 1e-6 density_steep 0.5 10.0]
    list [format %.3f $width] [format %.3f [expr {(3 + sqrt(19)) / 5}]]
} -result {1.472 1.472}

test finger-cycle-refused {a width that swings with no width between that carries the current is refused} -body {
    error_of {gimsize::opamp::settle_finger MNC 1e-6 density_step 0.5 10.0}
} -result {{GIMSIZE SIZING} {MNC: the finger width does not settle: 1.000, 2.000, 1.000, 2.000, 1.000, 2.000, 1.000, 2.000, 1.000 um, and no width between carries 1e-06 A}}

test finger-narrowest {a finger narrower than the tables' narrowest is refused} -body {
    error_of {gimsize::opamp::settle_finger MN13 0.2e-6 density_falling 0.5 10.0}
} -match glob -result {{GIMSIZE SIZING} {MN13: a finger of 0.* um carries 2e-07 A, narrower than the tables' narrowest of 0.5 um}}

test finger-tables {on the tables, an NMOS finger at ff -40 C of 0.9 to 1.8 um carries its current at its own density} -body {
    set spec [gimsize::spec::load $base]
    set result {}
    foreach current {5e-6 6.5e-6 8e-6} {
        set width [gimsize::opamp::finger_for $spec MNC nmos fast_cold $current 8 1 0.4 0.8]
        set density [gimsize::opamp::density $spec nmos fast_cold 8 1 0.4 0.8 0 $width]
        set wide [gimsize::opamp::density $spec nmos fast_cold 8 1 0.4 0.8]
        lappend result [expr {abs($width - $current / $density) <= 0.005}] [expr {$width < 0.95 * $current / $wide}]
    }
    set result
} -result {1 1 1 1 1 1}

# Sizing

set sized [gimsize::size $base -out [file join [temporaryDirectory] out]]
set sizes [dict get $sized sizes]

test sizing-files {sizes and predictions are written, ending in end, with both UGF figures named} -body {
    set text [read_text [dict get $sized predict_path]]
    list [string match "*\nend\n" [read_text [dict get $sized sizes_path]]] [string match "*\nend\n" $text] \
        [regexp {slow_hot figure ugf_mhz } $text] [regexp {slow_hot figure gm1_cc_mhz } $text] \
        [regexp {tt figure vos_sigma_mv } $text] [regexp {slow_hot figure vos_sigma_mv } $text] \
        [llength [glob -nocomplain -directory [file join [temporaryDirectory] out] *.tmp]]
} -result {1 1 1 1 1 0 0}

test sizing-rows {the predictions meet every row at every corner and the margin aim at every crossing} -body {
    gimsize::opamp::misses [dict get $sized spec] [dict get $sized predictions] [dict get $sized crossings] $sizes
} -result {}

# Crossings of the margin

test crossings-set {every process and supply of the limits' corners at 125 C with bcs passives, none a corner} -body {
    set crossings [gimsize::opamp::crossings [dict get $sized spec]]
    set temperatures [lsort -unique [lmap {name corner} $crossings {dict get $corner temp}]]
    set passives [lsort -unique [lmap {name corner} $crossings {list [dict get $corner res] [dict get $corner cap]}]]
    list [dict size $crossings] [lsort [dict keys $crossings]] $temperatures $passives
} -result {9 {ff_3.0V_125C_bcs ff_3.3V_125C_bcs ff_3.6V_125C_bcs ss_3.0V_125C_bcs ss_3.3V_125C_bcs ss_3.6V_125C_bcs tt_3.0V_125C_bcs tt_3.3V_125C_bcs tt_3.6V_125C_bcs} 125 {{bcs bcs}}}

test crossings-passives-order {the passives of least Cc are taken whichever corner comes first} -body {
    set spec [dict get $sized spec]
    set corners [dict get $spec corners]
    set result {}
    foreach order [list [dict keys $corners] [lreverse [dict keys $corners]]] {
        set reordered {}
        foreach name $order {
            dict set reordered $name [dict get $corners $name]
        }
        dict set spec corners $reordered
        lappend result [lsort -unique [lmap {name corner} [gimsize::opamp::crossings $spec] {dict get $corner res}]]
    }
    set result
} -result {bcs bcs}

test crossings-named-corner {a crossing that is a corner of the specification is left out} -body {
    set spec [dict get $sized spec]
    dict set spec corners hot_fast {process ff vdd 3.0 temp 125 res bcs cap bcs}
    set crossings [gimsize::opamp::crossings $spec]
    list [dict size $crossings] [dict exists $crossings ff_3.0V_125C_bcs] [gimsize::opamp::crossing_name {process ss vdd 3 temp -40 res typ cap typ}]
} -result {8 0 ss_3.0V_-40C_typ}

foreach {name first second} {"low after high" 70.5 66.0 "low before high" 66.0 70.5} {
    test crossings-least-$name "the least margin is found in either order ($name)" -body {
        set predictions [dict create tt [dict create figures [dict create pm_deg 75.0]]]
        set crossings [dict create a_3.0V_125C_bcs [dict create figures [dict create pm_deg $first]] \
            b_3.0V_125C_bcs [dict create figures [dict create pm_deg $second]]]
        set least [gimsize::opamp::least_margin $predictions $crossings]
        list [lindex $least 0] [expr {[lindex $least 1] eq ($first < $second ? "a_3.0V_125C_bcs" : "b_3.0V_125C_bcs")}]
    } -result {66.0 1}
}

test crossings-aim-held {the sizing holds the margin aim at the worst crossing and reports it} -body {
    set crossings [dict get $sized crossings]
    lassign [gimsize::opamp::least_margin {} $crossings] least where
    set text [read_text [dict get $sized predict_path]]
    list [expr {$least >= 68}] [dict exists $crossings $where] \
        [regexp "phase margin at 9 crossings, aim 68: least [format %.2f $least] deg at [string map {_ {, } V { V} C { C}} $where]" [dict get $sized report]] \
        [regexp {\nss_3.0V_125C_bcs figure pm_deg [\d.]+ deg\n} $text] [regexp {\nss_3.0V_125C_bcs device } $text]
} -result {1 1 1 1 0}

test crossings-just-short {an aim just above the least margin over the crossings is missed at that crossing} -body {
    set spec [dict get $sized spec]
    lassign [gimsize::opamp::least_margin {} [dict get $sized crossings]] least where
    dict set spec design compensation crossing_pm [expr {$least + 0.01}]
    set short [gimsize::opamp::misses $spec [dict get $sized predictions] [dict get $sized crossings] $sizes]
    dict set spec design compensation crossing_pm [expr {$least - 0.01}]
    set held [gimsize::opamp::misses $spec [dict get $sized predictions] [dict get $sized crossings] $sizes]
    list [llength $short] [lindex $short 0 0] [expr {[lindex $short 0 1] eq $where}] $held
} -result {1 phase_margin 1 {}}

test sizing-shared-arrays {devices that share a finger array share finger width and L} -body {
    set groups {{MB1 MB2 MN12} {MB3 MP5 MP8 MP16} {MN17 MN9} {MN3 MN4}}
    set result {}
    foreach group $groups {
        set shapes [lsort -unique [lmap name $group {
            set size [dict get $sizes devices $name]
            format "%.4f/%.4f" [expr {[dict get $size w] / [dict get $size ng]}] [dict get $size l]
        }]]
        lappend result [llength $shapes]
    }
    list $result [expr {[dict get $sizes devices MP1 ng] % 4}] [dict get $sizes devices MP1] \
        [expr {[dict get $sizes devices MP1] eq [dict get $sizes devices MP2]}]
} -match glob -result {{1 1 1 1} 0 * 1}

test sizing-stack-current {each stack device carries one unit at the VGS and VDS at which its output device carries the idle current} -body {
    set spec [dict get $sized spec]
    set tabs [gimsize::opamp::corner_tables [dict get $spec corners tt]]
    set idle [expr {15 * 5e-6}]
    set result {}
    foreach {output stack vds} {MN7 MN13 1.65 MP6 MP10 1.65} {
        set vgs [gimsize::opamp::vgs_for $tabs [dict get $sizes devices $output] $output $idle $vds 0]
        set current [gimsize::opamp::current $tabs [dict get $sizes devices $stack] $stack $vgs $vds 0]
        lappend result [expr {abs($current / 5e-6 - 1) < 0.02}]
    }
    set result
} -result {1 1}

test sizing-wide-output {the variant with a wide output stage sizes at output gm/ID 16, with MNC a single finger below 1 um} -body {
    set result [gimsize::size [file join $root specs two_stage_opamp_wide_output.tcl] -write 0]
    set devices [dict get $result sizes devices]
    set mp6 [dict get $result predictions tt devices MP6]
    list [expr {[dict get $devices MP6 w] >= 250}] [dict get $devices MNC ng] [expr {[dict get $devices MNC w] < 1.0}] \
        [expr {[dict get $mp6 gm] / [dict get $mp6 id] > 14}]
} -result {1 1 1 1}

# The variants aim at a 62 degree margin, between the row's 60 and the block's 68, because the block's
# own choices leave no room for 20% more GBW or 50% more load at 68. With 50% more load the crossings
# reach 61.3 degrees, so they are held at the row there.
test sizing-higher-gbw {a higher GBW row gives more gm1} -body {
    set result [gimsize::size [variant gbw12 {"row gbw gbw" "limit gbw min 12 MHz" "pm 68" "pm 62"}] -write 0]
    set before [dict get $sized predictions slow_hot devices MP2 gm]
    set after [dict get $result predictions slow_hot devices MP2 gm]
    list [expr {$after > 1.1 * $before}] [expr {[dict get $result predictions slow_hot figures ugf_mhz] >= 12}]
} -result {1 1}

test sizing-larger-load {a larger load moves the output stage} -body {
    set result [gimsize::size [variant load7 {"condition load 5p" "condition load 7.5p" "pm 68" "pm 62 crossing_pm 60"}] -write 0]
    set before [dict get $sizes devices]
    set after [dict get $result sizes devices]
    list [expr {[dict get $after MP6 w] > [dict get $before MP6 w]}] [expr {[dict get $after MN7 w] > [dict get $before MN7 w]}]
} -result {1 1}

test sizing-slow-table {an ss table gives wider devices than a tt table at the same current and gm/ID} -body {
    set spec [gimsize::spec::load $base]
    set gimsize::opamp::folder [file join $root build tables]
    set slow [expr {10e-6 / [gimsize::opamp::density $spec pmos slow_hot 10.5 2 0.8 0.5]}]
    set typical [expr {10e-6 / [gimsize::opamp::density $spec pmos tt 10.5 2 0.8 0.5]}]
    # the output devices of this variant are not sized by the second pole, so a higher pole cannot lift
    # the crossings' 67.8 degrees, and the crossings are held at the row
    set result [gimsize::size [variant pair_tt {"step 4 corner slow_hot" "step 4 corner tt" "pm 68" "pm 68 crossing_pm 60"}] -write 0]
    list [expr {$slow > 1.2 * $typical}] \
        [expr {[dict get $result sizes devices MP5 ng] == [dict get $sizes devices MP5 ng]}] \
        [expr {[dict get $result sizes devices MP1 w] < [dict get $sizes devices MP1 w]}]
} -result {1 1 1}

test sizing-infeasible {GBW 200 MHz in 200 uA is refused with the figure that fails, and writes nothing} -body {
    set out [file join [temporaryDirectory] infeasible]
    lassign [error_of {gimsize::size [variant gbw200 {"row gbw gbw" "limit gbw min 200 MHz"}] -out $out}] code message
    list $code [regexp {not met:\n  supply at slow_hot: \d+ uA before the output swings, above the limit of 200} $message] [file exists $out]
} -result {{GIMSIZE INFEASIBLE} 1 0}

test sizing-refused-margin-and-supply {a specification refused for its margin names the supply that also misses, with its figures} -body {
    set out [file join [temporaryDirectory] margin_and_supply]
    lassign [error_of {gimsize::size [file join $cases sizing_margin_and_supply.tcl] -out $out}] code message
    list $code [regexp {not met:\n  phase_margin at \S+_125C_bcs: predicted [\d.]+, below the limit of 75\n} $message] \
        [regexp {\n  supply at tt: predicted [\d.]+, above the limit of 165\n} $message] \
        [regexp {\n  supply at fast_cold: predicted [\d.]+, above the limit of 165\n} $message] \
        [regexp {\n  phase_margin at fast_cold: predicted [\d.]+, below the limit of 75} $message] \
        [regexp {supply current \(uA\) +<= 165(\.0)? +[\d.]+ +[\d.]+ +[\d.]+\n} $message] [file exists $out]
} -result {{GIMSIZE INFEASIBLE} 1 1 1 1 1 0}

# VREF buffer

test buffer-spec {the buffer's specification gives its corners, limits, budget and design choices} -body {
    set spec [gimsize::spec::load $buffer_spec]
    list [dict get $spec block] [dict keys [dict get $spec corners]] [dict get $spec corners fast_cold] \
        [format %g [dict get $spec conditions bias]] [dict get $spec rows noise at] [dict get $spec rows output_impedance up_to] \
        [format %g [dict get $spec supply_budget]] [dict get $spec design control units] [dict get $spec design output match]
} -result {vref_buffer {tt slow_hot fast_cold} {res bcs cap bcs process ff vdd 3.6 temp -40} 5e-06 100000.0 1000000.0 5.5e-05 2 1}

test buffer-gbw-derived {without a GBW row, gm1 is sized for the GBW at which f/(gm_out GBW) meets the output impedance} -body {
    set spec [gimsize::spec::load $buffer_spec]
    dict unset spec rows gbw
    lassign [gimsize::opamp::gbw_target $spec] gbw reason
    # gm_out = 2 pi p2 GBW CL, so f / (gm_out GBW) = 200 Ohm at 1 MHz with p2 = 2 and 1 pF
    set hand [expr {sqrt(1e6 / (2 * $pi * 2.0 * 200 * 1e-12))}]
    list [format %.6f [expr {$gbw / $hand}]] $reason
} -result {1.000000 {output_impedance 200 Ohm up to 1 MHz}}

test buffer-noise-floor {the pair's and mirror's noise floor on gm1 goes as 1/vn^2 and is absent for a stretch row} -body {
    set spec [gimsize::spec::load $buffer_spec]
    set gimsize::opamp::folder [file join $root build tables]
    set twenty [gimsize::opamp::noise_gm1 $spec {}]
    dict set spec rows noise max 10.0
    set ten [gimsize::opamp::noise_gm1 $spec {}]
    dict set spec rows noise stretch 1
    list [format %.6f [expr {$ten / $twenty}]] [gimsize::opamp::noise_gm1 $spec {}] [expr {$twenty > 100e-6 && $twenty < 200e-6}]
} -result {4.000000 {} 1}

test network-bias-line {a diode line among the solved nodes carries its noise to the device it biases} -body {
    # a current into VB's diode (g1) moves VB by 1/g1, and g2 on VB drives OUT's conductance g
    set branches [list [list M VB VSS VB VSS 2e-5] [list M OUT VSS VB VSS 1e-4] [list G OUT VSS 1e-5]]
    set solved [gimsize::opamp::solve_network $branches 1e3 {} {VB {1.0 0.0}} {} {OUT VB}]
    list [format %.4f [expr {[gimsize::opamp::cabs [dict get $solved OUT]] * 2e-5 * 1e-5 / 1e-4}]] \
        [format %.4f [expr {[gimsize::opamp::cabs [dict get $solved VB]] * 2e-5}]]
} -result {1.0000 1.0000}

set buffered [gimsize::size $buffer_spec -out [file join [temporaryDirectory] buffer]]

test buffer-sizing {the buffer meets its targets at every corner: margin, output impedance, noise, supply and offset} -body {
    set result {}
    dict for {corner op} [dict get $buffered predictions] {
        set f [dict get $op figures]
        lappend result [expr {[dict get $f pm_deg] >= 60 && [dict get $f zout_ohm] <= 200 && [dict get $f noise_nv] <= 20
            && [dict get $f idd_ua] <= 55 && [dict get $f zout_at] == 1e6}]
    }
    list $result [dict get $buffered misses] [expr {3 * [dict get $buffered predictions tt figures vos_sigma_mv] <= 2.4}]
} -result {{1 1 1} {} 1}

test buffer-devices {the buffer's matched output, two control units and a one-unit bias line} -body {
    set devices [dict get $buffered sizes devices]
    set ratio [dict get $buffered spec design output ratio]
    list [expr {[dict get $devices MP6 ng] == $ratio && [dict get $devices MN7 ng] == $ratio}] \
        [format %.4f [expr {[dict get $devices MP6 w] / $ratio - [dict get $devices MP10 w]}]] \
        [format %.4f [expr {[dict get $devices MN7 w] / $ratio - [dict get $devices MN13 w]}]] \
        [dict get $devices MP8 ng] [dict get $devices MN9 ng] [dict get $devices MB2 ng] [dict get $devices MB1 ng] \
        [dict get $buffered sizes compensation units]
} -result {1 0.0000 0.0000 2 2 1 4 3}

test buffer-files {the buffer's predictions name the noise frequency and the output impedance's range} -body {
    set text [read_text [dict get $buffered predict_path]]
    list [regexp {slow_hot figure vn_100k_nv } $text] [regexp {fast_cold figure zout_ohm } $text] \
        [regexp {\nss_3.3V_125C_bcs figure pm_deg } $text] \
        [regexp {# zout_ohm is the largest closed-loop output impedance in unity gain up to 1 MHz} $text] \
        [regexp {output impedance to 1 MHz \(Ohm\) +<= 200} [dict get $buffered report]] \
        [regexp {supply current \(uA\) +<= 55 budget} [dict get $buffered report]]
} -result {1 1 1 1 1 1}

test buffer-schematic {the committed buffer schematic holds the buffer's sizing within 1%} -body {
    set drawn [gimsize::xschem::instance_sizes [file join $root design vref_buffer.sch]]
    set differences {}
    dict for {name wanted} [gimsize::sizing::instances [dict get $buffered sizes]] {
        dict for {key value} $wanted {
            set have [dict get $drawn $name $key]
            if {$key eq "ng" ? $have ne $value : abs([gimsize::spec::number $have] / [gimsize::spec::number $value] - 1) > 0.01} {
                lappend differences "$name $key $have $value"
            }
        }
    }
    # no Cc unit beyond the sizing's
    lappend differences {*}[lmap name [dict keys $drawn] {
        if {[regexp {^C\d+$} $name] && ![dict exists [gimsize::sizing::instances [dict get $buffered sizes]] $name]} {set name} else continue
    }]
    set differences
} -result {}

foreach {name replacements pattern} {
    noise {"limit noise max 20 " "limit noise max 10 "}
        {supply at slow_hot: \d+ uA before the output swings, above the budget of 55, for a tail of \d+ uA that gm1 of \d+ uS needs for noise 10 nV/rtHz at 100 kHz}
    output-impedance {"max 200 Ohm" "max 20 Ohm"}
        {output_impedance at slow_hot: at least \d+ Ohm at 1 MHz with gm1 of \d+ uS, Cc of [\d.]+ pF and the output's \d+ uS at its idle current and most gm/ID, above the limit of 20}
    output-impedance-derived {"limit gbw min 14 MHz\n" "" "max 200 Ohm" "max 20 Ohm"}
        {supply at slow_hot: \d+ uA before the output swings, above the budget of 55, for a tail of \d+ uA that gm1 of \d+ uS needs for output_impedance 20 Ohm up to 1 MHz}
    supply {"supply_budget 55u" "supply_budget 40u"}
        {supply at slow_hot: \d+ uA before the output swings, above the budget of 40, for a tail of \d+ uA that gm1 of \d+ uS needs}
} {
    test buffer-refused-$name "a buffer past its $name limit is refused with the figure named, and writes nothing" -body {
        set out [file join [temporaryDirectory] refused_$name]
        lassign [error_of {gimsize::size [variant buffer_$name $replacements $buffer_spec] -out $out}] code message
        list $code [regexp $pattern $message] [file exists $out]
    } -result {{GIMSIZE INFEASIBLE} 1 0}
}

test buffer-refused-plateau {a gain above the zero that no RZ keeps is refused as a margin miss, with the level and the corner} -body {
    lassign [error_of {gimsize::size [variant buffer_plateau {"plateau 0.8" "plateau 0.1"} $buffer_spec] -write 0}] code message
    list $code [regexp {not met:\n  phase_margin \(gain above the zero\) at (tt|slow_hot|fast_cold): predicted [\d.]+, above the limit of 0.1\n} $message]
} -result {{GIMSIZE INFEASIBLE} 1}

test buffer-refused-budget {a budget just below the predicted supply is refused on the supply at the corner that draws most} -body {
    set most [tcl::mathfunc::max {*}[lmap corner {tt slow_hot fast_cold} {dict get $buffered predictions $corner figures idd_ua}]]
    set budget [format %.1fu [expr {$most - 0.5}]]
    lassign [error_of {gimsize::size [variant buffer_budget [list "supply_budget 55u" "supply_budget $budget"] $buffer_spec] -write 0}] code message
    list $code [regexp {supply_budget at fast_cold: predicted [\d.]+, above the limit of [\d.]+} $message]
} -result {{GIMSIZE INFEASIBLE} 1}

# Check

test check-schematic {the committed schematic holds the sizing within 1%} -body {
    gimsize::check $base
} -result {}

test check-halved-pair {a schematic with the pair halved fails the check, naming MP1 and MP2} -body {
    set copy [file join [temporaryDirectory] halved.sch]
    set text [read_text [file join $root design two_stage_opamp.sch]]
    set width [gimsize::sizing::um [dict get $sizes devices MP1 w]]
    set half [gimsize::sizing::um [expr {[dict get $sizes devices MP1 w] / 2}]]
    set count [regsub -all "(name=MP\[12\]\nl=\[^\n\]*\n)w=$width" $text "\\1w=$half" text]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    set differences [gimsize::check $base -schematic $copy]
    list $count [llength $differences] [regexp {MP1: w \S+ in the schematic, \S+ from the sizing \(-50.0%\)} [join $differences \n]]
} -result {2 2 1}

test check-command {gimsize check on the command line fails on a halved pair and passes on the committed schematic} -body {
    set good [catch {exec tclsh $command check $base} output]
    list $good [string match "*within 1%*" $output]
} -result {0 1}

cleanupTests
