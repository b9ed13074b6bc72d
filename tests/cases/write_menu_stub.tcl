# Runs gimsize::xschem::menu_size in batch xschem with a stand-in sizer that returns a given sizes file,
# so that the menu's own steps are tested apart from the sizer. The outcome goes to the report file.
set report [open $menu_report w]
set menu_specs {}
if {[catch {
    set queued [expr {[info exists postinit_commands] && [string match *gimsize_menu* $postinit_commands]}]
    puts $report [list menu $queued]
    puts $report [list loaded [expr {[package provide gimsize] ne ""}]]
    package require gimsize
    set gimsize::root $menu_root

    # stand-in sizer of this test only
    proc gimsize::size {spec} {
        lappend ::menu_specs $spec
        return [dict create sizes_path $::menu_sizes]
    }

    xschem load $menu_copy
    if {$menu_modified} {
        xschem set_modify 1
    }
    puts $report [list result [gimsize::xschem::menu_size]]
    puts $report [list shown [xschem getprop instance MB1 w]]
} message]} {
    puts $report [list error $message]
}
puts $report [list specs $menu_specs]
close $report
