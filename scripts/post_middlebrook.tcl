# post_middlebrook.tcl - local loop gain across a break resistor.
#
# Usage (from the project root, SIGNOFF_DIR set): tclsh scripts/post_middlebrook.tcl FILE ?FILE ...?
# Each FILE (relative to $SIGNOFF_DIR) is ngspice "wrdata FILE" of eight vectors: re and im of
# v(A) and v(B) with a current pair across the break resistor (run 1), then with a current into
# B alone (run 2); A is the return side, B the forward side (a gate).
# Prints the worst (smallest) over the files of gain_db, crossover_mhz (the first crossing of
# |T| = 1) and pm_deg (over every crossing of |T| = 1). Any missing, empty or garbled file, or
# a figure that cannot be decided: error on stderr, exit 1.
# Definitions: mapli::meas::middlebrook and middlebrook_file in scripts/meas.tcl.

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_middlebrook {
    set paths {}
    foreach a $argv { lappend paths [mapli::meas::data_path $a] }
    mapli::meas::middlebrook_worst $paths
}
