# Tests of scripts/thd.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts thd.tcl]

set pi [expr {acos(-1.0)}]
set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase mapli_thd_test_[pid]]
file delete -force $tmp
file mkdir $tmp

# ---- helpers ------------------------------------------------------------------------------

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc fails {body} { expr {[catch {uplevel 1 $body}] == 1} }

# error text of BODY (empty if it did not fail)
proc failure {body} {
    if {[catch {uplevel 1 $body} e] == 1} { return $e }
    return ""
}

proc put {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# wave F0 HARM T_END ?SEED? ?DTMAX?: {t v} of 0.3 + sum_h A_h sin(2 pi h F0 t + ph_h) on [0, T_END],
# HARM a list of {h amplitude phase}; steps drawn uniformly in [0.1, 1.0] DTMAX with a fixed seed
proc wave {f0 harm t_end {seed 7} {dtmax 1.5e-6}} {
    expr {srand($seed)}
    set t {}; set v {}
    set x 0.0
    while 1 {
        set y 0.3
        foreach c $harm {
            lassign $c h a ph
            set y [expr {$y + $a * sin(2.0 * $::pi * $h * $f0 * $x + $ph)}]
        }
        lappend t $x; lappend v $y
        if {$x >= $t_end} break
        set x [expr {min($t_end, $x + (0.1 + 0.9 * rand()) * $dtmax)}]
    }
    list $t $v
}

proc db2amp {db} { expr {pow(10.0, $db / 20.0)} }

# the distorted sine of the known-answer tests: 10 kHz, 0.15 V, HD2 -50 dBc, HD3 -56 dBc
set f0 1e4
set a1 0.15
set harm [list [list 1 $a1 0.3] [list 2 [expr {$a1 * [db2amp -50]}] 1.1] \
              [list 3 [expr {$a1 * [db2amp -56]}] -0.4]]
lassign [wave $f0 $harm 0.7e-3] t v
set thd_true [expr {10.0 * log10(pow(10, -5.0) + pow(10, -5.6))}]

# ---- codes --------------------------------------------------------------------------------

test codes-1 {the first codes of 41 cycles in 4096} -body {
    lrange [mapli::thd::codes 41 4096] 0 11
} -result {128 136 143 151 159 167 174 182 189 196 203 209}

test codes-2 {4096 codes reaching 255 and 0 (first at codes 24 and 74)} -body {
    set c [mapli::thd::codes 41 4096]
    list [llength $c] [tcl::mathfunc::max {*}$c] [tcl::mathfunc::min {*}$c] \
        [lsearch $c 255] [lsearch $c 0]
} -result {4096 255 0 24 74}

test codes-3 {the code sequence is antisymmetric about 127.5 over half a cycle of codes} -body {
    # n and n + N/2 are M/2 cycles apart, M odd: sin changes sign
    set c [mapli::thd::codes 41 4096]
    set bad 0
    for {set n 1} {$n < 2048} {incr n} {
        set s [expr {[lindex $c $n] + [lindex $c [expr {$n + 2048}]]}]
        if {$s != 255} { incr bad }
    }
    set bad
} -result 0

test codes-4 {M and N not coprime fail} -body {
    list [fails {mapli::thd::codes 40 4096}] [fails {mapli::thd::codes 3 9}]
} -result {1 1}

test codes-5 {N below 2, M below 1, M at Nyquist or garbled fail} -body {
    list [fails {mapli::thd::codes 1 1}] [fails {mapli::thd::codes 0 7}] \
        [fails {mapli::thd::codes 2 4}] [fails {mapli::thd::codes 4.0 4096}] \
        [fails {mapli::thd::codes 41 4k}]
} -result {1 1 1 1 1}

# ---- harmonic levels and THD ---------------------------------------------------------------

test thd-1 {HD2 -50 dBc and HD3 -56 dBc read back within 0.5 dB, irregular time points} -body {
    set d [mapli::thd::harmonics_dbc $t $v 13e-6 $f0 5]
    list [near [dict get $d 2] -50.0 0.5] [near [dict get $d 3] -56.0 0.5] \
        [expr {[dict get $d 4] < -80}] [llength $d]
} -result {1 1 1 18}

test thd-2 {THD within 0.5 dB of the sum of the harmonics (-49.027 dBc)} -body {
    set x [mapli::thd::thd_dbc $t $v 13e-6 $f0 5]
    list [near $x $thd_true 0.5] [near $thd_true -49.027 0.001]
} -result {1 1}

test thd-3 {the same at another start, record length and K} -body {
    set x [mapli::thd::thd_dbc $t $v 101.7e-6 $f0 3 10 2048]
    near $x $thd_true 0.5
} -result 1

test thd-4 {HD3 of twice the amplitude reads 6 dB higher, and THD with it} -body {
    set h2 [list [lindex $harm 0] [lindex $harm 1] [list 3 [expr {2 * $a1 * [db2amp -56]}] -0.4]]
    lassign [wave $f0 $h2 0.7e-3] t2 v2
    set d [mapli::thd::harmonics_dbc $t2 $v2 13e-6 $f0 5]
    set x [mapli::thd::thd_dbc $t2 $v2 13e-6 $f0 5]
    set want [expr {10.0 * log10(pow(10, -5.0) + 4 * pow(10, -5.6))}]
    list [near [dict get $d 3] -49.98 0.5] [near [dict get $d 2] -50.0 0.5] [near $x $want 0.5] \
        [expr {abs($x - $thd_true) > 2.0}]
} -result {1 1 1 1}

test thd-5 {H = 2 counts HD2 alone} -body {
    near [mapli::thd::thd_dbc $t $v 13e-6 $f0 5 2] -50.0 0.5
} -result 1

test thd-6 {the fundamental at the wrong bin (signal at 6/5 f0, record of 5 cycles) fails} -body {
    # 5 cycles of f0' = 5/6 f0 hold 6 of the signal: its fundamental sits at bin 6, not 5
    failure {mapli::thd::thd_dbc $t $v 13e-6 [expr {$f0 * 5.0 / 6.0}] 5}
} -match glob -result {no fundamental: bin 5 holds *}

test thd-7 {and at 4/5 f0 too} -body {
    fails {mapli::thd::thd_dbc $t $v 13e-6 [expr {$f0 * 5.0 / 4.0}] 5}
} -result 1

test thd-8 {a flat record and a record of harmonics alone fail (no fundamental)} -body {
    lassign [wave $f0 {} 0.7e-3] tf vf
    lassign [wave $f0 {{2 0.1 0.0} {3 0.05 0.2}} 0.7e-3] th vh
    list [fails {mapli::thd::thd_dbc $tf $vf 13e-6 $f0 5}] \
        [fails {mapli::thd::thd_dbc $th $vh 13e-6 $f0 5}]
} -result {1 1}

test thd-9 {an ideal 8-bit staircase of 41 cycles in 4096 codes: THD of its codes' own DFT} -body {
    # the codes' DFT at bins h M (direct sums, independent of thd.tcl), against thd_dbc of the
    # staircase waveform with 1 % edges; ZOH droop at h M / N <= 0.1 moves it by < 0.2 dB
    set m 41; set n 4096
    set c [mapli::thd::codes $m $n]
    set pw {}
    foreach h {1 2 3 4 5 6 7 8 9 10} {
        set re 0.0; set im 0.0
        for {set i 0} {$i < $n} {incr i} {
            set a [expr {2.0 * $pi * $h * $m * $i / $n}]
            set re [expr {$re + [lindex $c $i] * cos($a)}]
            set im [expr {$im - [lindex $c $i] * sin($a)}]
        }
        lappend pw [expr {$re * $re + $im * $im}]
    }
    set want [expr {10.0 * log10([tcl::mathop::+ {*}[lrange $pw 1 end]] / [lindex $pw 0])}]
    set tc [expr {1e-6}]
    set ts {}; set vs {}
    set prev [lindex $c end]
    for {set i 0} {$i < 2 * $n} {incr i} {
        set code [lindex $c [expr {$i % $n}]]
        lappend ts [expr {$i * $tc}] [expr {($i + 0.01) * $tc}]
        lappend vs $prev $code
        set prev $code
    }
    lappend ts [expr {2 * $n * $tc}]; lappend vs $prev
    set f [expr {$m / ($n * $tc)}]
    set x [mapli::thd::thd_dbc $ts $vs [expr {$n * $tc}] $f $m]
    list [near $want -77.17 0.05] [near $x $want 0.2]
} -result {1 1}

# ---- spectrum --------------------------------------------------------------------------------

test spectrum-1 {bins 0..K/2: DC, fundamental 0 dBc, HD2 and HD3, and an empty bin} -body {
    set s [mapli::thd::spectrum_dbc $t $v 13e-6 $f0 5 4096]
    set dc [expr {10.0 * log10(0.3 * 0.3 / ($a1 * $a1 / 2.0))}]
    list [llength $s] [near [lindex $s 0] $dc 0.05] [near [lindex $s 5] 0.0 0.05] \
        [near [lindex $s 10] -50.0 0.5] [near [lindex $s 15] -56.0 0.5] \
        [expr {[lindex $s 7] < -80}] [expr {[lindex $s 2048] < -80}]
} -result {2049 1 1 1 1 1 1}

test spectrum-2 {the spectrum and harmonics_dbc agree at the harmonics} -body {
    set s [mapli::thd::spectrum_dbc $t $v 13e-6 $f0 5 4096]
    set d [mapli::thd::harmonics_dbc $t $v 13e-6 $f0 5 10 4096]
    set worst 0.0
    foreach {h db} $d {
        if {$db > -90} { set worst [expr {max($worst, abs($db - [lindex $s [expr {5 * $h}]]))}] }
    }
    expr {$worst < 1e-6}
} -result 1

test spectrum-3 {K not a power of two fails} -body {
    fails {mapli::thd::spectrum_dbc $t $v 13e-6 $f0 5 3000}
} -result 1

# ---- bad input -------------------------------------------------------------------------------

test bad-1 {a record starting before the waveform or ending after it fails} -body {
    list [failure {mapli::thd::thd_dbc $t $v -1e-6 $f0 5}] \
        [failure {mapli::thd::thd_dbc $t $v 0.25e-3 $f0 5}]
} -match glob -result {{record * is not inside the waveform *} {record * is not inside the waveform *}}

test bad-2 {a record exactly at the waveform's ends passes} -body {
    lassign [wave $f0 $harm 0.5e-3] te ve
    near [mapli::thd::thd_dbc $te $ve 0.0 $f0 5] $thd_true 0.5
} -result 1

test bad-3 {time repeated or decreasing fails} -body {
    set t1 [lreplace $t 100 100 [lindex $t 99]]
    set t2 [lreplace $t 100 100 [expr {[lindex $t 99] - 1e-9}]]
    list [failure {mapli::thd::thd_dbc $t1 $v 13e-6 $f0 5}] \
        [failure {mapli::thd::thd_dbc $t2 $v 13e-6 $f0 5}]
} -match glob -result {{time does not increase at sample 100 *} {time does not increase at sample 100 *}}

test bad-4 {too few samples for harmonic H fails; the same with H = 2 passes} -body {
    lassign [wave $f0 $harm 0.7e-3 3 15e-6] tc vc
    list [failure {mapli::thd::thd_dbc $tc $vc 13e-6 $f0 5}] \
        [fails {mapli::thd::thd_dbc $tc $vc 13e-6 $f0 5 2}]
} -match glob -result {{the record holds * samples, fewer than the 101 *} 0}

test bad-5 {K too small for harmonic H fails} -body {
    failure {mapli::thd::thd_dbc $t $v 13e-6 $f0 5 10 64}
} -match glob -result {K = 64 points cannot hold harmonic 10 *}

test bad-6 {a garbled number, nan or inf in the lists or arguments fails} -body {
    list [fails {mapli::thd::thd_dbc $t [lreplace $v 50 50 0.3x] 13e-6 $f0 5}] \
        [fails {mapli::thd::thd_dbc [lreplace $t 50 50 nan] $v 13e-6 $f0 5}] \
        [fails {mapli::thd::thd_dbc $t [lreplace $v 50 50 inf] 13e-6 $f0 5}] \
        [fails {mapli::thd::thd_dbc $t $v 13u $f0 5}] \
        [fails {mapli::thd::thd_dbc $t $v 13e-6 10k 5}] \
        [fails {mapli::thd::thd_dbc $t $v 13e-6 $f0 5.0}] \
        [fails {mapli::thd::thd_dbc $t $v 13e-6 -1e4 5}] \
        [fails {mapli::thd::thd_dbc $t $v 13e-6 $f0 5 1}]
} -result {1 1 1 1 1 1 1 1}

test bad-7 {lists of unequal length fail} -body {
    fails {mapli::thd::thd_dbc $t [lrange $v 1 end] 13e-6 $f0 5}
} -result 1

# ---- reading a wrdata file -------------------------------------------------------------------

test read-1 {a two-column wrdata file reads back and measures} -body {
    set lines {}
    foreach x $t y $v { lappend lines [format " %.12e  %.12e " $x $y] }
    set p [put wave.txt "[join $lines \n]\n"]
    lassign [mapli::thd::read_wave $p] rt rv
    list [llength $rt] [expr {[llength $rt] == [llength $t]}] \
        [near [mapli::thd::thd_dbc $rt $rv 13e-6 $f0 5] $thd_true 0.5]
} -match glob -result {* 1 1}

test read-2 {a missing file fails} -body {
    fails {mapli::thd::read_wave [file join $tmp no_such_file.txt]}
} -result 1

test read-3 {a garbled line, a third column or an empty file fails} -body {
    set p1 [put g1.txt " 0.0 0.1 \n 1e-6 0.2x \n 2e-6 0.3 \n"]
    set p2 [put g2.txt " 0.0 0.1 \n 1e-6 0.2 0.5 \n"]
    set p3 [put g3.txt "\n"]
    list [fails {mapli::thd::read_wave $p1}] [fails {mapli::thd::read_wave $p2}] \
        [fails {mapli::thd::read_wave $p3}]
} -result {1 1 1}

file delete -force $tmp
cleanupTests
