# post_prbs.tcl: worst settled error of the pseudo-random sequence

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_prbs {
    if {[llength $argv] != 1} { error "usage: post_prbs.tcl CODES" }
    set codes {}
    foreach row [mapli::meas::read_rows [lindex $argv 0] 1] { lappend codes [lindex $row 0] }
    mapli::meas::prbs_figures [mapli::meas::read_rows [mapli::meas::data_path prbs.txt] 4] $codes
}
