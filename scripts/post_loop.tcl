# post_loop.tcl: loop-gain figures of AC runs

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
