# post_walk.tcl: settled error of each code of a random walk, and its settling

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_walk {
    if {[llength $argv] != 2} { error "usage: post_walk.tcl CODES TOL_V" }
    set tol [mapli::meas::arg_num [lindex $argv 1] TOL_V]
    set codes {}
    foreach row [mapli::meas::read_rows [lindex $argv 0] 1] { lappend codes [lindex $row 0] }
    set d [mapli::meas::walk_figures [mapli::meas::read_rows [mapli::meas::data_path walk.txt] 4] $codes]
    # each step from its CLK edge to the next (settle_edges.txt), as post_settle.tcl measures it
    lassign [mapli::meas::read_vectors [mapli::meas::data_path settle.txt] 1] t v
    set edges [mapli::meas::read_edges [mapli::meas::data_path settle_edges.txt]]
    dict merge $d [mapli::meas::settle_figures $t $v $edges $tol]
}
