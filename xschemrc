# gimsize project xschemrc: the kit's set-up with this project's cells
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/design
set netlist_dir [file dirname [file normalize [info script]]]/build/netlist
# gimsize for the xschem console: package require gimsize
lappend auto_path [file dirname [file normalize [info script]]]
