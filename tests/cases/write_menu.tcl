# Sizes a copy of a schematic from the gimsize menu in batch xschem and saves it. Batch xschem shows
# neither output nor errors, so the outcome goes to the report file as key-value lines.
set report [open $menu_report w]
if {[catch {
    set queued [expr {[info exists postinit_commands] && [string match *gimsize_menu* $postinit_commands]}]
    puts $report [list menu $queued]
    puts $report [list loaded [expr {[package provide gimsize] ne ""}]]
    xschem load $menu_copy
    package require gimsize
    puts $report [list result [gimsize::xschem::menu_size]]
    xschem save
} message]} {
    puts $report [list error $message]
}
close $report
