# post_settle.tcl - settling figures of a stepped transient.
#
# Usage (from the project root, SIGNOFF_DIR set):
#   tclsh scripts/post_settle.tcl TOL_V ?--v4?
# Reads from $SIGNOFF_DIR:
#   settle.txt        ngspice "wrdata settle.txt v(out)": columns "time v(out)"
#   settle_edges.txt  one line "edge T_EDGE T_END" a step: the clock edge that starts it and the
#                     end of its window (seconds)
#   v4.txt            only with --v4: "wrdata v4.txt v(V4)": columns "time v(V4)"
#   v4_window.txt     only with --v4: one line "window LO HI", V4's window in volts, which the
#                     deck writes from its own supply (fractions of VDD)
# For each step: final = time mean of v(out) over the last 10 % of the window; settle time = last
# time in [T_EDGE, T_END] at which |v(out) - final| > TOL_V, minus T_EDGE. Prints
#   settle_us       worst over the steps
#   settle_rise_us  worst over the rising steps (final above v(out) at T_EDGE), if any
#   settle_fall_us  worst over the falling steps, if any
#   overshoot_mv    worst over the rising steps of max v(out) - final in the window, >= 0
#   undershoot_mv   worst over the falling steps of final - min v(out) in the window, >= 0
#   v4_out_us       with --v4: worst over the steps of the last time V4 is outside [LO, HI],
#                   minus T_EDGE (0 if never)
# Errors (stderr, exit 1): a missing, empty or garbled file; a step smaller than TOL_V; v(out) or
# V4 still out of band at T_END, or v(out) out of band inside the last 10 % of a window.
# Definitions: mapli::meas::settle_figures, excursion_figures and v4_out_us in scripts/meas.tcl.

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
