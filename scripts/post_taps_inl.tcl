# post_taps_inl.tcl: endpoint INL of the tap array over all 256 codes

source [file join [file dirname [info script]] meas.tcl]

# reads taps_inl.txt (wrdata: code, V(DACV)) in $SIGNOFF_DIR; prints inl_lsb and dnl_lsb of the
# endpoint fit through codes 0 and 255
mapli::meas::run post_taps_inl {
    if {$argv ne {}} { error "usage: post_taps_inl.tcl" }
    set rows [mapli::meas::read_rows [mapli::meas::data_path taps_inl.txt] 2]
    if {[llength $rows] != 256} { error "taps_inl.txt: [llength $rows] rows, not 256" }
    mapli::meas::inl_figures $rows
}
