# Draws the charts of one tt 27 table; the chart tests run it with a PATH of their own.
lassign $argv root tables device charts
lappend auto_path $root
package require gimsize
if {[catch {
    set table [gimsize::tables::open_table $tables $device tt 27]
    puts [gimsize::chart::draw $table $charts]
} message]} {
    puts stderr $message
    exit 1
}
