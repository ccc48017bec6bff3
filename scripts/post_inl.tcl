# post_inl.tcl: endpoint INL and DNL over all 256 codes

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
