# gen_amp_sens.tcl - types out benches/amp_sens.sp from cells/mapli_amp.sp.
#
# Usage: tclsh scripts/gen_amp_sens.tcl ?OUT? (default benches/amp_sens.sp)
# The deck biases mapli_amp as amp_offset does (unity gain, vin = 0.3 V) and, for every MOS of
# the amplifier in turn, sets the kit's delvto instance parameter to +1 mV, takes an operating
# point and prints the change of OUT - INP in mV per mV: "sens_<device> = <number>". Multiplied
# by each device's sigma(Vth) it gives the offset budget per device (R2); the datasheet's table
# comes from this bench at tt. Run: signoff sim signoff/mapli.toml amp_sens --corner tt.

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
puts $o "amp_sens: input offset of mapli_amp per +1 mV threshold step of each device (R2)"
puts $o "* Typed out by scripts/gen_amp_sens.tcl from cells/mapli_amp.sp; do not edit."
puts $o "* Unity gain, vin = 0.3 V through 1 kOhm, load 100 pF || 25 kOhm, bias from mapli_bias."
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
