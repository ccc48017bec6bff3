# Tests of scripts/sens_table.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase mapli_sens_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc put {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}
proc table {log} {
    exec [info nameofexecutable] [file join $::root scripts sens_table.tcl] $log 2>@1
}
# size DEV: {w l} of DEV in cells/mapli_amp.sp
proc size {dev} {
    set fh [open [file join $::root cells mapli_amp.sp] r]; set t [read $fh]; close $fh
    regexp -line -nocase "^X${dev}\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+sg13_lv_\\wmos\\s+w=(\[0-9.\]+)u\\s+l=(\[0-9.\]+)u" $t - w l
    return [list $w $l]
}
# contribution DEV SENS AVT: |SENS| x AVT / sqrt(W L), the per-device sigma the kit draws
proc contribution {dev sens avt} {
    lassign [size $dev] w l
    return [expr {abs($sens) * $avt / sqrt($w * $l)}]
}
# row OUT DEV: the contribution column of DEV's row
proc row {out dev} {
    regexp -line "^[string toupper $dev]\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+)" $out - c
    return $c
}

test nmos-known {an NMOS row: |sens| x 3.9 mV um / sqrt(W L), not over sqrt(2 W L)} -body {
    set out [table [put a.log "sens_m104 = 2.0\n"]]
    expr {abs([row $out m104] - [contribution m104 2.0 3.9]) < 0.002}
} -result 1

test pmos-known {a PMOS row uses 2.2 mV um; a negative sensitivity counts by its size} -body {
    set out [table [put b.log "sens_m102 = -1.5\n"]]
    expr {abs([row $out m102] - [contribution m102 1.5 2.2]) < 0.002}
} -result 1

test order-and-rss {largest first in both input orders; the root sum of squares} -body {
    set c1 [contribution m104 3.0 3.9]
    set c2 [contribution m102 0.5 2.2]
    set res {}
    foreach text [list "sens_m104 = 3.0\nsens_m102 = 0.5\n" "sens_m102 = 0.5\nsens_m104 = 3.0\n"] {
        set out [table [put c.log $text]]
        set first [lindex [regexp -all -inline -line {^(M\w+)\s} $out] 1]
        regexp {root sum of squares: (\S+) mV} $out - rss
        lappend res $first [expr {abs($rss - sqrt($c1*$c1 + $c2*$c2)) < 0.006}]
    }
    set res
} -result {M104 1 M104 1}

test missing-file {a missing run log fails} -body {
    catch {table [file join $tmp none.log]}
} -result 1

test garbled {a log with no sens_ lines fails} -body {
    catch {table [put d.log "sens_m104 = \nnothing here\n"]}
} -result 1

test unknown-device {a device not in the cell fails} -body {
    catch {table [put e.log "sens_mzz9 = 1.0\n"]}
} -result 1

file delete -force $tmp
cleanupTests
