# sens_table.tcl: the offset budget per device (R2) from an amp_sens run

if {[llength $argv] != 1} { error "usage: sens_table.tcl RUNLOG" }
set fh [open [lindex $argv 0] r]; set log [read $fh]; close $fh
set fh [open cells/mapli_amp.sp r]; set net [read $fh]; close $fh
set rows {}
foreach {- dev s} [regexp -all -inline -line {^sens_(\w+) = (\S+)$} $log] {
    if {![regexp -line -nocase "^X${dev}\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+sg13_lv_(n|p)mos\\s+w=(\[0-9.\]+)u\\s+l=(\[0-9.\]+)u" \
            $net - type w l]} {
        error "device $dev not found in cells/mapli_amp.sp"
    }
    # A_VT in mV um, one device's sigma(Vth) = A_VT / sqrt(W L): the kit's statistical models
    # draw each delvto with it (sg13g2_moslv_mismatch.lib, sg13g2_moslv_mod_mismatch.lib)
    set avt [expr {$type eq "n" ? 3.9 : 2.2}]
    set sig [expr {$avt / sqrt($w * $l)}]
    lappend rows [list [expr {abs($s) * $sig}] $dev $type $w $l $s $sig]
}
if {![llength $rows]} { error "no sens_ lines in [lindex $argv 0]" }
set rows [lsort -real -decreasing -index 0 $rows]
set sum 0.0
puts "======== ==== ======== ======== ============ ============ =============="
puts "device   type W (um)   L (um)   mV per mV    sigma Vth    contribution"
puts "                                              (mV)         (mV)"
puts "======== ==== ======== ======== ============ ============ =============="
foreach r $rows {
    lassign $r c d t w l s sig
    set sum [expr {$sum + $c * $c}]
    if {$c < 0.01} continue
    puts [format "%-8s %-4s %-8s %-8s %-12.3f %-12.3f %-14.3f" [string toupper $d] $t $w $l $s $sig $c]
}
puts "======== ==== ======== ======== ============ ============ =============="
puts [format "root sum of squares: %.2f mV" [expr {sqrt($sum)}]]
