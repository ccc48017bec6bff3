# post_prbs.tcl - worst settled output error of the pseudo-random code sequence (dac_prbs).
#
# Usage (from the project root, SIGNOFF_DIR set): tclsh scripts/post_prbs.tcl CODES
# Reads CODES (one code a line, the sequence that scripts/gen_prbs.tcl typed into the deck) and
# $SIGNOFF_DIR/prbs.txt: lines "code vout vrefh vrefl", the settled values the deck sampled for each
# code. Ideal level = vrefl + code/256 (vrefh - vrefl); LSB = (vrefh - vrefl)/256. Prints
#   worst_error_lsb  max |vout - ideal| / LSB
#   codes_checked    rows compared (all the codes of the sequence)
#   worst_code       the code with the worst error
# Errors (stderr, exit 1): missing, empty or garbled file; rows missing or out of order against
# CODES; a code out of 0..255; vrefh <= vrefl.
# Definitions: mapli::meas::prbs_figures in scripts/meas.tcl.

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_prbs {
    if {[llength $argv] != 1} { error "usage: post_prbs.tcl CODES" }
    set codes {}
    foreach row [mapli::meas::read_rows [lindex $argv 0] 1] { lappend codes [lindex $row 0] }
    mapli::meas::prbs_figures [mapli::meas::read_rows [mapli::meas::data_path prbs.txt] 4] $codes
}
