# post_settle.tcl: settling figures of a stepped transient

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_settle {
    if {!([llength $argv] == 1 || ([llength $argv] == 2 && [lindex $argv 1] eq "--v4"))} {
        error "usage: post_settle.tcl TOL_V ?--v4?"
    }
    set tol [mapli::meas::arg_num [lindex $argv 0] TOL_V]
    lassign [mapli::meas::read_vectors [mapli::meas::data_path settle.txt] 1] t v
    set edges [mapli::meas::read_edges [mapli::meas::data_path settle_edges.txt]]
    set d [mapli::meas::settle_figures $t $v $edges $tol]
    set d [dict merge $d [mapli::meas::excursion_figures $t $v $edges]]
    if {[llength $argv] == 2} {
        lassign [mapli::meas::read_window [mapli::meas::data_path v4_window.txt]] lo hi
        lassign [mapli::meas::read_vectors [mapli::meas::data_path v4.txt] 1] t4 v4
        dict set d v4_out_us [mapli::meas::v4_out_us $t4 $v4 $edges $lo $hi]
    }
    set d
}
