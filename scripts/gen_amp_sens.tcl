# gen_amp_sens.tcl: types out benches/amp_sens.sp from cells/mapli_amp.sp

set out [expr {[llength $argv] ? [lindex $argv 0] : "benches/amp_sens.sp"}]
set fh [open cells/mapli_amp.sp r]
set devs {}
foreach line [split [read $fh] \n] {
    if {[regexp {^X(M\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_(n|p)mos\s} $line - name type]} {
        lappend devs [string tolower $name] $type
    }
}
close $fh
if {![llength $devs]} { error "no MOS found in cells/mapli_amp.sp" }

set o [open $out w]
puts $o "amp_sens: offset of mapli_amp per +1 mV of each device's Vth (R2)"
puts $o "* Typed out by scripts/gen_amp_sens.tcl from cells/mapli_amp.sp; do not edit."
puts $o "Vdd VDD 0 {vdd}"
puts $o "Xb VDD 0 VBP VBPC VBN VBNC mapli_bias"
puts $o "Vin INP0 0 0.3"
puts $o "Rin INP0 INP 1k"
puts $o "Xa VDD 0 INP OUT OUT VBP VBPC VBN VBNC mapli_amp"
puts $o "CL OUT 0 100p"
puts $o "RL OUT 0 25k"
puts $o ".control"
puts $o "set num_threads=1"
puts $o "op"
puts $o "let o0 = v(OUT) - v(INP)"
puts $o "set o0v = \"\$&o0\""
# each MOS in turn: delvto +1 mV, an operating point, the change of OUT - INP in mV per mV
foreach {d t} $devs {
    set p "@n.xa.x$d.nsg13_lv_${t}mos\[delvto\]"
    puts $o "alter $p=1e-3"
    puts $o "op"
    puts $o "let s = 1000*(v(OUT) - v(INP) - \$o0v)"
    puts $o "echo \"sens_$d = \$&s\""
    puts $o "alter $p=0"
}
puts $o ".endc"
puts $o ".end"
close $o
puts "wrote $out ([expr {[llength $devs] / 2}] devices)"
