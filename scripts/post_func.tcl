# post_func.tcl: worst settled error of a clocked code sequence

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_func {
    if {[llength $argv] != 0} { error "usage: post_func.tcl (no arguments)" }
    mapli::meas::func_figures [mapli::meas::read_rows [mapli::meas::data_path func.txt] 4]
}
