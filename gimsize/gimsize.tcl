# gimsize: gm/ID tables of the 3.3 V devices of IHP SG13G2, and sizing from them
package require Tcl 8.6

namespace eval gimsize {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname $library]
}

foreach file {grid.tcl tables.tcl gmid.tcl autozero.tcl chart.tcl spec.tcl xschem.tcl opamp.tcl amplifier.tcl sizing.tcl} {
    set path [file join $gimsize::library $file]
    if {[file exists $path]} {
        source $path
    }
}
unset file path

package provide gimsize 0.1
