# post_idd.tcl: supply current less the load, averaged over a window

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_idd {
    if {[llength $argv] != 3} { error "usage: post_idd.tcl RLOAD T0 T1" }
    lassign $argv r t0 t1
    set r [mapli::meas::arg_num $r RLOAD]
    set t0 [mapli::meas::arg_num $t0 T0]
    set t1 [mapli::meas::arg_num $t1 T1]
    lassign [mapli::meas::read_vectors [mapli::meas::data_path idd.txt] 3] t ivdd ivddd vout
    dict create idd_ua [mapli::meas::idd_ua $t $ivdd $ivddd $vout $r $t0 $t1]
}
