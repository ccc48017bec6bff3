# post_loop.tcl - loop-gain figures from one or more AC runs.
#
# Usage (from the project root, SIGNOFF_DIR set): tclsh scripts/post_loop.tcl FILE ?FILE ...?
# Each FILE (relative to $SIGNOFF_DIR) is ngspice "wrdata FILE re(T) im(T)" of the loop gain T,
# signed so that a stable unity-gain buffer has T = +A at low frequency: columns
# "freq re(T) freq im(T)", no header.
# Prints the worst (smallest) over the files of:
#   gain_db        20 log10 |T| at the lowest frequency
#   ugbw_mhz       first crossing of |T| = 1, interpolated in log f
#   pm_deg         smallest 180 + phase(T) over every crossing of |T| = 1 (phase unwrapped from
#                  the lowest frequency)
#   gain_margin_db smallest -20 log10 |T| where the unwrapped phase crosses -180 (mod 360) above
#                  the first unity crossing; if it never does within the sweep, -20 log10 |T| at
#                  the highest frequency swept (a bound, noted on stderr)
# Any missing, empty or garbled file, or a figure that cannot be decided: error on stderr, exit 1.
# Definitions: mapli::meas::loop_figures in scripts/meas.tcl.

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_loop {
    set paths {}
    foreach a $argv { lappend paths [mapli::meas::data_path $a] }
    set d [mapli::meas::loop_worst $paths]
    if {[dict get $d gm_bounded]} {
        puts stderr "post_loop: note: the phase does not reach -180 within the sweep;\
                     gain_margin_db is |T| at the highest frequency swept"
    }
    dict remove $d gm_bounded
}
