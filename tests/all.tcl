# Runs every tests/*.test and sums the tcltest totals

set dir [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $dir *.test]]
set passed 0
set failed 0
set re {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}

foreach f $files {
    set name [file tail $f]
    set crashed [catch {exec [info nameofexecutable] $f 2>@1} out]
    set totals [regexp -all -inline -line $re $out]
    if {![llength $totals]} {
        puts $out
        puts "$name: no tcltest total (crashed?): counted as 1 failed"
        incr failed
        continue
    }
    lassign [lrange $totals end-4 end] - total p s fl
    if {$fl > 0 || $s > 0} { puts $out }
    set bad [expr {$fl + $s}]
    if {$crashed && $bad == 0} {
        puts $out
        puts "$name: exited abnormally after its totals: counted as 1 failed"
        set bad 1
    }
    puts "$name: $total tests, $p passed, $s skipped, $fl failed"
    incr passed $p
    incr failed $bad
}
if {![llength $files]} {
    puts stderr "all.tcl: no tests/*.test file found"
}
puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || ![llength $files]) ? 1 : 0}]
