# post_middlebrook.tcl: local loop gain across a break resistor

source [file join [file dirname [info script]] meas.tcl]

mapli::meas::run post_middlebrook {
    set paths {}
    foreach a $argv { lappend paths [mapli::meas::data_path $a] }
    mapli::meas::middlebrook_worst $paths
}
