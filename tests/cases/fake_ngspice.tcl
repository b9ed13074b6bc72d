# Stands in for ngspice on a gimsize sweep deck: writes each raw file of the deck in ngspice's binary format,
# with the points of the dc sweeps in ngspice's order, where quantity Q (1 to 21) of the device of width
# number K is Q + 10 L + 100 VSB + 1000 |VDS| + 10000 |VGS| + 100000 K.
set deck [lindex $argv end]
if {[lindex $argv 0] eq "-v"} {
    puts "ngspice-45 : fake"
    exit 0
}
set channel [open $deck r]
set lines [split [read $channel] \n]
close $channel

set devices 0
set drain 0
foreach line $lines {
    if {[regexp {L (\S+) um, VSB (\S+) V} $line -> length vsb]} {
        continue
    }
    if {[string match Xm* $line]} {
        incr devices
    } elseif {[regexp {^alter vd dc=(\S+)} $line -> drain]} {
    } elseif {[regexp {^dc vg (\S+) (\S+) (\S+)(?: vd (\S+) (\S+) (\S+))?} $line -> start stop step dstart dstop dstep]} {
        if {$dstart eq ""} {
            set drains [list $drain]
        } else {
            set drains {}
            set count [expr {round(($dstop - $dstart) / $dstep)}]
            for {set j 0} {$j <= $count} {incr j} {
                lappend drains [expr {$dstart + $j * $dstep}]
            }
        }
        set gates {}
        set count [expr {round(($stop - $start) / $step)}]
        for {set i 0} {$i <= $count} {incr i} {
            lappend gates [expr {$start + $i * $step}]
        }
    } elseif {[regexp {^write (\S+) (.*)$} $line -> file vectors]} {
        set names [concat v(v-sweep) $vectors]
        set header [list "Title: fake" "Date: none" "Plotname: DC transfer characteristic" "Flags: real" \
            "No. Variables: [llength $names]" "No. Points: [expr {[llength $drains] * [llength $gates]}]" "Variables:"]
        set index 0
        foreach name $names {
            lappend header "\t$index\t$name\tvoltage"
            incr index
        }
        set data ""
        set quantities [expr {([llength $names] - 3) / $devices}]
        foreach vd $drains {
            foreach vg $gates {
                set values [list $vg $vg $vd]
                for {set k 1} {$k <= $devices} {incr k} {
                    for {set q 1} {$q <= $quantities} {incr q} {
                        lappend values [expr {$q + 10 * $length + 100 * $vsb + 1000 * abs($vd) + 10000 * abs($vg) + 100000 * $k}]
                    }
                }
                append data [binary format q* $values]
            }
        }
        set out [open $file wb]
        puts -nonewline $out "[join $header \n]\nBinary:\n$data"
        close $out
    }
}
