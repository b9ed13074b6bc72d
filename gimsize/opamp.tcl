# Two-stage op-amp with a class-AB output: sizing from the gm/ID tables, and the predictions of each corner.
# The sizing follows the binding corners: gm1 from the GBW row at the corner whose Cc is high, the output
# devices from the swing rows at every corner, the pair's and mirror's areas from the offset row, RZ from a
# left-half-plane zero placed below the second pole, and every W from the current density at its gm/ID and L.
# A prediction solves the operating point from the tables and takes gain, unity-gain frequency and phase
# margin from the whole small-signal network (both stages, the class-AB control, RZ, Cc and the mirror).
# The margin is also predicted and held at crossings of the corners, where hot devices meet low Cc and RZ.

namespace eval gimsize::opamp {
    variable pi 3.141592653589793
    variable boltzmann 1.380649e-23

    # name: kind, group, drain, gate, source; NMOS bulks at VSS, PMOS bulks at VDD
    variable devices {
        MB1  {nmos reference IBIAS IBIAS VSS}
        MB2  {nmos reference VBP IBIAS VSS}
        MN12 {nmos reference VCP IBIAS VSS}
        MN17 {nmos sink VBN VBN VSS}
        MN9  {nmos sink N1 VBN VSS}
        MN3  {nmos mirror N3 N3 VSS}
        MN4  {nmos mirror N1 N3 VSS}
        MN13 {nmos stack Y1 Y1 VSS}
        MN14 {nmos control VCN VCN Y1}
        MNC  {nmos control N2 VCN N1}
        MN7  {nmos output OUT N1 VSS}
        MB3  {pmos source VBP VBP VDD}
        MP5  {pmos source TAIL VBP VDD}
        MP1  {pmos pair N3 INN TAIL}
        MP2  {pmos pair N1 INP TAIL}
        MP8  {pmos source N2 VBP VDD}
        MP16 {pmos source VBN VBP VDD}
        MP15 {pmos source VCN VBP VDD}
        MP10 {pmos stack X1 X1 VDD}
        MP11 {pmos control VCP VCP X1}
        MPC  {pmos control N1 VCP N2}
        MP6  {pmos output OUT N2 VDD}
    }

    # matched pairs of the offset: each device of a pair against the other, referred through gm/gm1
    variable matched {{MP1 MP2} {MN3 MN4} {MP8 MP16} {MN9 MN17}}

    # nodes solved in the small-signal network; every other node is an AC ground
    variable nodes {N3 N1 N2 NZ OUT TAIL}

    # bias lines, solved as well for the noise, which their diodes carry to the devices they bias
    variable bias_nodes {IBIAS VBP VBN VCP VCN X1 Y1}

    # tables by corner, passives by corner
    variable tables
    variable passives
    array set tables {}
    array set passives {}
    variable folder ""
    variable jobs 1
}

proc gimsize::opamp::fail {message} {
    return -code error -errorcode {GIMSIZE SIZING} $message
}

# kind of a device of the table, or the kind itself (nmos, pmos) for a device of another block
proc gimsize::opamp::device_kind {name} {
    variable devices
    if {$name in {nmos pmos}} {
        return $name
    }
    return [lindex [dict get $devices $name] 0]
}

# Tables and passives

# The tables of a corner, built first where missing.
proc gimsize::opamp::corner_tables {corner} {
    variable tables
    variable folder
    variable jobs
    set key [dict get $corner process],[dict get $corner temp]
    if {![info exists tables($key)]} {
        set found {}
        foreach device {nmos pmos} {
            set model sg13_hv_$device
            set temperature [dict get $corner temp]
            set path [gimsize::tables::path $folder $model [dict get $corner process] $temperature]
            if {![gimsize::tables::current $path]} {
                puts "building the table of $model [dict get $corner process] $temperature C, which sizing reads"
                gimsize::tables::build $folder $model [dict get $corner process] $temperature -jobs $jobs
            }
            dict set found $device [gimsize::tables::open_table $folder $model [dict get $corner process] $temperature]
        }
        set tables($key) $found
    }
    return $tables($key)
}

# Unit capacitance of one Cc unit and the rppd line R = a + b L of RZ's width, from one ngspice run of the
# kit's resistor and capacitor models at the corner.
proc gimsize::opamp::corner_passives {corner design} {
    variable passives
    set unit [dict get $design compensation unit]
    set width [dict get $design compensation rz_width]
    set key [dict get $corner res],[dict get $corner cap],[dict get $corner temp],$unit,$width
    if {[info exists passives($key)]} {
        return $passives($key)
    }
    set run [file join [file dirname $gimsize::opamp::folder] sizing passives_[pid]]
    file delete -force $run
    file mkdir $run
    file copy -force [file join [gimsize::tables::kit] .spiceinit] [file join $run .spiceinit]
    set lines [list "* gimsize: Cc unit and rppd line" \
        ".lib cornerRES.lib res_[dict get $corner res]" ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        "I1 0 r1 1u" "XR1 r1 0 0 rppd w=${width}u l=5u b=0" \
        "I2 0 r2 1u" "XR2 r2 0 0 rppd w=${width}u l=20u b=0" \
        "V3 c 0 dc 0 ac 1" "XC3 c 0 cap_cmim w=${unit}u l=${unit}u" \
        ".control" "set num_threads=1" "op" "print v(r1) v(r2)" "ac lin 1 1meg 1meg" \
        "print imag(i(v3))" ".endc" ".end"]
    set channel [open [file join $run passives.spice] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $run
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b passives.spice 2>@1} output]
    cd $here
    foreach {name pattern} {r1 {v\(r1\)\s*=\s*(\S+)} r2 {v\(r2\)\s*=\s*(\S+)} admittance {imag\(i\(v3\)\)\s*=\s*(\S+)}} {
        if {![regexp $pattern $output -> value] || ![string is double -strict $value]} {
            fail "ngspice gave no $name for the passives of [dict get $corner res]/[dict get $corner cap] in $run"
        }
        set $name $value
    }
    file delete -force $run
    # 1 uA gives volts as megaohm; the admittance is 2 pi f C
    set r1 [expr {$r1 * 1e6}]
    set r2 [expr {$r2 * 1e6}]
    variable pi
    set capacitance [expr {abs($admittance) / (2 * $pi * 1e6)}]
    set slope [expr {($r2 - $r1) / 15.0}]
    set result [dict create unit $capacitance offset [expr {$r1 - 5 * $slope}] slope $slope]
    set passives($key) $result
    return $result
}

# Device points

# quantities of a device at a bias point: one finger of its own width from the tables, times its fingers
proc gimsize::opamp::point {tabs size name vgs vds vsb} {
    set table [dict get $tabs [device_kind $name]]
    lassign [finger_of $size] width ng
    set vsb [expr {max(0.0, $vsb)}]
    set vds [expr {max(0.0, $vds)}]
    set values [gimsize::gmid::stored $table [dict get $size l] $vgs $vds $vsb $width]
    set result [dict create vgs $vgs vds $vds vsb $vsb]
    dict for {quantity value} $values {
        if {$quantity in {vth vdsat fug}} {
            dict set result $quantity $value
        } else {
            dict set result $quantity [expr {$value * $ng}]
        }
    }
    foreach quantity {cdb cjd} {
        dict set result $quantity [expr {[dict get $result $quantity] * [drain_share $ng]}]
    }
    dict set result cjs [expr {[dict get $result cjs] * [source_share $ng]}]
    return $result
}

# finger width in um and finger count of a device
proc gimsize::opamp::finger_of {size} {
    set ng [dict get $size ng]
    if {![string is integer -strict $ng] || $ng < 1} {
        fail "a device of W [dict get $size w] um has $ng fingers"
    }
    return [list [expr {double([dict get $size w]) / $ng}] $ng]
}

# Source area against the table's single finger: two outer strips and the shared ones between, for an
# even count.
proc gimsize::opamp::source_share {ng} {
    set outer 0.34
    set shared 0.38
    if {$ng % 2} {
        set area [expr {($outer + ($ng - 1) / 2.0 * $shared) / $ng}]
    } else {
        set area [expr {(2 * $outer + max(0, ($ng - 2) / 2.0) * $shared) / $ng}]
    }
    return [expr {$area / $outer}]
}

# Drain area of a device of NG fingers against the table's single finger, from the kit's rule for the
# drain strips (0.34 um outer and 0.38 um shared). The junction is most of the drain capacitance in
# saturation, so the table's cdb is scaled by this.
proc gimsize::opamp::drain_share {ng} {
    set outer 0.34
    set shared 0.38
    if {$ng % 2} {
        set area [expr {($outer + ($ng - 1) / 2.0 * $shared) / $ng}]
    } else {
        set area [expr {$shared / 2.0}]
    }
    return [expr {$area / $outer}]
}

proc gimsize::opamp::current {tabs size name vgs vds vsb} {
    set table [dict get $tabs [device_kind $name]]
    lassign [finger_of $size] width ng
    set value [gimsize::gmid::stored_one $table id [dict get $size l] $vgs [expr {max(0.0, $vds)}] \
        [expr {max(0.0, $vsb)}] $width]
    return [expr {$value * $ng}]
}

# VGS at which a device carries CURRENT; a diode has VDS = VGS
proc gimsize::opamp::vgs_for {tabs size name target vds vsb {diode 0}} {
    set low 0.0
    set high 3.3
    if {$diode} {
        set top [current $tabs $size $name $high $high $vsb]
    } else {
        set top [current $tabs $size $name $high $vds $vsb]
    }
    if {$top < $target} {
        fail "$name cannot carry [format %.3g $target] A: [format %.3g $top] A at VGS 3.3 V"
    }
    for {set step 0} {$step < 36} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set drain [expr {$diode ? $middle : $vds}]
        if {[current $tabs $size $name $middle $drain $vsb] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# Operating point

# Node voltages and the bias point of every device at a corner, for the block as a unity-gain buffer at
# the common mode with no output current.
proc gimsize::opamp::operating_point {spec sizes corner} {
    # The zero's search and the predictions ask for the same points; RZ does not move them.
    variable solved
    set key [list [dict get $spec conditions] [dict get $sizes devices] $corner $gimsize::opamp::folder]
    if {[info exists solved] && [dict exists $solved $key]} {
        return [dict get $solved $key]
    }
    set result [solve_point $spec $sizes $corner]
    if {![info exists solved] || [dict size $solved] > 100} {
        set solved {}
    }
    dict set solved $key $result
    return $result
}

proc gimsize::opamp::solve_point {spec sizes corner} {
    set tabs [corner_tables $corner]
    set vdd [dict get $corner vdd]
    set vcm [lindex [dict get $spec conditions common_mode] 0]
    set bias [lindex [dict get $spec conditions bias] 0]
    set s [dict get $sizes devices]

    # reference and PMOS bias line
    set vref [vgs_for $tabs [dict get $s MB1] MB1 $bias 0 0 1]
    set vsg3 1.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set line [current $tabs [dict get $s MB2] MB2 $vref [expr {$vdd - $vsg3}] 0]
        set vsg3 [vgs_for $tabs [dict get $s MB3] MB3 $line 0 0 1]
    }
    set v(VBP) [expr {$vdd - $vsg3}]

    # sink bias through MP16 and MN17
    set vbn 0.8
    for {set pass 0} {$pass < 4} {incr pass} {
        set i16 [current $tabs [dict get $s MP16] MP16 $vsg3 [expr {$vdd - $vbn}] 0]
        set vbn [vgs_for $tabs [dict get $s MN17] MN17 $i16 0 0 1]
    }

    # class-AB stacks
    set vcp [expr {$vdd - 1.6}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set i12 [current $tabs [dict get $s MN12] MN12 $vref $vcp 0]
        set vsg10 [vgs_for $tabs [dict get $s MP10] MP10 $i12 0 0 1]
        set vsg11 [vgs_for $tabs [dict get $s MP11] MP11 $i12 0 $vsg10 1]
        set vcp [expr {$vdd - $vsg10 - $vsg11}]
    }
    set vcn 1.6
    for {set pass 0} {$pass < 4} {incr pass} {
        set i15 [current $tabs [dict get $s MP15] MP15 $vsg3 [expr {$vdd - $vcn}] 0]
        set vgs13 [vgs_for $tabs [dict get $s MN13] MN13 $i15 0 0 1]
        set vgs14 [vgs_for $tabs [dict get $s MN14] MN14 $i15 0 $vgs13 1]
        set vcn [expr {$vgs13 + $vgs14}]
    }

    # Input pair and mirror. The tail sets the pair's VSB, and at ss and -40 C the pair's VSG moves back by
    # about 0.6 of a step in the tail, so plain passes swing about the solution and five of them left MP1
    # and MP2 20% apart. Secant steps on the tail's error settle it.
    set tail [expr {$vcm + 0.9}]
    set last ""
    for {set pass 0} {1} {incr pass} {
        set i5 [current $tabs [dict get $s MP5] MP5 $vsg3 [expr {$vdd - $tail}] 0]
        set half [expr {$i5 / 2}]
        set n3 [vgs_for $tabs [dict get $s MN3] MN3 $half 0 0 1]
        set vsg1 [vgs_for $tabs [dict get $s MP1] MP1 $half [expr {$tail - $n3}] [expr {$vdd - $tail}]]
        set error [expr {$vcm + $vsg1 - $tail}]
        if {abs($error) < 1e-6} {
            break
        }
        if {$pass == 30} {
            fail "the pair's tail does not settle at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"
        }
        set next [expr {$vcm + $vsg1}]
        if {$last ne "" && $error != [lindex $last 1]} {
            lassign $last before before_error
            set next [expr {$tail - $error * ($tail - $before) / ($error - $before_error)}]
        }
        set last [list $tail $error]
        set tail $next
    }
    set tail [expr {$vcm + $vsg1}]

    # output stage: N1 and N2 such that MP6 and MN7 carry equal currents and MPC and MNC share MP8's
    set n1 [solve_output $tabs $s $vdd $vcm $vsg3 $vcp $vcn]
    set n2 [output_gate $tabs $s $vdd $vcm $n1]

    set v(VDD) $vdd
    set v(VSS) 0.0
    set v(IBIAS) $vref
    set v(VBN) $vbn
    set v(VCP) $vcp
    set v(VCN) $vcn
    set v(X1) [expr {$vdd - $vsg10}]
    set v(Y1) $vgs13
    set v(TAIL) $tail
    set v(N3) $n3
    set v(N1) $n1
    set v(N2) $n2
    set v(INP) $vcm
    set v(INN) $vcm
    set v(OUT) $vcm
    set v(NZ) $vcm

    variable devices
    set points {}
    dict for {name device} $devices {
        lassign $device kind group drain gate source
        if {$kind eq "nmos"} {
            set vgs [expr {$v($gate) - $v($source)}]
            set vds [expr {$v($drain) - $v($source)}]
            set vsb $v($source)
        } else {
            set vgs [expr {$v($source) - $v($gate)}]
            set vds [expr {$v($source) - $v($drain)}]
            set vsb [expr {$vdd - $v($source)}]
        }
        dict set points $name [point $tabs [dict get $s $name] $name $vgs $vds $vsb]
    }
    return [dict create voltages [array get v] devices $points corner $corner]
}

# VSG of MP6 that matches MN7's current at N1 = X
proc gimsize::opamp::output_gate {tabs s vdd vcm x} {
    set target [current $tabs [dict get $s MN7] MN7 $x $vcm 0]
    set vsg [vgs_for $tabs [dict get $s MP6] MP6 $target [expr {$vdd - $vcm}] 0]
    return [expr {$vdd - $vsg}]
}

proc gimsize::opamp::solve_output {tabs s vdd vcm vsg3 vcp vcn} {
    set low 0.2
    set high [expr {$vdd - 1.0}]
    for {set step 0} {$step < 30} {incr step} {
        set x [expr {($low + $high) / 2}]
        set y [output_gate $tabs $s $vdd $vcm $x]
        set supply [current $tabs [dict get $s MP8] MP8 $vsg3 [expr {$vdd - $y}] 0]
        # the search passes points where a control device is off, and its VGS may then fall below 0
        set drop [expr {max(0.0, $y - $x)}]
        set through [expr {[current $tabs [dict get $s MPC] MPC [expr {max(0.0, $y - $vcp)}] $drop [expr {$vdd - $y}]]
            + [current $tabs [dict get $s MNC] MNC [expr {max(0.0, $vcn - $x)}] $drop $x]}]
        if {$through > $supply} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {($low + $high) / 2}]
}

# Small-signal network

# complex numbers as {re im}
proc gimsize::opamp::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc gimsize::opamp::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc gimsize::opamp::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc gimsize::opamp::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc gimsize::opamp::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Gaussian elimination with partial pivoting
proc gimsize::opamp::csolve {matrix rhs} {
    set n [llength $rhs]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set best [cabs [lindex $matrix $k $k]]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set size [cabs [lindex $matrix $i $k]]
            if {$size > $best} {
                set best $size
                set pivot $i
            }
        }
        if {$best == 0} {
            fail "the small-signal network is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $rhs $k]
            lset rhs $k [lindex $rhs $pivot]
            lset rhs $pivot $value
        }
        set head [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $matrix $i $k] $head]
            if {[lindex $factor 0] == 0 && [lindex $factor 1] == 0} {
                continue
            }
            # the row update inline, because it is most of a sweep's time
            lassign $factor fr fi
            set target [lindex $matrix $i]
            set source [lindex $matrix $k]
            for {set j $k} {$j < $n} {incr j} {
                lassign [lindex $target $j] ar ai
                lassign [lindex $source $j] br bi
                lset target $j [list [expr {$ar - ($fr * $br - $fi * $bi)}] [expr {$ai - ($fr * $bi + $fi * $br)}]]
            }
            lset matrix $i $target
            lset rhs $i [csub [lindex $rhs $i] [cmul $factor [lindex $rhs $k]]]
        }
    }
    set result [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $matrix $i $j] [lindex $result $j]]]
        }
        lset result $i [cdiv $sum [lindex $matrix $i $i]]
    }
    return $result
}

# Branches of the network: conductances {G a b}, capacitances {C a b}, transconductances
# {M out_plus out_minus control_plus control_minus gm} (current gm (v(cp) - v(cm)) from out_plus to out_minus),
# and each device's charges {Q terminals matrix}, with matrix(X, Y) = dQx/dVy over gate, drain, source and
# bulk. The charge matrix is not symmetric in saturation (the drain's charge follows the gate far more
# than the gate's follows the drain), and a reciprocal model read the phase margin 8 to 13 degrees high.
proc gimsize::opamp::branches {spec sizes op} {
    variable devices
    set list {}
    dict for {name device} $devices {
        lassign $device kind group drain gate source
        set bulk [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
        set p [dict get $op devices $name]
        dict with p {
            lappend list [list M $drain $source $gate $source $gm] [list M $drain $source $bulk $source $gmb] \
                [list G $drain $source $gds]
            set rows [list \
                [list $cgg [expr {-$cgd}] [expr {-$cgs}] [expr {$cgd + $cgs - $cgg}]] \
                [list [expr {-$cdg}] [expr {$cdd + $cjd}] [expr {-$cds}] [expr {$cdg + $cds - $cdd - $cjd}]] \
                [list [expr {-$csg}] [expr {-$csd}] [expr {$css + $cjs}] [expr {$csg + $csd - $css - $cjs}]]]
            lappend rows [lmap g [lindex $rows 0] d [lindex $rows 1] s [lindex $rows 2] {expr {-($g + $d + $s)}}]
            lappend list [list Q [list $gate $drain $source $bulk] $rows]
        }
    }
    set corner [dict get $op corner]
    set passive [dict get $op passives]
    set units [dict get $sizes compensation units]
    lappend list [list C N1 NZ [expr {$units * [dict get $passive unit]}]]
    lappend list [list G NZ OUT [expr {1.0 / [rz_value $sizes $passive]}]]
    lappend list [list C OUT VSS [output_load $spec]]
    return $list
}

proc gimsize::opamp::rz_value {sizes passive} {
    return [expr {[dict get $passive offset] + [dict get $passive slope] * [dict get $sizes rz l]}]
}

# One term of the nodal equations: TERM times v(COLUMN) in row R, moved to the right-hand side where the
# column is a known source and dropped where it is an AC ground.
proc gimsize::opamp::stamp {matrix_name rhs_name index known r column term} {
    upvar 1 $matrix_name matrix $rhs_name rhs
    if {[dict exists $index $column]} {
        set c [dict get $index $column]
        lset matrix $r $c [cadd [lindex $matrix $r $c] $term]
    } elseif {[dict exists $known $column]} {
        lset rhs $r [csub [lindex $rhs $r] [cmul $term [dict get $known $column]]]
    }
}

# Node voltages of the network at FREQUENCY with the given sources: known node -> complex voltage, and
# injected currents node -> complex current. TIED names nodes outside the solved ones that are wired to
# one of them (INN to OUT for a unity-gain buffer). AMONG, where given, replaces the solved nodes.
proc gimsize::opamp::solve_network {branches frequency known injected {tied {}} {among {}}} {
    lassign [assemble $branches $frequency $known $injected $tied $among] matrix rhs nodes
    set solved [csolve $matrix $rhs]
    set result {}
    foreach node $nodes value $solved {
        dict set result $node $value
    }
    return $result
}

# the nodal equations of solve_network: matrix, right-hand side and the solved nodes
proc gimsize::opamp::assemble {branches frequency known injected tied among} {
    variable pi
    if {[llength $among]} {
        set nodes $among
    } else {
        variable nodes
    }
    set omega [expr {2 * $pi * $frequency}]
    set index {}
    set i 0
    foreach node $nodes {
        dict set index $node $i
        incr i
    }
    dict for {from to} $tied {
        if {$from in $nodes} {
            fail "$from is a solved node and cannot be tied to $to"
        }
        dict set index $from [dict get $index $to]
    }
    set n [llength $nodes]
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]
    set rhs [lrepeat $n {0.0 0.0}]
    dict for {node current} $injected {
        set k [dict get $index $node]
        lset rhs $k [cadd [lindex $rhs $k] $current]
    }
    foreach branch $branches {
        switch -- [lindex $branch 0] {
            G - C {
                # current a -> b: y (va - vb)
                lassign $branch type a b value
                set y [expr {$type eq "G" ? [list $value 0.0] : [list 0.0 [expr {$omega * $value}]]}]
                foreach {row sign} [list $a 1 $b -1] {
                    if {[dict exists $index $row]} {
                        foreach {column weight} [list $a 1 $b -1] {
                            set term [list [expr {$sign * $weight * [lindex $y 0]}] [expr {$sign * $weight * [lindex $y 1]}]]
                            stamp matrix rhs $index $known [dict get $index $row] $column $term
                        }
                    }
                }
            }
            Q {
                lassign $branch type terminals rows
                foreach row $terminals values $rows {
                    if {[dict exists $index $row]} {
                        foreach column $terminals value $values {
                            stamp matrix rhs $index $known [dict get $index $row] $column [list 0.0 [expr {$omega * $value}]]
                        }
                    }
                }
            }
            M {
                lassign $branch type plus minus cplus cminus value
                foreach {row sign} [list $plus 1 $minus -1] {
                    if {[dict exists $index $row]} {
                        foreach {column weight} [list $cplus 1 $cminus -1] {
                            stamp matrix rhs $index $known [dict get $index $row] $column [list [expr {$sign * $weight * $value}] 0.0]
                        }
                    }
                }
            }
        }
    }
    return [list $matrix $rhs $nodes]
}

# The open-loop equations from INP to OUT as A + f B and r + f s, so that a sweep solves them without
# stamping every branch again at each frequency (most of a sweep's time): A, B, r, s and OUT's index.
proc gimsize::opamp::open_loop_system {branches} {
    lassign [assemble $branches 0.0 {INP {1.0 0.0}} {} {} {}] matrix rhs nodes
    lassign [assemble $branches 1.0 {INP {1.0 0.0}} {} {} {}] unit_matrix unit_rhs
    set slope [lmap row $matrix unit_row $unit_matrix {lmap a $row b $unit_row {csub $b $a}}]
    set rhs_slope [lmap a $rhs b $unit_rhs {csub $b $a}]
    return [list $matrix $slope $rhs $rhs_slope [lsearch -exact $nodes OUT]]
}

proc gimsize::opamp::open_loop_at {system frequency} {
    lassign $system matrix slope rhs rhs_slope out
    set f [list $frequency 0.0]
    set matrix [lmap row $matrix slope_row $slope {lmap a $row b $slope_row {cadd $a [cmul $f $b]}}]
    set rhs [lmap a $rhs b $rhs_slope {cadd $a [cmul $f $b]}]
    return [lindex [csolve $matrix $rhs] $out]
}

proc gimsize::opamp::phase {value} {
    return [expr {atan2([lindex $value 1], [lindex $value 0]) * 180 / 3.141592653589793}]
}

# DC gain, the unity-gain frequency of the whole transfer function and the phase there, with the phase
# followed continuously from 10 Hz
proc gimsize::opamp::response {branches} {
    set system [open_loop_system $branches]
    set start [open_loop_at $system 10.0]
    set gain [cabs $start]
    set previous [phase $start]
    set unwrapped $previous
    set low 10.0
    set low_phase $unwrapped
    set low_raw $previous
    set found 0
    # six points a decade keep the phase step well below 180 degrees
    for {set k 1} {$k <= 8 * 6} {incr k} {
        set frequency [expr {10.0 * pow(10, $k / 6.0)}]
        set value [open_loop_at $system $frequency]
        set now [phase $value]
        set jump [expr {$now - $previous}]
        set unwrapped [expr {$unwrapped + $jump - 360 * round($jump / 360)}]
        set previous $now
        if {[cabs $value] < 1} {
            set found 1
            break
        }
        set low $frequency
        set low_phase $unwrapped
        set low_raw $now
    }
    if {!$found} {
        fail "the open-loop gain does not fall to 1 below 1 GHz"
    }

    # bisection in log frequency
    set high $frequency
    for {set step 0} {$step < 24} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[cabs [open_loop_at $system $middle]] >= 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {sqrt($low * $high)}]
    set jump [expr {[phase [open_loop_at $system $unity]] - $low_raw}]
    set phase_unity [expr {$low_phase + $jump - 360 * round($jump / 360)}]
    return [dict create gain $gain unity $unity phase $phase_unity]
}

# The flicker exponent (efo) of each device kind's PSP model in the kit's parameter file. PSP's sfl is
# the density at 1 Hz, and the hv PMOS falls as f^-1.15, so sfl/f would read 4 times high at 10 kHz.
proc gimsize::opamp::flicker_exponents {} {
    set path [file join [gimsize::tables::kit] models sg13g2_moshv_parm.lib]
    if {![file readable $path]} {
        fail "the kit's model parameters $path are missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach kind {nmos pmos} {
        set start [string first ".model sg13g2_hv_${kind}_psp " $text]
        if {$start < 0 || ![regexp -start $start {\mefo\s*=\s*([0-9.eE+-]+)} $text -> value]} {
            fail "$path: no efo of sg13g2_hv_${kind}_psp"
        }
        dict set result $kind $value
    }
    return $result
}

# Input-referred noise density at FREQUENCY from each device's drain current noise and RZ's thermal
# noise. The bias lines are solved too, so that the noise of a diode and of the device that feeds it
# reaches every device on its line (MP16 and MN17 through VBN to MN9, for instance), and the lines' own
# correlations (VBP moves MP8 and, through VBN, MN9 together) are kept.
proc gimsize::opamp::noise {spec sizes op branches frequency} {
    variable devices
    variable nodes
    variable bias_nodes
    variable boltzmann
    set solved [concat $nodes $bias_nodes]
    set exponents [flicker_exponents]
    set gain [cabs [dict get [solve_network $branches $frequency {INP {1.0 0.0}} {} {} $solved] OUT]]
    set total 0.0
    dict for {name device} $devices {
        lassign $device kind group drain gate source
        set p [dict get $op devices $name]
        set density [expr {[dict get $p sid] + [dict get $p sfl] / pow($frequency, [dict get $exponents $kind])}]
        set injected [dict create]
        if {$drain in $solved} {
            dict set injected $drain {-1.0 0.0}
        }
        if {$source in $solved} {
            dict set injected $source {1.0 0.0}
        }
        if {[dict size $injected] == 0} {
            continue
        }
        set out [cabs [dict get [solve_network $branches $frequency {} $injected {} $solved] OUT]]
        set total [expr {$total + $density * $out * $out}]
    }
    set kelvin [expr {[dict get $op corner temp] + 273.15}]
    set rz [rz_value $sizes [dict get $op passives]]
    set out [cabs [dict get [solve_network $branches $frequency {} {NZ {1.0 0.0} OUT {-1.0 0.0}} {} $solved] OUT]]
    set total [expr {$total + 4 * $boltzmann * $kelvin / $rz * $out * $out}]
    return [expr {sqrt($total) / $gain}]
}

# closed-loop output impedance as a unity-gain buffer
proc gimsize::opamp::output_impedance {branches frequency} {
    set result [solve_network $branches $frequency {} {OUT {1.0 0.0}} {INN OUT}]
    return [cabs [dict get $result OUT]]
}

# Offset

# the kit's one-sigma mismatch of threshold (V um) and current factor (um) for each device kind
proc gimsize::opamp::mismatch {} {
    set path [file join [gimsize::tables::kit] models sg13g2_moshv_mismatch.lib]
    if {![file readable $path]} {
        fail "the kit's mismatch file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach kind {nmos pmos} {
        foreach {key parameter} {vt delvto_mm beta factuo_mm} {
            if {![regexp "\\.param\\s+sg13g2_hv_${kind}_${parameter}\\s*=\\s*(\\S+)" $text -> value]} {
                fail "$path: no sg13g2_hv_${kind}_$parameter"
            }
            dict set result $kind $key $value
        }
    }
    return $result
}

# one-sigma input offset: each matched pair through its gm over gm1
proc gimsize::opamp::offset_sigma {sizes op} {
    variable matched
    set kit [mismatch]
    set gm1 [dict get $op devices MP2 gm]
    set total 0.0
    set terms {}
    foreach pair $matched {
        set sum 0.0
        foreach name $pair {
            set size [dict get $sizes devices $name]
            set area [expr {[dict get $size w] * [dict get $size l]}]
            set p [dict get $op devices $name]
            set kind [device_kind $name]
            set vt [expr {[dict get $kit $kind vt] / sqrt($area)}]
            set beta [expr {[dict get $kit $kind beta] / sqrt($area) / ([dict get $p gm] / [dict get $p id])}]
            set referred [expr {[dict get $p gm] / $gm1}]
            set sum [expr {$sum + ($vt * $vt + $beta * $beta) * $referred * $referred}]
        }
        dict set terms [join $pair /] [expr {sqrt($sum)}]
        set total [expr {$total + $sum}]
    }
    return [list [expr {sqrt($total)}] $terms]
}

# Predictions of one corner

proc gimsize::opamp::predict_corner {spec sizes corner} {
    variable pi
    set op [operating_point $spec $sizes $corner]
    dict set op passives [corner_passives $corner [dict get $spec design]]
    set branches [branches $spec $sizes $op]
    set response [response $branches]
    set cc [expr {[dict get $sizes compensation units] * [dict get $op passives unit]}]
    set gm1 [dict get $op devices MP2 gm]
    set tail [dict get $op devices MP5 id]
    set supply [lindex [dict get $spec conditions bias] 0]
    foreach name {MB3 MP5 MP8 MP16 MP15 MP10 MP6} {
        set supply [expr {$supply + [dict get $op devices $name id]}]
    }
    lassign [offset_sigma $sizes $op] sigma terms
    set figures [dict create \
        gain_db [expr {20 * log10([dict get $response gain])}] \
        ugf_mhz [expr {[dict get $response unity] / 1e6}] \
        gm1_cc_mhz [expr {$gm1 / (2 * $pi * $cc) / 1e6}] \
        pm_deg [expr {180 + [dict get $response phase]}] \
        slew_v_us [expr {$tail / $cc / 1e6}] \
        idd_ua [expr {$supply * 1e6}] \
        vos_sigma_mv [expr {$sigma * 1e3}]]
    if {[dict exists $spec rows noise]} {
        set at [expr {[dict exists $spec rows noise at] ? [dict get $spec rows noise at] : 1e4}]
        dict set figures noise_nv [expr {[noise $spec $sizes $op $branches $at] * 1e9}]
        dict set figures noise_at $at
    }
    # the impedance rises with frequency, but a peak below the limit's frequency would count too
    if {[dict exists $spec rows output_impedance]} {
        set up_to [dict get $spec rows output_impedance up_to]
        set worst 0.0
        set where $up_to
        for {set k 0} {$k <= 18} {incr k} {
            set frequency [expr {$up_to * pow(10, ($k - 18) / 6.0)}]
            set impedance [output_impedance $branches $frequency]
            if {$impedance > $worst} {
                set worst $impedance
                set where $frequency
            }
        }
        dict set figures zout_ohm $worst
        dict set figures zout_at $where
    }
    dict set op figures $figures
    dict set op offset_terms $terms
    return $op
}

# Sizing

proc gimsize::opamp::choice {spec group key} {
    set design [dict get $spec design]
    if {![dict exists $design $group $key]} {
        fail "[dict get $spec path]: design $group has no $key"
    }
    set value [dict get $design $group $key]
    if {$key in {corner gbw_corner pm_corner}} {
        if {![dict exists $spec corners $value]} {
            fail "[dict get $spec path]: design $group: no corner '$value' in the limits file"
        }
        return $value
    }
    return [gimsize::spec::number $value "design $group $key"]
}

# a design choice that may be left out
proc gimsize::opamp::choice_or {spec group key default} {
    if {![dict exists $spec design $group $key]} {
        return $default
    }
    return [choice $spec $group $key]
}

proc gimsize::opamp::row {spec figure bound} {
    if {![dict exists $spec rows $figure $bound]} {
        fail "[dict get $spec path]: the $figure row has no $bound"
    }
    return [dict get $spec rows $figure $bound]
}

# the capacitance on the output: the load and the inputs' loads, which a unity-gain buffer carries
proc gimsize::opamp::output_load {spec} {
    set load [lindex [dict get $spec conditions load] 0]
    foreach pin {INN INP} {
        if {[dict exists $spec inputs $pin]} {
            set load [expr {$load + [dict get $spec inputs $pin]}]
        }
    }
    return $load
}

# The GBW in Hz that gm1 is sized for, and what sets it (empty for the GBW row). A block with an output
# impedance limit and no GBW row takes the GBW at which f/(gm_out GBW), the closed-loop impedance of a
# unity-gain buffer above its first pole, meets the limit up to its frequency, with gm_out placing the
# second pole at the design's multiple of GBW on the load (gm_out = 2 pi p2 GBW CL).
proc gimsize::opamp::gbw_target {spec} {
    variable pi
    if {[dict exists $spec rows gbw min]} {
        return [list [expr {[dict get $spec rows gbw min] * 1e6}] ""]
    }
    if {![dict exists $spec rows output_impedance max]} {
        fail "[dict get $spec path]: no gbw row and no output_impedance row to size gm1 for"
    }
    set row [dict get $spec rows output_impedance]
    if {![dict exists $row up_to]} {
        fail "[dict get $spec path]: the output_impedance limit has no up_to frequency"
    }
    set up_to [dict get $row up_to]
    set gbw [expr {sqrt($up_to / (2 * $pi * [choice $spec compensation p2] * [dict get $row max] * [output_load $spec]))}]
    return [list $gbw "output_impedance [format %g [dict get $row max]] Ohm up to [gimsize::sizing::frequency_text $up_to]"]
}

# The gm1 at which the pair and the mirror alone reach the noise limit at the corner that needs most,
# times the design's noise margin for the other devices; empty without a noise limit or for a stretch
# row. Each of the two is taken at the current density of its design gm/ID at its own sizing corner and
# carried at that density to every corner, as the sized device is, so that the mirror sized at tt counts
# at its lower gm/ID of slow_hot.
proc gimsize::opamp::noise_gm1 {spec previous} {
    if {![dict exists $spec rows noise max]
            || ([dict exists $spec rows noise stretch] && [dict get $spec rows noise stretch])} {
        return ""
    }
    set row [dict get $spec rows noise]
    set at [expr {[dict exists $row at] ? [dict get $row at] : 1e4}]
    set limit [expr {[dict get $row max] * 1e-9}]
    set exponents [flicker_exponents]
    set width 10.0
    set groups {}
    foreach {group kind name vds vsb diode} {pair pmos MP1 0.8 0.4 0 mirror nmos MN3 1.0 0.0 1} {
        lassign [bias_of $previous $name $vds $vsb] vds vsb
        set vsb [expr {max(0.0, $vsb)}]
        set length [choice $spec $group l]
        set per_um [density $spec $kind [choice $spec $group corner] [choice $spec $group gmid] $length $vds $vsb $diode]
        dict set groups $group [list $kind $length $vds $vsb $diode [expr {$per_um * $width}]]
    }

    # the half tail current that each corner needs: vn^2 = 2 sum / (gmid^2 I) over two of each
    set most 0.0
    dict for {name corner} [dict get $spec corners] {
        set tabs [corner_tables $corner]
        set sum 0.0
        dict for {group values} $groups {
            lassign $values kind length vds vsb diode current
            set size [dict create w $width l $length ng 1]
            set vgs [vgs_for $tabs $size $kind $current $vds $vsb $diode]
            set p [point $tabs $size $kind $vgs [expr {$diode ? $vgs : $vds}] $vsb]
            set density [expr {[dict get $p sid] + [dict get $p sfl] / pow($at, [dict get $exponents $kind])}]
            set sum [expr {$sum + $density / [dict get $p id]}]
            if {$group eq "pair"} {
                set gmid [expr {[dict get $p gm] / [dict get $p id]}]
            }
        }
        set most [expr {max($most, 2 * $sum / ($gmid * $gmid * $limit * $limit))}]
    }
    return [expr {[choice_or $spec pair noise_margin 1.0] * [choice $spec pair gmid] * $most}]
}

# Current per um of a device kind at a gm/ID, L and bias, at a corner, in fingers of WIDTH um (the tables'
# widest where empty); a diode has VDS = VGS.
proc gimsize::opamp::density {spec kind corner gmid length vds vsb {diode 0} {width ""}} {
    set table [dict get [corner_tables [dict get $spec corners $corner]] $kind]
    if {$width eq ""} {
        set width [gimsize::tables::widest $table]
    }
    if {$diode} {
        set vds 1.0
        for {set pass 0} {$pass < 3} {incr pass} {
            set vds [gimsize::gmid::solve $table $length $gmid $vds $vsb $width]
        }
    }
    return [gimsize::gmid::at_gmid $table idw $length $gmid $vds $vsb $width]
}

# current per um of a device kind at a given VGS and VDS, in fingers of WIDTH um
proc gimsize::opamp::drive {spec kind corner length vgs vds {width ""}} {
    set table [dict get [corner_tables [dict get $spec corners $corner]] $kind]
    if {$width eq ""} {
        set width [gimsize::tables::widest $table]
    }
    return [gimsize::gmid::lookup $table idw $length $vgs $vds 0 $width]
}

# The finger width in um that carries CURRENT at a current density that depends on the finger's own width.
# DENSITY is a command to which the finger width is appended and which returns A/um. The width is
# iterated from the widest finger's density until a step moves it by 5 nm or less, half the 10 nm step of
# the drawn widths. The card's width dependence has steps, and where a finger's current falls as it
# widens the steps swing between two widths, so after eight steps the width is bisected between the two
# last ones instead, and must carry the current within 1%. A width narrower than the tables' narrowest is
# refused.
proc gimsize::opamp::settle_finger {what current density narrowest widest} {
    set tolerance 0.005
    set width [expr {$current / [{*}$density $widest]}]
    set widths [list $width]
    for {set step 0} {$step < 8} {incr step} {
        set next [expr {$current / [{*}$density [expr {min(max($width, $narrowest), $widest)}]]}]
        lappend widths $next
        if {abs($next - $width) <= $tolerance} {
            if {$next < $narrowest} {
                fail "$what: a finger of [format %.3f $next] um carries [format %.3g $current] A,\
                    narrower than the tables' narrowest of $narrowest um"
            }
            return $next
        }
        set width $next
    }

    # the excess of a width over the one that its density gives changes sign between the two last widths
    set history [join [lmap value $widths {format %.3f $value}] {, }]
    set low [expr {min([lindex $widths end-1], [lindex $widths end])}]
    set high [expr {max([lindex $widths end-1], [lindex $widths end])}]
    if {$low < $narrowest || $low - $current / [{*}$density $low] > 0
            || $high - $current / [{*}$density [expr {min($high, $widest)}]] < 0} {
        fail "$what: the finger width does not settle: $history um"
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {$middle - $current / [{*}$density [expr {min($middle, $widest)}]] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }

    # a step in the density leaves the bisection at the step, where no width carries the current
    set width [expr {($low + $high) / 2}]
    if {abs($width * [{*}$density [expr {min($width, $widest)}]] / $current - 1) > 0.01} {
        fail "$what: the finger width does not settle: $history um, and no width between carries [format %.3g $current] A"
    }
    return $width
}

# The least finger width that carries CURRENT at a density that depends on it: the tables' narrowest
# where that finger already carries it, else the settled width
proc gimsize::opamp::least_finger {what current density narrowest widest} {
    if {$narrowest * [{*}$density $narrowest] >= $current} {
        return $narrowest
    }
    return [settle_finger $what $current $density $narrowest $widest]
}

# The finger width of a device kind that carries CURRENT at a gm/ID, L and bias, at a corner
proc gimsize::opamp::finger_for {spec what kind corner current gmid length vds vsb {diode 0}} {
    set table [dict get [corner_tables [dict get $spec corners $corner]] $kind]
    set widths [dict get $table width]
    return [settle_finger $what $current [list gimsize::opamp::density $spec $kind $corner $gmid $length $vds $vsb $diode] \
        [lindex $widths 0] [lindex $widths end]]
}

proc gimsize::opamp::micron {value} {
    return [expr {round($value * 100) / 100.0}]
}

# bias of a device at its sizing corner from an earlier pass, or a first guess
proc gimsize::opamp::bias_of {previous name vds vsb} {
    if {[dict exists $previous points $name]} {
        return [list [dict get $previous points $name vds] [dict get $previous points $name vsb]]
    }
    return [list $vds $vsb]
}

# One pass of the sizing. PREVIOUS holds each device's VDS and VSB at its sizing corner from the pass
# before, so that the second pass sizes at the bias the first one reaches.
proc gimsize::opamp::size_pass {spec previous} {
    set unit [choice $spec bias unit]
    set bias [lindex [dict get $spec conditions bias] 0]
    set load_current_ratio [expr {$bias / $unit}]
    if {abs($load_current_ratio - round($load_current_ratio)) > 1e-6} {
        fail "the bias current [format %g $bias] A is no whole number of units of [format %g $unit] A"
    }
    set bias_fingers [expr {int(round($load_current_ratio))}]
    set devices {}
    set notes {}

    # reference: MB1 of bias_fingers unit fingers, MB2 of the bias line's (as many unless the design
    # gives fewer), MN12 of one
    set line_fingers [expr {int([choice_or $spec bias line $bias_fingers])}]
    set corner [choice $spec reference corner]
    set length [choice $spec reference l]
    lassign [bias_of $previous MB1 1.0 0] vds vsb
    set finger [micron [finger_for $spec MB1 nmos $corner $unit [choice $spec reference gmid] $length $vds $vsb 1]]
    dict set devices MB1 [dict create w [expr {$finger * $bias_fingers}] l $length ng $bias_fingers]
    dict set devices MB2 [dict create w [expr {$finger * $line_fingers}] l $length ng $line_fingers]
    dict set devices MN12 [dict create w $finger l $length ng 1]

    # PMOS sources: one unit a finger
    set corner [choice $spec source corner]
    set length [choice $spec source l]
    lassign [bias_of $previous MB3 1.0 0] vds vsb
    set source_finger [micron [finger_for $spec MB3 pmos $corner $unit [choice $spec source gmid] $length $vds $vsb 1]]
    dict set devices MB3 [dict create w [expr {$source_finger * $line_fingers}] l $length ng $line_fingers]
    set control_units [expr {int([choice_or $spec control units 1])}]
    dict set devices MP8 [dict create w [expr {$source_finger * $control_units}] l $length ng $control_units]
    foreach name {MP16 MP15} {
        dict set devices $name [dict create w $source_finger l $length ng 1]
    }

    # sink of N1 and its diode
    set corner [choice $spec sink corner]
    set length [choice $spec sink l]
    lassign [bias_of $previous MN17 1.0 0] vds vsb
    set width [micron [finger_for $spec MN17 nmos $corner $unit [choice $spec sink gmid] $length $vds $vsb 1]]
    dict set devices MN17 [dict create w $width l $length ng 1]
    dict set devices MN9 [dict create w [expr {$width * $control_units}] l $length ng $control_units]

    # Cc from the GBW row where Cc is high, tail from gm1 and the slew rate
    set gbw_corner [choice $spec compensation gbw_corner]
    set passive [corner_passives [dict get $spec corners $gbw_corner] [dict get $spec design]]
    set units [expr {int([choice $spec compensation units])}]
    set cc [expr {$units * [dict get $passive unit]}]
    variable pi
    if {[dict exists $spec gbw_target]} {
        lassign [dict get $spec gbw_target] gbw reason
    } else {
        lassign [gbw_target $spec] gbw reason
    }
    set gbw [expr {$gbw * [choice $spec compensation gbw_margin]}]
    set gm1 [expr {2 * $pi * $gbw * $cc}]
    set floor [noise_gm1 $spec $previous]
    if {$floor ne "" && $floor > $gm1} {
        set gm1 $floor
        set at [gimsize::sizing::frequency_text [dict get $spec rows noise at]]
        set reason "noise [format %g [dict get $spec rows noise max]] nV/rtHz at $at"
    }
    # whole units of tail current: the count whose pair gm/ID comes nearest the design's, within the slew row
    set gmid [choice $spec pair gmid]
    set slew 0.0
    if {[dict exists $spec rows slew min]} {
        set slew [expr {[row $spec slew min] * 1e6 * [choice $spec compensation slew_margin] * $cc}]
    }
    set ideal [expr {2 * $gm1 / $gmid / $unit}]
    set tail_fingers ""
    foreach count [list [expr {int(floor($ideal))}] [expr {int(ceil($ideal))}]] {
        if {$count < 1 || $count * $unit < $slew} {
            continue
        }
        if {$tail_fingers eq "" || abs(2 * $gm1 / ($count * $unit) - $gmid) < abs(2 * $gm1 / ($tail_fingers * $unit) - $gmid)} {
            set tail_fingers $count
        }
    }
    if {$tail_fingers eq ""} {
        set tail_fingers [expr {int(ceil($slew / $unit - 1e-9))}]
    }
    set tail [expr {$tail_fingers * $unit}]
    set gmid [expr {2 * $gm1 / $tail}]

    # the supply that the tail alone already commits: reference, bias line, tail, the sources of N2, VBN
    # and VCN, the control stack and the output's idle current
    set committed [expr {($bias + ($line_fingers + 3 + $control_units + [choice $spec output ratio]) * $unit + $tail) * 1e6}]
    set ceilings {}
    if {[dict exists $spec rows supply max]} {
        lappend ceilings limit [dict get $spec rows supply max]
    }
    if {[dict exists $spec supply_budget]} {
        lappend ceilings budget [expr {[dict get $spec supply_budget] * 1e6}]
    }
    foreach {word ceiling} $ceilings {
        if {$committed <= $ceiling} {
            continue
        }
        set message "supply at $gbw_corner: [format %.0f $committed] uA before the output swings, above the $word of [format %g $ceiling], for a tail of [format %.0f [expr {$tail * 1e6}]] uA that gm1 of [format %.0f [expr {$gm1 * 1e6}]] uS needs"
        if {$reason ne ""} {
            append message " for $reason"
        }
        return -code error -errorcode {GIMSIZE INFEASIBLE} $message
    }

    # The closed-loop impedance above the first pole is about 2 pi f Cc / (gm1 gm_out), and the network
    # reads it higher still. With the output's idle current at the design's most gm/ID that is a bound
    # the sizing cannot beat, unless the swing rows widen the output beyond that gm/ID.
    if {[dict exists $spec rows output_impedance max]} {
        set row [dict get $spec rows output_impedance]
        set most [expr {2 * [choice $spec output ratio] * $unit * [choice $spec output gmid_max]}]
        set least [expr {2 * $pi * [dict get $row up_to] * $cc / ($gm1 * $most)}]
        if {$least > [dict get $row max]} {
            set at [gimsize::sizing::frequency_text [dict get $row up_to]]
            return -code error -errorcode {GIMSIZE INFEASIBLE} \
                "output_impedance at $gbw_corner: at least [format %.0f $least] Ohm at $at with gm1 of [format %.0f [expr {$gm1 * 1e6}]] uS, Cc of [format %.3g [expr {$cc * 1e12}]] pF and the output's [format %.0f [expr {$most * 1e6}]] uS at its idle current and most gm/ID, above the limit of [format %g [dict get $row max]]"
        }
    }
    dict set devices MP5 [dict create w [expr {$source_finger * $tail_fingers}] l [choice $spec source l] ng $tail_fingers]
    if {$floor ne "" && $gm1 == $floor} {
        lappend notes "gm1 [format %.1f [expr {$gm1 * 1e6}]] uS from the pair's and mirror's noise at [choice $spec pair corner], above [format %.1f [expr {2 * $pi * $gbw * $cc * 1e6}]] uS from GBW [format %.3g [expr {$gbw / 1e6}]] MHz and Cc [format %.3g [expr {$cc * 1e12}]] pF; tail $tail_fingers units"
    } elseif {$reason eq ""} {
        lappend notes "gm1 [format %.1f [expr {$gm1 * 1e6}]] uS from GBW [format %.3g [expr {$gbw / 1e6}]] MHz and Cc [format %.3g [expr {$cc * 1e12}]] pF at $gbw_corner; tail $tail_fingers units"
    } else {
        lappend notes "gm1 [format %.1f [expr {$gm1 * 1e6}]] uS from GBW [format %.3g [expr {$gbw / 1e6}]] MHz (for [lrange $reason 1 end]) and Cc [format %.3g [expr {$cc * 1e12}]] pF at $gbw_corner; tail $tail_fingers units"
    }

    # input pair at that gm/ID at its sizing corner, in steps of whole fingers
    set corner [choice $spec pair corner]
    set length [choice $spec pair l]
    set corner_vdd [dict get $spec corners $corner vdd]
    lassign [bias_of $previous MP1 0.8 [expr {$corner_vdd - 2.6}]] vds vsb
    set vsb [expr {max(0.0, $vsb)}]
    set finger [choice $spec pair finger]
    set width [expr {$tail / 2 / [density $spec pmos $corner $gmid $length $vds $vsb 0 $finger]}]
    set step [expr {int([choice $spec pair step])}]
    set pair_fingers [expr {$step * max(1, int(round($width / $finger / $step)))}]
    foreach name {MP1 MP2} {
        dict set devices $name [dict create w [expr {$finger * $pair_fingers}] l $length ng $pair_fingers]
    }

    # mirror at its gm/ID, with its fingers
    set corner [choice $spec mirror corner]
    set length [choice $spec mirror l]
    lassign [bias_of $previous MN3 1.0 0] vds vsb
    set fingers [expr {int([choice $spec mirror fingers])}]
    set current [expr {$tail / 2 / $fingers}]
    set finger [micron [finger_for $spec MN3 nmos $corner $current [choice $spec mirror gmid] $length $vds $vsb 1]]
    foreach name {MN3 MN4} {
        dict set devices $name [dict create w [expr {$finger * $fingers}] l $length ng $fingers]
    }

    # class-AB control at half of MP8's units each, its stack devices at one unit and at the same density,
    # so that the translinear loops hold
    set corner [choice $spec control corner]
    set length [choice $spec control l]
    set gmid [choice $spec control gmid]
    set share [expr {$control_units * $unit / 2}]
    lassign [bias_of $previous MPC 0.4 0.6] vds vsb
    set width [micron [finger_for $spec MPC pmos $corner $share $gmid $length $vds $vsb]]
    dict set devices MPC [dict create w $width l $length ng 1]
    set width [micron [finger_for $spec MP11 pmos $corner $unit $gmid $length $vds $vsb]]
    dict set devices MP11 [dict create w $width l $length ng 1]
    lassign [bias_of $previous MNC 0.4 0.8] vds vsb
    set width [micron [finger_for $spec MNC nmos $corner $share $gmid $length $vds $vsb]]
    dict set devices MNC [dict create w $width l $length ng 1]
    set width [micron [finger_for $spec MN14 nmos $corner $unit $gmid $length $vds $vsb]]
    dict set devices MN14 [dict create w $width l $length ng 1]

    # output devices: the idle current at the output gm/ID, or the swing current at the gate drive
    set length [choice $spec output l]
    set ratio [choice $spec output ratio]
    set idle [expr {$ratio * $unit}]
    set corner [choice $spec output corner]
    set vdd [dict get $spec corners $corner vdd]
    set vcm [lindex [dict get $spec conditions common_mode] 0]
    set gmid [choice $spec output gmid]
    set needed [pole_gmid $spec $previous $idle]
    set ceiling [choice $spec output gmid_max]
    if {$needed ne "" && $needed > $gmid} {
        if {$needed > $ceiling} {
            lappend notes "output gm/ID [format %.2f $needed] wanted for the second pole, held at the design's most, $ceiling"
            set needed $ceiling
        } else {
            lappend notes "output gm/ID [format %.2f $needed] for the second pole, above the design's $gmid"
        }
        set gmid $needed
    }
    # A matched output takes one finger of its stack device for each unit of the ratio, so that the loop's
    # devices share one finger width. Otherwise the output's fingers are the design's, and each stack
    # device is sized to carry one unit at the VGS and VDS at which its output device carries the idle
    # current. The current per um differs between fingers (an NMOS of 1.2 um carries up to twice a
    # 10 um one's at -40 C), so a stack device of the output's W over the ratio would set the idle
    # current away from the design's where it is narrow.
    set matched [expr {int([choice_or $spec output match 0])}]
    if {$matched && abs($ratio - round($ratio)) > 1e-9} {
        fail "a matched output needs a whole class-AB ratio, not [format %g $ratio]"
    }
    set count [expr {int(round($ratio))}]
    lassign [dict get $spec conditions swing_load] resistance level
    set gate [choice $spec output drive]
    set margin [choice $spec output margin]
    set output_corner $corner
    set tabs [corner_tables [dict get $spec corners $output_corner]]
    set outputs [list MP6 pmos finger_p MP10 [expr {$vdd - $vcm}] MN7 nmos finger_n MN13 $vcm]
    foreach {name kind finger_key mirror idle_vds} $outputs {
        set widths [dict get $tabs $kind width]
        set narrowest [lindex $widths 0]
        set widest [lindex $widths end]

        # idle current at the output gm/ID
        if {$matched} {
            set finger [least_finger $name [expr {$idle / $count}] \
                [list gimsize::opamp::density $spec $kind $output_corner $gmid $length $idle_vds 0 0] $narrowest $widest]
        } else {
            set finger [choice $spec output $finger_key]
            set width [expr {$idle / [density $spec $kind $output_corner $gmid $length $idle_vds 0 0 $finger]}]
        }

        # swing current at the gate drive at every corner
        dict for {swing_corner values} [dict get $spec corners] {
            if {$kind eq "pmos"} {
                set headroom [row $spec swing_high max]
                set needed [expr {$margin * ([dict get $values vdd] - $headroom - $level) / $resistance}]
            } else {
                set headroom [row $spec swing_low max]
                set needed [expr {$margin * ($level - $headroom) / $resistance}]
            }
            if {$matched} {
                set finger [expr {max($finger, [least_finger $name [expr {$needed / $count}] \
                    [list gimsize::opamp::drive $spec $kind $swing_corner $length $gate $headroom] $narrowest $widest])}]
            } else {
                set width [expr {max($width, $needed / [drive $spec $kind $swing_corner $length $gate $headroom $finger])}]
            }
        }

        if {$matched} {
            set finger [expr {ceil($finger * 100 - 1e-9) / 100.0}]
            dict set devices $name [dict create w [micron [expr {$finger * $count}]] l $length ng $count]
            dict set devices $mirror [dict create w $finger l $length ng 1]
            continue
        }
        set fingers [expr {int(ceil($width / $finger - 1e-9))}]
        set size [dict create w [expr {$finger * $fingers}] l $length ng $fingers]
        dict set devices $name $size
        set vgs [vgs_for $tabs $size $name $idle $idle_vds 0]
        set drive [list gimsize::opamp::drive $spec $kind $output_corner $length $vgs $idle_vds]
        set width [settle_finger $mirror $unit $drive $narrowest $widest]
        dict set devices $mirror [dict create w [micron $width] l $length ng 1]
    }

    # RZ's length is left to tune_zero, once the devices are sized
    return [dict create devices $devices compensation [dict create units $units unit [choice $spec compensation unit]] \
        rz [dict create w [choice $spec compensation rz_width] l 10.0] notes $notes]
}

# N1's capacitance and the output's load at an operating point
proc gimsize::opamp::pole_capacitances {spec op} {
    set first 0.0
    foreach {device terms} {MP2 {cdb cgd} MN4 {cdb cgd} MN9 {cdb cgd} MPC {cdb cgd} MNC {cgs} MN7 {cgg}} {
        foreach term $terms {
            set first [expr {$first + [dict get $op devices $device $term]}]
        }
    }
    set load [expr {[output_load $spec] + [dict get $op devices MP6 cdb] + [dict get $op devices MN7 cdb]}]
    return [list $first $load]
}

# The gm/ID of the output devices at the idle current that puts the second pole at the design's multiple
# of gm1/(2 pi Cc), at the corner of the margin, with the capacitances of the pass before. Empty in the
# first pass.
proc gimsize::opamp::pole_gmid {spec previous idle} {
    variable pi
    if {![dict exists $previous sizes]} {
        return ""
    }
    set sizes [dict get $previous sizes]
    set corner [dict get $spec corners [choice $spec compensation pm_corner]]
    set op [operating_point $spec $sizes $corner]
    set passive [corner_passives $corner [dict get $spec design]]
    set cc [expr {[dict get $sizes compensation units] * [dict get $passive unit]}]
    lassign [pole_capacitances $spec $op] first load
    set unity [expr {[dict get $op devices MP2 gm] / (2 * $pi * $cc)}]
    set pole [expr {[choice $spec compensation p2] * $unity}]
    set gm_out [expr {2 * $pi * $pole * ($first * $load + $cc * ($first + $load)) / $cc}]
    return [expr {$gm_out / (2 * $idle)}]
}

# The second pole at an operating point, gm_out Cc / (C1 CL + Cc (C1 + CL)) in Hz: pole, gm_out, C1, CL, Cc
proc gimsize::opamp::second_pole {spec sizes op} {
    variable pi
    set cc [expr {[dict get $sizes compensation units] * [dict get $op passives unit]}]
    set gm_out [expr {[dict get $op devices MP6 gm] + [dict get $op devices MN7 gm]}]
    lassign [pole_capacitances $spec $op] first load
    set pole [expr {$gm_out * $cc / ($first * $load + $cc * ($first + $load)) / (2 * $pi)}]
    return [list $pole $gm_out $first $load $cc]
}

# The zero's place below the second pole: of the ratios from 0.3 to 1 in steps of 0.05, and then in
# steps of 0.01 around the best of them, the one with the largest least margin over the corners and the
# crossings, as long as the gain above the zero, gm1 (RZ - 1/gm_out), stays below the design's plateau
# at every corner. Near 1 the gain flattens at the crossing and the unity-gain frequency moves far for a
# small change. The margin falls by about 0.4 degrees for each 0.01 of the ratio above the plateau's, so
# the finer steps matter. The operating points do not depend on RZ, so only the network is solved again.
# Where no ratio keeps the plateau, the one nearest it is taken and noted, so that the refusal names it
# with every other row that misses.
proc gimsize::opamp::tune_zero {spec sizes} {
    set plateau [choice $spec compensation plateau]
    set ops {}
    dict for {name corner} [dict merge [dict get $spec corners] [crossings $spec]] {
        set op [operating_point $spec $sizes $corner]
        dict set op passives [corner_passives $corner [dict get $spec design]]
        dict set ops $name $op
    }
    set margin_corner [choice $spec compensation pm_corner]
    # The least margin has one peak over the ratio, so the scan stops after two falls in a row.
    set trials {}
    set falls 0
    set previous ""
    for {set step 0} {$step <= 14 && $falls < 2} {incr step} {
        set trial [zero_trial $spec $sizes $ops [expr {0.3 + 0.05 * $step}] $plateau]
        lappend trials $trial
        set least [lindex $trial 3 0]
        if {$least ne "" && $previous ne ""} {
            set falls [expr {$least < $previous ? $falls + 1 : 0}]
        }
        if {$least ne ""} {
            set previous $least
        }
    }
    set best ""
    foreach trial $trials {
        if {[lindex $trial 3] ne "" && ($best eq "" || [lindex $trial 3 0] > [lindex $best 3 0])} {
            set best $trial
        }
    }
    if {$best ne ""} {
        set center [lindex $best 1]
        foreach offset {-4 -3 -2 -1 1 2 3 4} {
            set ratio [expr {round($center * 100 + $offset) / 100.0}]
            if {$ratio < 0.3 || $ratio > 1.0} {
                continue
            }
            set trial [zero_trial $spec $sizes $ops $ratio $plateau]
            if {[lindex $trial 3] ne "" && [lindex $trial 3 0] > [lindex $best 3 0]} {
                set best $trial
            }
        }
        lassign $best sizes ratio flat least
    } else {
        set flattest [lindex [lsort -real -index {2 0} $trials] 0]
        lassign $flattest sizes ratio flat
        lassign [zero_trial $spec $sizes $ops $ratio Inf] sizes ratio flat least
        dict set sizes plateau [list [lindex $flat 1] [lindex $flat 0] $plateau]
    }
    lassign $least margin where
    lassign [second_pole $spec $sizes [dict get $ops $margin_corner]] pole gm_out first
    dict lappend sizes notes "second pole [format %.1f [expr {$pole / 1e6}]] MHz at $margin_corner (gm_out [format %.0f [expr {$gm_out * 1e6}]] uS, C1 [format %.0f [expr {$first * 1e15}]] fF)"
    dict lappend sizes notes "zero at [format %.2f $ratio] of the second pole, RZ l [dict get $sizes rz l] um: least margin [format %.1f $margin] deg at [place $where], gain above the zero up to [format %.2f [lindex $flat 0]]"
    return $sizes
}

# RZ for the zero at RATIO of the second pole at the margin corner: sizes, ratio, the gain above the zero
# {level corner} at its highest over the corners, and the least margin {deg name} over OPS, empty where
# that gain is above PLATEAU.
proc gimsize::opamp::zero_trial {spec sizes ops ratio plateau} {
    set trial [resistor_for $spec $sizes [dict get $ops [choice $spec compensation pm_corner]] $ratio]
    set corners [dict keys [dict get $spec corners]]
    set flat [list 0.0 ""]
    foreach name $corners {
        set op [dict get $ops $name]
        set gm_out [expr {[dict get $op devices MP6 gm] + [dict get $op devices MN7 gm]}]
        set level [expr {[dict get $op devices MP2 gm] * ([rz_value $trial [dict get $op passives]] - 1.0 / $gm_out)}]
        if {$level > [lindex $flat 0]} {
            set flat [list $level $name]
        }
    }
    if {[lindex $flat 0] > $plateau} {
        return [list $trial $ratio $flat ""]
    }
    set least ""
    dict for {name op} $ops {
        set margin [expr {180 + [dict get [response [branches $spec $trial $op]] phase]}]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $name]
        }
    }
    return [list $trial $ratio $flat $least]
}

# Crossings of the margin

# The crossings of the corners' span at which the margin is predicted besides the corners: every process
# and every supply of the span at its hottest temperature, with the passives whose Cc unit is smallest
# (and RZ lowest of equals). Hot devices lower gm_out and raise 1/gm_out, which takes the zero up, and low
# Cc and RZ raise the unity-gain frequency and take the zero up further, while process and supply move the
# margin by about a degree either way and not in step. A crossing that is one of the corners is left out.
# Names read PROCESS_VDDV_TEMPC_PASSIVES, such as ss_3.0V_125C_bcs.
proc gimsize::opamp::crossings {spec} {
    set processes {}
    set supplies {}
    set hottest ""
    set passives {}
    dict for {name corner} [dict get $spec corners] {
        lappend processes [dict get $corner process]
        lappend supplies [dict get $corner vdd]
        set temperature [dict get $corner temp]
        if {$hottest eq "" || $temperature > $hottest} {
            set hottest $temperature
        }
        lappend passives [list [dict get $corner res] [dict get $corner cap]]
    }
    set least ""
    foreach pair [lsort -unique $passives] {
        lassign $pair res cap
        set values [corner_passives [dict create res $res cap $cap temp $hottest] [dict get $spec design]]
        set key [list [dict get $values unit] [expr {[dict get $values offset] + 10 * [dict get $values slope]}]]
        if {$least eq "" || [lindex $key 0] < [lindex $least 0 0]
                || ([lindex $key 0] == [lindex $least 0 0] && [lindex $key 1] < [lindex $least 0 1])} {
            set least [list $key $res $cap]
        }
    }
    lassign $least - res cap
    set result {}
    foreach process [lsort -unique $processes] {
        foreach vdd [lsort -real -unique $supplies] {
            set corner [dict create process $process vdd $vdd temp $hottest res $res cap $cap]
            if {[corner_named $spec $corner] ne ""} {
                continue
            }
            dict set result [crossing_name $corner] $corner
        }
    }
    return $result
}

# the name of a corner of the specification that CORNER is, or empty
proc gimsize::opamp::corner_named {spec corner} {
    dict for {name values} [dict get $spec corners] {
        set same 1
        foreach key {process temp res cap} {
            if {[dict get $values $key] ne [dict get $corner $key]} {
                set same 0
            }
        }
        if {$same && [dict get $values vdd] == [dict get $corner vdd]} {
            return $name
        }
    }
    return ""
}

proc gimsize::opamp::crossing_name {corner} {
    set vdd [format %g [dict get $corner vdd]]
    if {[string first . $vdd] < 0} {
        append vdd .0
    }
    set passives [dict get $corner res]
    if {[dict get $corner cap] ne $passives} {
        fail "a crossing needs res and cap at one corner, not [dict get $corner res] and [dict get $corner cap]"
    }
    return "[dict get $corner process]_${vdd}V_[format %g [dict get $corner temp]]C_$passives"
}

# a corner or crossing as the report names it: ss_3.0V_125C_bcs as "ss, 3.0 V, 125 C, bcs"
proc gimsize::opamp::place {name} {
    if {[regexp {^([a-z]+)_([0-9.]+)V_(-?[0-9.]+)C_([a-z]+)$} $name -> process vdd temperature passives]} {
        return "$process, $vdd V, $temperature C, $passives"
    }
    return $name
}

# gain, unity-gain frequency and margin at a crossing
proc gimsize::opamp::predict_margin {spec sizes corner} {
    set op [operating_point $spec $sizes $corner]
    dict set op passives [corner_passives $corner [dict get $spec design]]
    set response [response [branches $spec $sizes $op]]
    dict set op figures [dict create gain_db [expr {20 * log10([dict get $response gain])}] \
        ugf_mhz [expr {[dict get $response unity] / 1e6}] pm_deg [expr {180 + [dict get $response phase]}]]
    return $op
}

# the least margin over the predictions and crossings: value, name
proc gimsize::opamp::least_margin {predictions crossings} {
    set least ""
    dict for {name op} [dict merge $predictions $crossings] {
        set margin [dict get $op figures pm_deg]
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $name]
        }
    }
    return $least
}

# RZ's length for the zero at RATIO of the second pole at the margin corner's operating point
proc gimsize::opamp::resistor_for {spec sizes op ratio} {
    variable pi
    set passive [dict get $op passives]
    lassign [second_pole $spec $sizes $op] pole gm_out first load cc
    set resistance [expr {1.0 / $gm_out + 1.0 / (2 * $pi * $ratio * $pole * $cc)}]
    set length [micron [expr {($resistance - [dict get $passive offset]) / [dict get $passive slope]}]]
    if {$length < 1.0} {
        fail "RZ of [format %.0f $resistance] Ohm needs an rppd shorter than 1 um at width [dict get $sizes rz w] um"
    }
    dict set sizes rz l $length
    dict set sizes rz ratio $ratio
    return $sizes
}

# each device's VDS and VSB at its group's sizing corner
proc gimsize::opamp::biases {spec sizes} {
    variable devices
    set result [dict create sizes $sizes]
    set ops {}
    dict for {name device} $devices {
        set group [lindex $device 1]
        if {$group in {stack output}} {
            continue
        }
        if {$group eq "pair"} {
            set corner [choice $spec pair corner]
        } else {
            set corner [choice $spec $group corner]
        }
        if {![dict exists $ops $corner]} {
            dict set ops $corner [operating_point $spec $sizes [dict get $spec corners $corner]]
        }
        set point [dict get $ops $corner devices $name]
        dict set result points $name [dict create vds [dict get $point vds] vsb [dict get $point vsb]]
    }
    return $result
}

# Offset: the largest term is enlarged until the sum fits the row with the design's margin; the pair
# takes more fingers, the mirror a longer L at the same gm/ID.
proc gimsize::opamp::fit_offset {spec sizes} {
    set limit [expr {[row $spec offset max] / 3.0 / [choice $spec offset margin] * 1e-3}]
    set corner [dict get $spec corners [choice $spec offset corner]]
    for {set round 0} {$round < 20} {incr round} {
        set op [operating_point $spec $sizes $corner]
        lassign [offset_sigma $sizes $op] sigma terms
        if {$sigma <= $limit} {
            return $sizes
        }
        set largest ""
        dict for {pair term} $terms {
            if {$largest eq "" || $term > [dict get $terms $largest]} {
                set largest $pair
            }
        }
        switch -- $largest {
            MP1/MP2 {
                set step [expr {int([choice $spec pair step])}]
                foreach name {MP1 MP2} {
                    set ng [expr {[dict get $sizes devices $name ng] + $step}]
                    dict set sizes devices $name w [expr {[choice $spec pair finger] * $ng}]
                    dict set sizes devices $name ng $ng
                }
            }
            MN3/MN4 {
                foreach name {MN3 MN4} {
                    set size [dict get $sizes devices $name]
                    dict set sizes devices $name l [micron [expr {[dict get $size l] * 1.25}]]
                    dict set sizes devices $name w [micron [expr {[dict get $size w] * 1.25}]]
                }
            }
            default {
                fail "offset sigma [format %.3f [expr {$sigma * 1e3}]] mV exceeds [format %.3f [expr {$limit * 1e3}]] mV, most of it from $largest, which the sizing does not enlarge"
            }
        }
    }
    fail "offset: no fit in 20 rounds"
}

# Sizes the block of SPEC: three passes, the offset fit, the zero's place, and the predictions at every
# corner. Returns sizes, predictions by corner and the sizing's notes.
#
# gm1 is sized on gm1/(2 pi Cc), and the unity-gain frequency of the whole transfer function can fall
# below it when the second pole comes down (a larger load, say). Where it misses the GBW row at the GBW
# corner, the margin on gm1 is raised by 10% and the block sized again. Where the output impedance misses
# its limit at a corner, the second pole's multiple is raised by 20%, so that the output devices take a
# higher gm/ID up to the design's most. Where the least phase margin over the corners and the crossings
# falls below the aim, that multiple is raised by 10%. These are tried up to five times in all, and the
# GBW that gm1 is sized for is fixed before the first.
proc gimsize::opamp::size {spec} {
    set corner [choice $spec compensation gbw_corner]
    set margin [choice $spec compensation gbw_margin]
    set multiple [choice $spec compensation p2]
    set target [gbw_target $spec]
    set before ""
    set shortfalls {}
    set raised ""
    for {set round 0} {$round <= 5} {incr round} {
        set trial $spec
        dict set trial gbw_target $target
        dict set trial design compensation gbw_margin $margin
        dict set trial design compensation p2 $multiple
        set sizes [size_pass $trial {}]
        set sizes [size_pass $trial [biases $trial $sizes]]
        set sizes [size_pass $trial [biases $trial $sizes]]
        set sizes [fit_offset $trial $sizes]
        set sizes [tune_zero $trial $sizes]
        set predictions {}
        dict for {name values} [dict get $spec corners] {
            dict set predictions $name [predict_corner $trial $sizes $values]
        }
        set short ""
        if {[dict exists $spec rows gbw min]} {
            set wanted [dict get $spec rows gbw min]
            set unity [dict get $predictions $corner figures ugf_mhz]
            if {$unity < $wanted} {
                set short "unity-gain frequency [format %.2f $unity] MHz at $corner below [format %g $wanted] MHz with gm1 margin [format %.3g $margin]"
                set margin [expr {$margin * 1.1}]
            }
        }
        if {$short eq "" && [dict exists $spec rows output_impedance max]} {
            set limit [dict get $spec rows output_impedance max]
            dict for {name op} $predictions {
                set impedance [dict get $op figures zout_ohm]
                if {$short eq "" && $impedance > $limit} {
                    set short "output impedance [format %.0f $impedance] Ohm at $name above [format %g $limit] Ohm with the second pole at [format %.3g $multiple] times gm1/(2 pi Cc)"
                    set multiple [expr {$multiple * 1.2}]
                }
            }
        }
        set crossed {}
        dict for {name values} [crossings $trial] {
            dict set crossed $name [predict_margin $trial $sizes $values]
        }
        # a higher second pole that lowers the least margin (wider output devices load N1 more) is undone
        set shortfall [margin_shortfall $spec $predictions $crossed]
        if {$raised ne "" && $shortfall ne "" && [lindex $shortfall 2] < [lindex $raised 0]} {
            lassign [lindex $raised 1] sizes predictions crossed
            set shortfalls [lrange $shortfalls 0 end-1]
            break
        }
        set raised ""
        if {$short eq "" && $shortfall ne ""} {
            lassign $shortfall least where
            set short "phase margin [format %.1f $least] deg at [place $where] below the aim of [format %g [margin_aim $spec [dict exists $crossed $where]]] with the second pole at [format %.3g $multiple] times gm1/(2 pi Cc)"
            set multiple [expr {$multiple * 1.1}]
            set raised [list [lindex $shortfall 2] [list $sizes $predictions $crossed]]
        }
        # an output at its most gm/ID leaves the sizes as they were
        if {$short eq "" || [dict get $sizes devices] eq $before} {
            break
        }
        set before [dict get $sizes devices]
        lappend shortfalls $short
    }
    dict set sizes notes [concat $shortfalls [dict get $sizes notes]]
    return [dict create sizes $sizes predictions $predictions crossings $crossed]
}

# The margin that the sizing holds at the corners: the design's aim, or the row where that is higher. At
# the crossings it holds the design's crossing_pm where given, and the same otherwise.
proc gimsize::opamp::margin_aim {spec {crossing 0}} {
    if {$crossing && [dict exists $spec design compensation crossing_pm]} {
        return [choice $spec compensation crossing_pm]
    }
    set aim [choice $spec compensation pm]
    if {[dict exists $spec rows phase_margin min]} {
        set aim [expr {max($aim, [dict get $spec rows phase_margin min])}]
    }
    return $aim
}

# The least margin below its aim over the corners and the crossings: {margin name} with the largest
# shortfall, or empty where every margin holds its aim
proc gimsize::opamp::margin_shortfall {spec predictions crossings} {
    set worst ""
    foreach {group crossing} [list $predictions 0 $crossings 1] {
        set aim [margin_aim $spec $crossing]
        dict for {name op} $group {
            set margin [dict get $op figures pm_deg]
            if {$margin < $aim && ($worst eq "" || $margin - $aim < [lindex $worst 2])} {
                set worst [list $margin $name [expr {$margin - $aim}]]
            }
        }
    }
    return $worst
}

# Figures against the rows: a list of {figure corner value bound limit} that fail. The margin is held at
# the crossings as well, and a zero that no RZ could keep below the plateau is a miss of the margin.
proc gimsize::opamp::misses {spec predictions {crossings {}} {sizes {}}} {
    set misses {}
    set pm_target [margin_aim $spec]
    if {[dict exists $sizes plateau]} {
        lassign [dict get $sizes plateau] corner flat plateau
        lappend misses [list "phase_margin (gain above the zero)" $corner $flat max $plateau]
    }
    dict for {corner op} $crossings {
        if {[dict get $op figures pm_deg] < [margin_aim $spec 1]} {
            lappend misses [list phase_margin $corner [dict get $op figures pm_deg] min [margin_aim $spec 1]]
        }
    }
    dict for {corner op} $predictions {
        set figures [dict get $op figures]
        foreach {figure key bound} {gain gain_db min gbw ugf_mhz min slew slew_v_us min supply idd_ua max} {
            if {![dict exists $spec rows $figure $bound]} {
                continue
            }
            set limit [dict get $spec rows $figure $bound]
            set value [dict get $figures $key]
            if {($bound eq "min" && $value < $limit) || ($bound eq "max" && $value > $limit)} {
                lappend misses [list $figure $corner $value $bound $limit]
            }
        }
        if {[dict get $figures pm_deg] < $pm_target} {
            lappend misses [list phase_margin $corner [dict get $figures pm_deg] min $pm_target]
        }
        if {[dict exists $spec supply_budget] && [dict get $figures idd_ua] > [dict get $spec supply_budget] * 1e6} {
            lappend misses [list supply_budget $corner [dict get $figures idd_ua] max [expr {[dict get $spec supply_budget] * 1e6}]]
        }
        set stretch [expr {[dict exists $spec rows noise stretch] && [dict get $spec rows noise stretch]}]
        if {[dict exists $spec rows noise max] && [dict exists $figures noise_nv] && !$stretch
                && [dict get $figures noise_nv] > [dict get $spec rows noise max]} {
            lappend misses [list noise $corner [dict get $figures noise_nv] max [dict get $spec rows noise max]]
        }
        if {[dict exists $figures zout_ohm] && [dict get $figures zout_ohm] > [dict get $spec rows output_impedance max]} {
            lappend misses [list output_impedance $corner [dict get $figures zout_ohm] max [dict get $spec rows output_impedance max]]
        }
    }
    if {[dict exists $spec rows offset max]} {
        set corner [choice $spec offset corner]
        set three [expr {3 * [dict get $predictions $corner figures vos_sigma_mv]}]
        if {$three > [dict get $spec rows offset max]} {
            lappend misses [list offset $corner $three max [dict get $spec rows offset max]]
        }
    }
    return $misses
}
