# post_idd.tcl - supply current less the load, averaged over a time window.
#
# Usage (from the project root, SIGNOFF_DIR set): tclsh scripts/post_idd.tcl RLOAD T0 T1
# (ohms and seconds as plain numbers: 25e3 2e-6 7e-6, no SPICE suffixes).
# Reads $SIGNOFF_DIR/idd.txt: "wrdata idd.txt i(VDD) i(VDDD) v(OUT)", columns
# "time i(VDD) time i(VDDD) time v(OUT)". Prints
#   idd_ua  time mean (trapezoidal) over [T0, T1] of -(I(VDD) + I(VDDD)) - V(OUT)/RLOAD, in uA
# ngspice gives a delivering source a negative current, so the result must be positive; a result
# <= 0 means a sign is wrong and is an error (stderr, exit 1), as is a missing, empty or garbled
# file or a window outside the data.
# Definitions: mapli::meas::idd_ua in scripts/meas.tcl.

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
