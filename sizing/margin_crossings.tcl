# Predicted phase margin of a fresh sizing at every crossing of the process, supply, temperature and
# passive corners that the specification's corners span, least first. It builds any table it needs.
#   tclsh sizing/margin_crossings.tcl SPEC [TABLES]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require gimsize

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh sizing/margin_crossings.tcl SPEC \[TABLES\]"
    exit 2
}
set options [list -write 0 -jobs 2]
if {[llength $argv] == 2} {
    lappend options -tables [lindex $argv 1]
}
set result [gimsize::size [lindex $argv 0] {*}$options]
set spec [dict get $result spec]
set sizes [dict get $result sizes]

# the span of the corners
foreach key {process vdd temp passives} {
    set span($key) {}
}
dict for {name corner} [dict get $spec corners] {
    foreach key {process vdd temp} {
        lappend span($key) [dict get $corner $key]
    }
    lappend span(passives) [list [dict get $corner res] [dict get $corner cap]]
}

set rows {}
foreach process [lsort -unique $span(process)] {
    foreach vdd [lsort -real -unique $span(vdd)] {
        foreach temperature [lsort -real -unique $span(temp)] {
            foreach passives [lsort -unique $span(passives)] {
                lassign $passives res cap
                set corner [dict create process $process vdd $vdd temp $temperature res $res cap $cap]
                set figures [dict get [gimsize::opamp::predict_margin $spec $sizes $corner] figures]
                lappend rows [list [dict get $figures pm_deg] [gimsize::opamp::crossing_name $corner] \
                    [dict get $figures ugf_mhz] [gimsize::opamp::corner_named $spec $corner]]
            }
        }
    }
}
puts [format "%-22s %9s %10s  %s" crossing "pm (deg)" "UGF (MHz)" corner]
foreach row [lsort -real -index 0 $rows] {
    lassign $row margin name unity corner
    puts [format "%-22s %9.2f %10.2f  %s" $name $margin $unity $corner]
}
