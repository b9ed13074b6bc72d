# Tests of gimsize/chart.tcl: CSV export of a small synthetic table, and the gm/ID charts.
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
configure -tmpdir [file join $root build test gimsize_chart] {*}$argv
file delete -force [temporaryDirectory]
file mkdir [temporaryDirectory]
lappend auto_path $root
package require gimsize
source [file join $cases chart_table.tcl]

set real_tables [file join $root build tables]
set checksum [gimsize::tables::models_checksum]

# a fresh synthetic table in its own folder
proc synthetic {name} {
    global checksum
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    chart_table::write $folder sg13_hv_nmos $checksum
    gimsize::tables::forget
    return [gimsize::tables::open_table $folder sg13_hv_nmos tt 27]
}

proc lines {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc contents {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# the row that begins with PREFIX
proc row {file prefix} {
    return [lsearch -inline -glob [lines $file] $prefix*]
}

# a folder for PATH that holds sha256sum and, when given, a gnuplot
proc bin_folder {name gnuplot} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    file link -symbolic [file join $folder sha256sum] [auto_execok sha256sum]
    if {$gnuplot ne ""} {
        file copy $gnuplot [file join $folder gnuplot]
        file attributes [file join $folder gnuplot] -permissions 0755
    }
    return $folder
}

# charts of the synthetic table in a tclsh of its own, with PATH set to BIN
proc chart_with_path {name bin} {
    global root cases
    synthetic $name
    set tables [file join [temporaryDirectory] $name]
    set charts [file join $tables charts]
    set code [catch {exec env PATH=$bin [info nameofexecutable] [file join $cases chart_run.tcl] \
        $root $tables sg13_hv_nmos $charts 2>@1} message]
    set left [glob -nocomplain -tails -directory $charts *]
    return [list $code $message $left]
}

# export
test export-header {the CSV header names every column with its unit} -body {
    set table [synthetic export]
    set file [gimsize::chart::export $table [file join [temporaryDirectory] export out.csv]]
    lindex [lines $file] 0
} -result [join {
    w_um l_um vsb_v vds_v vgs_v id_a gm_s gds_s gmb_s cgg_f cgd_f cgs_f cdb_f vth_v vdsat_v sid_a2_hz sfl_a2_hz fug_hz
    cdg_f cdd_f cds_f csg_f csd_f css_f cjd_f cjs_f
} ,]

test export-rows {one row a grid point, in the table's order} -body {
    set table [synthetic export]
    set file [gimsize::chart::export $table [file join [temporaryDirectory] export out.csv]]
    set rows [lrange [lines $file] 1 end]
    list [llength $rows] [lrange [split [lindex $rows 0] ,] 0 4] [lrange [split [lindex $rows end] ,] 0 4]
} -result {48 {10.0 0.45 0.0 0.0 0.0} {10.0 2.0 1.0 1.7 1.5}}

test export-point-inner {the values at L 2 um, VSB 0 V, VDS 1.7 V, VGS 1 V} -body {
    set table [synthetic export]
    set file [gimsize::chart::export $table [file join [temporaryDirectory] export out.csv]]
    set values [lmap q [lsearch -all $gimsize::tables::quantities *] {chart_table::value $q 1 0 2 2}]
    expr {[row $file 10.0,2.0,0.0,1.7,1.0,] eq [join [concat 10.0 2.0 0.0 1.7 1.0 $values] ,]}
} -result 1

test export-point-corner {the values at L 0.45 um, VSB 1 V, VDS 0 V, VGS 1.5 V} -body {
    set table [synthetic export]
    set file [gimsize::chart::export $table [file join [temporaryDirectory] export out.csv]]
    lrange [split [row $file 10.0,0.45,1.0,0.0,1.5,] ,] 5 7
} -result {104.0 10104.0 20104.0}

test export-no-temporary {an export leaves only its CSV} -body {
    set table [synthetic export]
    gimsize::chart::export $table [file join [temporaryDirectory] export clean out.csv]
    glob -nocomplain -tails -directory [file join [temporaryDirectory] export clean] *
} -result out.csv

test export-unwritable {an export into a folder that cannot be made fails and leaves nothing} -body {
    set table [synthetic export]
    set blocker [file join [temporaryDirectory] export blocker]
    close [open $blocker w]
    set code [catch {gimsize::chart::export $table [file join $blocker out.csv]} message]
    list $code [string match "cannot write [file join $blocker out.csv]: *" $message] \
        [glob -nocomplain -directory [file join [temporaryDirectory] export] blocker?*]
} -result {1 1 {}}

test export-folder {an export onto a folder fails} -body {
    set table [synthetic export]
    set code [catch {gimsize::chart::export $table [temporaryDirectory]} message]
    list $code [string match {*is a folder*} $message]
} -result {1 1}

test export-command {the command line writes the CSV beside the tables by default} -body {
    synthetic command
    set tables [file join [temporaryDirectory] command]
    set output [exec tclsh [file join $root bin gimsize] --tables $tables export sg13_hv_nmos tt 27]
    list [expr {$output eq [file join $tables sg13_hv_nmos_tt_27.csv]}] [llength [lines $output]]
} -result {1 49}

# charts
test chart-synthetic {the synthetic table gives four SVG charts with the generator line} -body {
    set table [synthetic draw]
    set files [gimsize::chart::draw $table [file join [temporaryDirectory] draw charts]]
    set generator "<!-- generated by gimsize chart from sg13_hv_nmos_tt_27.tbl (models $checksum, ngspice-45) -->"
    list [lmap file $files {file tail $file}] \
        [lmap file $files {expr {[string first <svg [contents $file]] >= 0 && [string first $generator [contents $file]] >= 0}}] \
        [lsort [glob -tails -directory [file join [temporaryDirectory] draw charts] *]]
} -result {{sg13_hv_nmos_tt_27_idw.svg sg13_hv_nmos_tt_27_gain.svg sg13_hv_nmos_tt_27_ft.svg sg13_hv_nmos_tt_27_vgs.svg} {1 1 1 1} {sg13_hv_nmos_tt_27_ft.svg sg13_hv_nmos_tt_27_gain.svg sg13_hv_nmos_tt_27_idw.svg sg13_hv_nmos_tt_27_vgs.svg}}

test chart-real {the tt 27 NMOS table gives four SVG charts with the generator line and the bias} -body {
    gimsize::tables::forget
    set table [gimsize::tables::open_table $real_tables sg13_hv_nmos tt 27]
    set files [gimsize::chart::draw $table [file join [temporaryDirectory] real]]
    lmap file $files {
        set text [contents $file]
        list [file tail $file] [string match "*<svg*" $text] \
            [string match "*<!-- generated by gimsize chart from sg13_hv_nmos_tt_27.tbl (models *" $text] \
            [string match "*at VDS 1.65 V, VSB 0 V*" $text]
    }
} -result {{sg13_hv_nmos_tt_27_idw.svg 1 1 1} {sg13_hv_nmos_tt_27_gain.svg 1 1 1} {sg13_hv_nmos_tt_27_ft.svg 1 1 1} {sg13_hv_nmos_tt_27_vgs.svg 1 1 1}}

test chart-no-gnuplot {without gnuplot on PATH the chart fails clearly and writes nothing} -body {
    lassign [chart_with_path missing [bin_folder missing_bin ""]] code message left
    list $code [string match {*gnuplot is not on PATH*} $message] $left
} -result {1 1 {}}

test chart-gnuplot-fails {a gnuplot that fails halfway leaves no SVG and no temporary file} -body {
    lassign [chart_with_path failing [bin_folder failing_bin [file join $cases fake_gnuplot.sh]]] code message left
    list $code [string match {*gnuplot failed on the charts of sg13_hv_nmos_tt_27: fake gnuplot:*} $message] $left
} -result {1 1 {}}

test chart-off-grid {a table whose VDS grid stops below 1.65 V cannot be charted} -body {
    set table [synthetic short]
    dict set table vds {0.0 1.6}
    set code [catch {gimsize::chart::draw $table [file join [temporaryDirectory] short charts]} message]
    list $code [string match {*VDS 1.65 V is outside the grid (0.0 to 1.6 V)*} $message] \
        [glob -nocomplain -directory [file join [temporaryDirectory] short charts] *]
} -result {1 1 {}}

# empty the temporary folder
foreach folder [glob -nocomplain -directory [temporaryDirectory] *] {
    file delete -force $folder
}
cleanupTests
