# Tests of scripts/post_taps_inl.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root scripts post_taps_inl.tcl]
set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase mapli_taps_inl_test_[pid]]
file delete -force $tmp
file mkdir $tmp

set lsb [expr {0.3 / 255}]

# runs the post script on a run folder NAME holding taps_inl.txt with TEXT (none if TEXT is
# "-"); returns {status output}
proc post_on {name text} {
    set dir [file join $::tmp $name]
    file mkdir $dir
    if {$text ne "-"} {
        set fh [open [file join $dir taps_inl.txt] w]; puts -nonewline $fh $text; close $fh
    }
    set ::env(SIGNOFF_DIR) $dir
    set st [catch {exec [info nameofexecutable] $::post 2>@1} out]
    list $st $out
}

# a wrdata text of codes 0..255 with v = 0.15 + k lsb + [apply FN k] lsb
proc transfer {fn} {
    set t ""
    for {set k 0} {$k < 256} {incr k} {
        append t [format " %.10e %.10e \n" $k [expr {0.15 + ($k + [apply $fn $k]) * $::lsb}]]
    }
    return $t
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out - v]} { return "none" }
    return $v
}

test inl-bow {a bow of 0.25 LSB at mid-scale: inl_lsb 0.25, within 1e-4} -body {
    lassign [post_on bow [transfer {k {expr {0.25 * sin(3.141592653589793 * $k / 255)}}}]] st out
    list $st [expr {abs([figure $out inl_lsb] - 0.25 * sin(3.141592653589793 * 127 / 255)) < 1e-4}]
} -result {0 1}

test inl-sag {a sag of the same size reads the same: |INL|} -body {
    lassign [post_on sag [transfer {k {expr {-0.25 * sin(3.141592653589793 * $k / 255)}}}]] st out
    list $st [expr {abs([figure $out inl_lsb] - 0.25) < 1e-4}]
} -result {0 1}

test inl-gain {a gain error alone gives no INL (endpoint fit), and a DNL of 0} -body {
    lassign [post_on gain [transfer {k {expr {0.07 * $k}}}]] st out
    list $st [expr {[figure $out inl_lsb] < 1e-6}] [expr {[figure $out dnl_lsb] < 1e-6}]
} -result {0 1 1}

test inl-worst-12 {+0.2 LSB at code 40 and -0.35 at code 200: the larger, 0.35} -body {
    lassign [post_on w12 [transfer {k {expr {$k == 40 ? 0.2 : ($k == 200 ? -0.35 : 0.0)}}}]] st out
    list $st [expr {abs([figure $out inl_lsb] - 0.35) < 1e-6}] \
        [expr {abs([figure $out dnl_lsb] - 0.35) < 1e-6}]
} -result {0 1 1}

test inl-worst-21 {the same two in the other order: still 0.35} -body {
    lassign [post_on w21 [transfer {k {expr {$k == 40 ? -0.35 : ($k == 200 ? 0.2 : 0.0)}}}]] st out
    list $st [expr {abs([figure $out inl_lsb] - 0.35) < 1e-6}]
} -result {0 1}

test inl-falling {a falling transfer (codes read backwards) fails} -body {
    lassign [post_on falling [transfer {k {expr {-2.0 * $k}}}]] st out
    list $st [figure $out inl_lsb]
} -result {1 none}

test inl-missing-file {no taps_inl.txt fails} -body {
    lassign [post_on nofile -] st out
    list $st [string match "*missing file*" $out]
} -result {1 1}

test inl-short {255 codes (a sweep stopped early) fail} -body {
    set t [join [lrange [split [transfer {k {expr 0.0}}] \n] 0 254] \n]
    lassign [post_on short $t] st out
    list $st [figure $out inl_lsb]
} -result {1 none}

test inl-garbled {a garbled value, a code twice or a third column fails} -body {
    set good [split [transfer {k {expr 0.0}}] \n]
    set a [lreplace $good 77 77 " 7.7000000000e+01 1.9x"]
    set b [lreplace $good 77 77 [lindex $good 76]]
    set c [lreplace $good 77 77 "[lindex $good 77] 0.1"]
    list [lindex [post_on g1 [join $a \n]] 0] [lindex [post_on g2 [join $b \n]] 0] \
        [lindex [post_on g3 [join $c \n]] 0]
} -result {1 1 1}

test inl-args {an argument is refused} -body {
    set dir [file join $::tmp bow]
    set ::env(SIGNOFF_DIR) $dir
    catch {exec [info nameofexecutable] $::post --compose 2>@1}
} -result 1

file delete -force $tmp
cleanupTests
