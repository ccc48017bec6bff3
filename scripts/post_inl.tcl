# post_inl.tcl - endpoint INL and DNL over all 256 codes.
#
# Usage (from the project root, SIGNOFF_DIR set): tclsh scripts/post_inl.tcl
# Reads $SIGNOFF_DIR/inl.txt: lines "code vout", codes 0..255 each exactly once, any order.
# Endpoint line through codes 0 and 255, LSB = (v255 - v0)/255. Prints
#   inl_lsb  max |v(k) - line(k)| / LSB
#   dnl_lsb  max |v(k+1) - v(k) - LSB| / LSB
# Errors (stderr, exit 1): missing, empty or garbled file; a code missing, repeated or out of
# range; v255 <= v0.
# Definitions: mapli::meas::inl_figures in scripts/meas.tcl.

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_inl {
    if {[llength $argv] != 0} { error "usage: post_inl.tcl (no arguments)" }
    mapli::meas::inl_figures [mapli::meas::read_rows [mapli::meas::data_path inl.txt] 2]
}
