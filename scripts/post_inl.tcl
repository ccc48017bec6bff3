# post_inl.tcl - endpoint INL and DNL over all 256 codes.
#
# Usage (from the project root, SIGNOFF_DIR set): tclsh scripts/post_inl.tcl ?--compose?
# Without arguments, reads $SIGNOFF_DIR/inl.txt: lines "code vout", codes 0..255 each exactly
# once, any order.
# With --compose, reads two DC sweeps of one deck (benches/dac_inl.sp):
#   inl_tap.txt  "code vtap" (wrdata of the tap voltage at the buffer's input against code)
#   inl_buf.txt  "vin vout"  (wrdata of the buffer's output against its input)
# and takes vout(code) = the buffer's transfer interpolated at vtap(code)
# (mapli::meas::compose_transfer); it also writes inl.txt with those rows.
# Endpoint line through codes 0 and 255, LSB = (v255 - v0)/255. Prints
#   inl_lsb  max |v(k) - line(k)| / LSB
#   dnl_lsb  max |v(k+1) - v(k) - LSB| / LSB
# Errors (stderr, exit 1): missing, empty or garbled file; a code missing, repeated or out of
# range; v255 <= v0; a tap voltage outside the buffer sweep.
# Definitions: mapli::meas::inl_figures and compose_transfer in scripts/meas.tcl.

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_inl {
    if {$argv eq {}} {
        set rows [mapli::meas::read_rows [mapli::meas::data_path inl.txt] 2]
    } elseif {$argv eq {--compose}} {
        set tap [mapli::meas::read_rows [mapli::meas::data_path inl_tap.txt] 2]
        lassign [mapli::meas::read_vectors [mapli::meas::data_path inl_buf.txt] 1] vin vout
        set rows [mapli::meas::compose_transfer $tap $vin $vout]
        set fh [open [mapli::meas::data_path inl.txt] w]
        foreach r $rows { puts $fh [join $r " "] }
        close $fh
    } else {
        error "usage: post_inl.tcl ?--compose?"
    }
    mapli::meas::inl_figures $rows
}
