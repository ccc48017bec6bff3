# Model fitting tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

set pi [expr {acos(-1.0)}]

# a loop gain A0 (1 + j f/fz) / (1 + j f/fp1) / (1 - x^2 + 2 j zeta x), x = f / fn, written
# out here (fz = 0: no zero)
proc T {a0 fp1 fn zeta f {fz 0}} {
    set x [expr {$f / $fn}]
    set y [expr {$f / $fp1}]
    set mag [expr {$a0 / hypot(1.0, $y) / hypot(1.0 - $x * $x, 2.0 * $zeta * $x)}]
    set ph [expr {-atan($y) - atan2(2.0 * $zeta * $x, 1.0 - $x * $x)}]
    if {$fz > 0} {
        set mag [expr {$mag * hypot(1.0, $f / $fz)}]
        set ph [expr {$ph + atan($f / $fz)}]
    }
    list $mag $ph
}
# its unity-gain frequency, phase margin, phase crossover and gain margin (dB), by bisection on
# the closed form
proc figures {a0 fp1 fn zeta {fz 0}} {
    set lo 1.0; set hi 1e9
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        if {[lindex [T $a0 $fp1 $fn $zeta $m $fz] 0] > 1.0} { set lo $m } else { set hi $m }
    }
    set fu $lo
    set pm [expr {180.0 + [lindex [T $a0 $fp1 $fn $zeta $fu $fz] 1] * 180.0 / $::pi}]
    set lo $fu; set hi 1e9
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        if {[lindex [T $a0 $fp1 $fn $zeta $m $fz] 1] > -$::pi} { set lo $m } else { set hi $m }
    }
    list $fu $pm $lo [expr {-20.0 * log10([lindex [T $a0 $fp1 $fn $zeta $lo $fz] 0])}]
}
proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

test pair-1 {the pair of a known loop is found again} -body {
    lassign [figures 65000.0 30.0 11e6 0.6] fu pm f180
    set d [mapli::fit::pair_fit 65000.0 $fu $pm $f180]
    list [near [dict get $d fn] 11e6 1e-3] [near [dict get $d zeta] 0.6 1e-3] \
         [near [dict get $d fp1] 30.0 1e-3]
} -result {1 1 1}

test pair-2 {a heavily damped pair at a lower frequency, likewise} -body {
    lassign [figures 1e4 200.0 4e6 1.3] fu pm f180
    set d [mapli::fit::pair_fit 1e4 $fu $pm $f180]
    list [near [dict get $d fn] 4e6 1e-3] [near [dict get $d zeta] 1.3 1e-3] \
         [near [dict get $d fp1] 200.0 1e-3]
} -result {1 1 1}

test pair-3 {twice the unity-gain frequency gives another pair (not within 10 %)} -body {
    lassign [figures 65000.0 30.0 11e6 0.6] fu pm f180
    set d [mapli::fit::pair_fit 65000.0 [expr {2 * $fu}] $pm $f180]
    expr {[near [dict get $d zeta] 0.6 0.1] && [near [dict get $d fp1] 30.0 0.1]}
} -result 0

test pair-4 {a phase margin outside 0 .. 180 deg fails} -body {
    mapli::fit::pair_fit 65000.0 2e6 185 1e7
} -returnCodes error -match glob -result {*phase margin*}

test pair-5 {a phase crossover below the unity-gain frequency fails} -body {
    mapli::fit::pair_fit 65000.0 2e6 60 1e6
} -returnCodes error -match glob -result {*F180*}

test pair-6 {a garbled number fails} -body {
    mapli::fit::pair_fit 65000.0 2e6x 60 1e7
} -returnCodes error -match glob -result {*FU must be a positive number*}

test zero-1 {a loop with a zero: the zero, the pair and the margin found again} -body {
    lassign [figures 90000.0 21.0 9e6 0.3 3e7] fu pm f180 gm
    set d [mapli::fit::loop_fit 90000.0 $fu $pm $f180 $gm]
    list [near [dict get $d fz] 3e7 1e-2] [near [dict get $d zeta] 0.3 1e-2] \
         [near [dict get $d fn] 9e6 1e-2] [near [dict get $d gm] $gm 1e-3]
} -result {1 1 1 1}

test zero-2 {a margin that the pair alone already exceeds: no zero} -body {
    lassign [figures 65000.0 30.0 11e6 0.6] fu pm f180 gm
    set d [mapli::fit::loop_fit 65000.0 $fu $pm $f180 [expr {$gm - 3.0}]]
    list [dict get $d fz] [near [dict get $d zeta] 0.6 1e-3] [near [dict get $d gm] $gm 1e-3]
} -result {0 1 1}

test zero-2b {a phase margin above 90 deg, which needs the zero, likewise} -body {
    lassign [figures 90000.0 21.0 9e6 0.25 6e6] fu pm f180 gm
    set d [mapli::fit::loop_fit 90000.0 $fu $pm $f180 $gm]
    list [expr {$pm > 90}] [near [dict get $d fz] 6e6 1e-2] [near [dict get $d zeta] 0.25 1e-2]
} -result {1 1 1}

test zero-4 {the pair alone 0.09 dB short of the margin, and a zero at FU / 2 leaves no pair: the zero is searched above it} -body {
    # the loop of benches/model/loop.sp at ff_hot_lv (100 pF, 0.3 V), as the model bench read it
    set d [mapli::fit::loop_fit 24669.04188001209 2956170.715608149 61.71616785359733 \
        11798582.962961184 17.644022736246395]
    list [expr {[dict get $d fz] > 1.17986e7}] [near [dict get $d zeta] 1.0 0.05] \
         [near [dict get $d gm] 17.644023 1e-3]
} -result {1 1 1}

test zero-2c {the loop at ff_hot (100 pF): a zero above F180 reaches its margin} -body {
    # the amplifier's loop at ff_hot, 100 pF: its gain falls faster above F180 than a pair's;
    # a zero at FU / 2 leaves no pair, the search starts above it
    set d [mapli::fit::loop_fit 29646.0 3.5378e6 59.835 1.7909e7 23.04]
    list [expr {[dict get $d fz] > 1.7909e7}] [near [dict get $d gm] 23.04 1e-3]
} -result {1 1}

test zero-2d {a margin that no zero reaches: the pair without a zero, with its smaller margin} -body {
    set d [mapli::fit::loop_fit 29646.0 3.5378e6 59.835 1.7909e7 40.0]
    list [dict get $d fz] [expr {[dict get $d gm] < 40.0}] [near [dict get $d fn] 1.7909e7 1e-2]
} -result {0 1 1}

test zero-3 {a garbled gain margin fails} -body {
    mapli::fit::loop_fit 65000.0 2e6 60 1e7 x12
} -returnCodes error -match glob -result {*GM must be a number*}

# T = K / (j f/f0 (1 + j f/f2)^2): its phase is -180 deg exactly at f2
proc three_pole {f0 f2 freqs} {
    set re {}; set im {}
    foreach f $freqs {
        set mag [expr {1.0 / (($f / $f0) * (1.0 + ($f / $f2) ** 2))}]
        set ph [expr {-$::pi / 2 - 2.0 * atan($f / $f2)}]
        lappend re [expr {$mag * cos($ph)}]
        lappend im [expr {$mag * sin($ph)}]
    }
    list $re $im
}
set freqs {}
for {set k 0} {$k <= 240} {incr k} { lappend freqs [expr {10.0 ** (2 + $k / 40.0)}] }

test cross-1 {the phase crossover of a known loop} -body {
    lassign [three_pole 1e6 7e6 $freqs] re im
    near [mapli::fit::phase_crossover $freqs $re $im 1e6] 7e6 2e-3
} -result 1

test cross-2 {a loop that never reaches -180 deg fails} -body {
    set re {}; set im {}
    foreach f $freqs { lappend re [expr {1.0 / (1.0 + ($f / 1e3) ** 2)}]; lappend im [expr {-($f / 1e3) / (1.0 + ($f / 1e3) ** 2)}] }
    mapli::fit::phase_crossover $freqs $re $im 1e3
} -returnCodes error -match glob -result {*does not cross -180*}

# a trapezoid: up at UP V/s from 1 us, down at DN V/s from 4 us, 0.3 V
proc trapezoid {up dn} {
    set t {}; set v {}
    for {set k 0} {$k <= 7000} {incr k} {
        set x [expr {$k * 1e-9}]
        if {$x < 1e-6} { set y 0.15 } elseif {$x < 4e-6} { set y [expr {min(0.45, 0.15 + $up * ($x - 1e-6))}] } else { set y [expr {max(0.15, 0.45 - $dn * ($x - 4e-6))}] }
        lappend t $x; lappend v $y
    }
    list $t $v
}

test slew-1 {known rates up and down} -body {
    lassign [trapezoid 2e6 3e6] t v
    lassign [mapli::fit::slew_rates $t $v 1e-6 4e-6 7e-6 20e-9] up dn
    list [near $up 2e6 1e-3] [near $dn 3e6 1e-3]
} -result {1 1}

test slew-2 {the same with the faster edge the other way} -body {
    lassign [trapezoid 3e6 2e6] t v
    lassign [mapli::fit::slew_rates $t $v 1e-6 4e-6 7e-6 20e-9] up dn
    list [near $up 3e6 1e-3] [near $dn 2e6 1e-3]
} -result {1 1}

test slew-3 {no rise fails} -body {
    lassign [trapezoid 0.0 3e6] t v
    mapli::fit::slew_rates $t $v 1e-6 4e-6 7e-6 20e-9
} -returnCodes error -match glob -result {*no rise*}

test slew-4 {a window outside the waveform fails} -body {
    lassign [trapezoid 2e6 3e6] t v
    mapli::fit::slew_rates $t $v 1e-6 4e-6 8e-6 20e-9
} -returnCodes error -match glob -result {*outside*}

test rout-1 {output resistance and offset from rows in any order} -body {
    set rows [list {10e-6 0.3001513 0.0001513} {-10e-6 0.3001487 0.0001487} {0 0.30015 0.00015}]
    lassign [mapli::fit::rout_vos $rows] r vos
    list [near $r 0.13 1e-3] [near $vos 0.00015 1e-9]
} -result {1 1}

test rout-2 {a falling output with current into it (a sign) fails} -body {
    mapli::fit::rout_vos [list {-10e-6 0.30015 0} {0 0.3 0} {10e-6 0.29985 0}]
} -returnCodes error -match glob -result {*not positive*}

test rout-3 {no zero-current row fails} -body {
    mapli::fit::rout_vos [list {-10e-6 0.3 0} {5e-6 0.3001 0} {10e-6 0.3002 0}]
} -returnCodes error -match glob -result {*zero test current*}

test tap-1 {R and C of a known RC} -body {
    set re {}; set im {}
    foreach f $freqs {
        set w [expr {2 * $::pi * $f * 2e3 * 1.5e-12}]
        lappend re [expr {2e3 / (1 + $w * $w)}]; lappend im [expr {-2e3 * $w / (1 + $w * $w)}]
    }
    lassign [mapli::fit::tap_rc $freqs $re $im] r c
    list [near $r 2e3 1e-3] [near $c 1.5e-12 5e-3]
} -result {1 1}

test tap-2 {an impedance that does not fall 3 dB fails} -body {
    set re {}; set im {}
    foreach f $freqs { lappend re 2e3; lappend im 0.0 }
    mapli::fit::tap_rc $freqs $re $im
} -returnCodes error -match glob -result {*does not fall 3 dB*}

test tap-3 {the string term from codes 0 and 128} -body {
    mapli::fit::tap_fit 2000.0 [expr {2000.0 + 64 * 200.0}]
} -result {2000.0 200.0}

test tap-4 {a resistance that falls towards mid-code fails} -body {
    mapli::fit::tap_fit 2000.0 1900.0
} -returnCodes error -match glob -result {*must rise*}

# a step's late bump: final + A exp(-((t - tp)/w)^2) over 1 .. 4 us
proc bump {a tp w} {
    set t {}; set v {}
    for {set k 0} {$k <= 3000} {incr k} {
        set x [expr {1e-6 + $k * 1e-9}]
        lappend t $x; lappend v [expr {0.4 + $a * exp(-pow(($x - $tp) / $w, 2))}]
    }
    list $t $v
}

test peak-1 {a negative late bump: its error and time after the edge} -body {
    lassign [bump -1.4e-3 1.95e-6 0.2e-6] t v
    lassign [mapli::fit::late_peak $t $v 1e-6 1.4e-6 2.6e-6 4e-6] e tp
    list [near $e -1.4e-3 1e-3] [near $tp 0.95e-6 2e-3]
} -result {1 1}

# two bumps of opposite sign: A1 at 1.5 us, then A2 at 2.2 us
proc two {a1 a2} {
    set t {}; set v {}
    for {set k 0} {$k <= 3000} {incr k} {
        set x [expr {1e-6 + $k * 1e-9}]
        lappend t $x
        lappend v [expr {0.4 + $a1 * exp(-pow(($x - 1.5e-6) / 0.1e-6, 2)) + $a2 * exp(-pow(($x - 2.2e-6) / 0.15e-6, 2))}]
    }
    list $t $v
}

test peak-2 {the larger of two, the early one, in the window} -body {
    lassign [two 8e-3 -1.2e-3] t v
    lassign [mapli::fit::late_peak $t $v 1e-6 1.2e-6 2.6e-6 4e-6] e tp
    list [near $e 8e-3 1e-3] [near $tp 0.5e-6 2e-3]
} -result {1 1}

test peak-3 {the larger of two, the late one, in the window} -body {
    lassign [two -1.2e-3 8e-3] t v
    lassign [mapli::fit::late_peak $t $v 1e-6 1.2e-6 2.6e-6 4e-6] e tp
    list [near $e 8e-3 1e-3] [near $tp 1.2e-6 2e-3]
} -result {1 1}

test peak-4 {only the window counts} -body {
    lassign [two 8e-3 -1.2e-3] t v
    lassign [mapli::fit::late_peak $t $v 1e-6 1.8e-6 2.6e-6 4e-6] e tp
    list [near $e -1.2e-3 1e-3] [near $tp 1.2e-6 2e-3]
} -result {1 1}

test peak-5 {windows out of order fail} -body {
    lassign [two 8e-3 -1.2e-3] t v
    mapli::fit::late_peak $t $v 1e-6 2.6e-6 1.8e-6 4e-6
} -returnCodes error -match glob -result {*out of order*}

test fall-1 {the exponent falls to the ratio asked for at the offset asked for} -body {
    set k [mapli::fit::bump_k_fall 0.25 0.1]
    set h [expr {0.5 - 0.1}]
    near [expr {(4 * $h * (1 - $h)) ** $k}] 0.25 1e-9
} -result 1

test fall-2 {a ratio of 1 or more fails} -body {
    mapli::fit::bump_k_fall 1.2 0.1
} -returnCodes error -match glob -result {*RATIO*}

test fall-3 {an offset of 1/2 or more fails} -body {
    mapli::fit::bump_k_fall 0.3 0.5
} -returnCodes error -match glob -result {*DH*}

# the bench itself, with what signoff would give it missing
proc run_bench {env_add} {
    set saved [array get ::env]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $env_add
    set st [catch {exec [info nameofexecutable] [file join $::root scripts model.tcl] 2>@1} out]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env $saved
    list $st [string range $out 0 200]
}

test bench-1 {without a run folder the bench fails and prints no figure} -body {
    lassign [run_bench {}] st out
    list $st [string match "*SIGNOFF_DIR is not set*" $out] [string match "*settle_error_pct =*" $out]
} -result {1 1 0}

test bench-2 {without the netlist the bench fails and prints no figure} -body {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mapli_model_test_[pid]]
    file mkdir $d
    lassign [run_bench [list SIGNOFF_DIR $d SIGNOFF_VDD 1.2 SIGNOFF_HEADER [file join $d none.spice]]] st out
    file delete -force $d
    list $st [string match "*SIGNOFF_NETLIST is not set*" $out] [string match "*settle_error_pct =*" $out]
} -result {1 1 0}

cleanupTests
