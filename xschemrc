# gimsize project xschemrc: the kit's set-up with this project's cells
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/design
set netlist_dir [file dirname [file normalize [info script]]]/build/netlist
# gimsize for the xschem console: package require gimsize
lappend auto_path [file dirname [file normalize [info script]]]

# gimsize menu in the GUI, which sizes the open schematic from specs/NAME.tcl and reloads it
proc gimsize_menu {} {
    if {![info exists ::has_x]} {
        return
    }
    set menubar [xschem get top_path].menubar
    $menubar insert Netlist cascade -label gimsize -menu $menubar.gimsize
    menu $menubar.gimsize -tearoff 0
    $menubar.gimsize add command -label {Size from specification} -command {
        if {[catch {package require gimsize} message]} {
            alert_ "gimsize: $message"
        } else {
            gimsize::xschem::menu_size
        }
    }
}
append postinit_commands "gimsize_menu\n"
