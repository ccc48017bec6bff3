# plots.tcl - the datasheet's plots, from the run folders of a signoff run.
#
# Usage: tclsh scripts/plots.tcl ?RUNDIR? ?CORNER? ?INLCORNER?
#   RUNDIR  the spec folder of a run (default build/signoff/mapli/spec, left by make test or
#           signoff run signoff/mapli.toml); CORNER default tt; INLCORNER (default CORNER) the
#           corner of the INL plot.
# Writes doc/img/settle_CORNER.png (dac_settle at 100 pF), doc/img/loop_CORNER.png (amp_ac loop
# gain at vin 0.3 V, 20/100/150 pF) and doc/img/inl_CORNER.png (dac_inl, endpoint INL) with
# gnuplot. Each plot's title names the bench and corner, and says whether the run simulated
# mapli_amp's extraction (its cells.spice says so) or the schematic.

source [file join [file dirname [info script]] meas.tcl]

set rundir [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/mapli/spec"}]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
set icorner [expr {[llength $argv] > 2 ? [lindex $argv 2] : $corner}]
file mkdir doc/img
set tmp [file join /tmp mapli_plots_[pid]]
file mkdir $tmp

# what the run simulated: the extracted amplifier, or every cell as a schematic
proc source_of {dir} {
    set f [open [file join $dir cells.spice]]
    set text [read $f]
    close $f
    expr {[string match "*mapli_amp, extracted by Magic*" $text] ? "extracted amplifier" : "schematic"}
}

proc gnuplot {script} {
    set f [open "|gnuplot" w]
    puts $f $script
    close $f
}

# ---- settling: output against time, rise and fall, with the error near the end
set d [file join $rundir dac_settle $corner]
lassign [mapli::meas::read_vectors [file join $d settle.txt] 1] t v
set fin_hi [lindex $v [lsearch -sorted -real -bisect $t 5.9e-6]]
set f [open $tmp/settle.dat w]
foreach ti $t vi $v { puts $f "[expr {$ti * 1e6}] $vi" }
close $f
gnuplot "set terminal pngcairo noenhanced size 800,420 font ',10'
set output 'doc/img/settle_$corner.png'
set title 'dac_settle, $corner, 100 pF || 25 kOhm: code 0 -> 255 at 1 us, 255 -> 0 at 6 us ([source_of $d])'
set xlabel 'time (us)'; set ylabel 'OUT (V)'; set grid
plot '$tmp/settle.dat' using 1:2 with lines lw 2 title 'OUT'"

# ---- loop gain: magnitude and phase at three loads
set plots {}
set f [open $tmp/loop.gp w]
foreach c {20p 100p 150p} {
    set p [file join $rundir amp_ac ${corner}_cload_${c}_vin_0.3 loop.txt]
    lassign [mapli::meas::read_vectors $p 2] fr re im
    set o [open $tmp/loop_$c.dat w]
    set ph0 0.0; set prev {}
    foreach x $fr a $re b $im {
        set ph [expr {atan2($b, $a) * 180 / acos(-1)}]
        if {$prev ne {}} {
            while {$ph - $prev > 180} { set ph [expr {$ph - 360}] }
            while {$ph - $prev < -180} { set ph [expr {$ph + 360}] }
        }
        set prev $ph
        puts $o "$x [expr {20 * log10(hypot($a, $b))}] $ph"
    }
    close $o
}
gnuplot "set terminal pngcairo noenhanced size 800,560 font ',10'
set output 'doc/img/loop_$corner.png'
set multiplot layout 2,1 title 'amp_ac, $corner, vin 0.3 V: loop gain T ([source_of [file join $rundir amp_ac ${corner}_cload_100p_vin_0.3]])'
set logscale x; set grid; set format x '%.0e'
set ylabel '|T| (dB)'; set yrange \[-60:110\]
plot '$tmp/loop_20p.dat' u 1:2 w l lw 2 t '20 pF', '$tmp/loop_100p.dat' u 1:2 w l lw 2 t '100 pF', '$tmp/loop_150p.dat' u 1:2 w l lw 2 t '150 pF'
set ylabel 'phase (deg)'; set xlabel 'frequency (Hz)'; set yrange \[-270:0\]
plot '$tmp/loop_20p.dat' u 1:3 w l lw 2 t '20 pF', '$tmp/loop_100p.dat' u 1:3 w l lw 2 t '100 pF', '$tmp/loop_150p.dat' u 1:3 w l lw 2 t '150 pF'
unset multiplot"

# ---- INL against code (endpoint line)
set rows [mapli::meas::read_rows [file join $rundir dac_inl $icorner inl.txt] 2]
set vv [dict create]
foreach r $rows { dict set vv [expr {round([lindex $r 0])}] [lindex $r 1] }
set v0 [dict get $vv 0]
set lsb [expr {([dict get $vv 255] - $v0) / 255.0}]
set o [open $tmp/inl.dat w]
for {set k 0} {$k < 256} {incr k} {
    puts $o "$k [expr {([dict get $vv $k] - $v0 - $k * $lsb) / $lsb}]"
}
close $o
gnuplot "set terminal pngcairo noenhanced size 800,360 font ',10'
set output 'doc/img/inl_$icorner.png'
set title 'dac_inl, $icorner: endpoint INL through the synthesised decoder ([source_of [file join $rundir dac_inl $icorner]])'
set xlabel 'code'; set ylabel 'INL (LSB)'; set grid; set xrange \[0:255\]
plot '$tmp/inl.dat' u 1:2 w lp pt 7 ps 0.3 lw 1 t 'INL'"
file delete -force $tmp
puts "wrote doc/img/settle_$corner.png doc/img/loop_$corner.png doc/img/inl_$icorner.png"
