# Builds the rc's gimsize menu in batch xschem with stand-ins for the Tk menu commands and the alert, and
# runs its entry as the GUI would. Batch xschem has no window, so has_x is set only around these calls.
set report [open $menu_report w]
set calls {}
set alerts {}
if {[catch {
    xschem load $menu_copy
    package require gimsize
    set gimsize::root $menu_root

    # stand-ins that record their calls
    set menubar [xschem get top_path].menubar
    foreach command [list menu $menubar $menubar.gimsize] {
        proc $command {args} [string map [list @command@ [list $command]] {
            lappend ::calls [list @command@ {*}$args]
        }]
    }
    rename alert_ xschem_alert
    proc alert_ {text args} {
        lappend ::alerts $text
    }

    set has_x 1
    try {
        gimsize_menu
        set entry [lindex [lsearch -inline -index 0 $calls $menubar.gimsize] end]
        uplevel #0 $entry
    } finally {
        unset has_x
        rename alert_ {}
        rename xschem_alert alert_
    }
    puts $report [list calls [lmap call $calls {lrange $call 0 4}]]
    puts $report [list alerts $alerts]
} message]} {
    puts $report [list error $message]
}
close $report
