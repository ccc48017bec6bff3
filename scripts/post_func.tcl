# post_func.tcl - worst settled output error of a clocked code sequence.
#
# Usage (from the project root, SIGNOFF_DIR set): tclsh scripts/post_func.tcl
# Reads $SIGNOFF_DIR/func.txt: lines "code vout vrefh vrefl", the settled values the deck sampled
# for each code. Ideal level = vrefl + code/256 (vrefh - vrefl); LSB = (vrefh - vrefl)/256. Prints
#   worst_error_lsb  max |vout - ideal| / LSB
# Errors (stderr, exit 1): missing, empty or garbled file; a code out of 0..255; vrefh <= vrefl.
# Definitions: mapli::meas::func_figures in scripts/meas.tcl.

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_func {
    if {[llength $argv] != 0} { error "usage: post_func.tcl (no arguments)" }
    mapli::meas::func_figures [mapli::meas::read_rows [mapli::meas::data_path func.txt] 4]
}
