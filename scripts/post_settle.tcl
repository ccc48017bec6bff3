# post_settle.tcl - settling figures of a stepped transient.
#
# Usage (from the project root, SIGNOFF_DIR set):
#   tclsh scripts/post_settle.tcl TOL_V ?V4LO V4HI?
# Reads from $SIGNOFF_DIR:
#   settle.txt        ngspice "wrdata settle.txt v(out)": columns "time v(out)"
#   settle_edges.txt  one line "edge T_EDGE T_END" a step: the clock edge that starts it and the
#                     end of its window (seconds)
#   v4.txt            only with V4LO V4HI: "wrdata v4.txt v(V4)": columns "time v(V4)"
# For each step: final = time mean of v(out) over the last 10 % of the window; settle time = last
# time in [T_EDGE, T_END] at which |v(out) - final| > TOL_V, minus T_EDGE. Prints
#   settle_us       worst over the steps
#   settle_rise_us  worst over the rising steps (final above v(out) at T_EDGE), if any
#   settle_fall_us  worst over the falling steps, if any
#   v4_out_us       with V4LO V4HI: worst over the steps of the last time V4 is outside
#                   [V4LO, V4HI], minus T_EDGE (0 if never)
# Errors (stderr, exit 1): a missing, empty or garbled file; a step smaller than TOL_V; v(out) or
# V4 still out of band at T_END, or v(out) out of band inside the last 10 % of a window.
# Definitions: mapli::meas::settle_figures and v4_out_us in scripts/meas.tcl.

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_settle {
    if {[llength $argv] != 1 && [llength $argv] != 3} {
        error "usage: post_settle.tcl TOL_V ?V4LO V4HI?"
    }
    set tol [mapli::meas::arg_num [lindex $argv 0] TOL_V]
    lassign [mapli::meas::read_vectors [mapli::meas::data_path settle.txt] 1] t v
    set edges [mapli::meas::read_edges [mapli::meas::data_path settle_edges.txt]]
    set d [mapli::meas::settle_figures $t $v $edges $tol]
    if {[llength $argv] == 3} {
        set lo [mapli::meas::arg_num [lindex $argv 1] V4LO]
        set hi [mapli::meas::arg_num [lindex $argv 2] V4HI]
        lassign [mapli::meas::read_vectors [mapli::meas::data_path v4.txt] 1] t4 v4
        dict set d v4_out_us [mapli::meas::v4_out_us $t4 $v4 $edges $lo $hi]
    }
    set d
}
