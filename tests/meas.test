# Tests of scripts/meas.tcl and the post scripts

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts meas.tcl]

set pi [expr {acos(-1.0)}]
set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase mapli_meas_test_[pid]]
file delete -force $tmp
file mkdir $tmp

# ---- helpers ------------------------------------------------------------------------------

# put NAME TEXT: write TEXT to NAME in the temporary folder; returns the path.
proc put {name text} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# wrdata NAME SCALE VEC...: write a file the way ngspice wrdata does ("x y1 x y2 ...").
proc wrdata {name scale args} {
    set lines {}
    for {set i 0} {$i < [llength $scale]} {incr i} {
        set row {}
        foreach vec $args {
            append row [format " %.8e %.8e" [lindex $scale $i] [lindex $vec $i]]
        }
        lappend lines "$row "
    }
    put $name "[join $lines \n]\n"
}

# near A B TOL: |A - B| <= TOL.
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# fails BODY: 1 if BODY raises an error.
proc fails {body} { expr {[catch {uplevel 1 $body}] == 1} }

# post SCRIPT ARG...: run tclsh scripts/SCRIPT with SIGNOFF_DIR = the temporary folder;
# returns {exit_code stdout}.
proc post {script args} {
    set ::env(SIGNOFF_DIR) $::tmp
    set cmd [list [info nameofexecutable] [file join $::root scripts $script] {*}$args]
    set rc [catch {exec {*}$cmd 2>[file join $::tmp stderr.txt]} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $out }
        set code [lindex $ec 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $code $out
}

# figure TEXT NAME: the number printed as "NAME = number" in TEXT.
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text - x]} { error "no figure $name in: $text" }
    return $x
}

# logspace F0 F1 PPD: frequencies from F0 to F1, PPD a decade.
proc logspace {f0 f1 ppd} {
    set out {}
    set n [expr {int(round(log10($f1 / $f0) * $ppd))}]
    for {set i 0} {$i <= $n} {incr i} { lappend out [expr {$f0 * pow(10.0, double($i) / $ppd)}] }
    return $out
}

# tf F A POLES PAIRS ZEROS: {|T| phase_deg} of
# T = A prod(1 + jf/z) / prod(1 + jf/p) / prod(1 - x^2 + jx/Q), x = f/f0,
# PAIRS a list of {f0 Q}; the phase is the continuous sum of the factors' phases.
proc tf {f a poles {pairs {}} {zeros {}}} {
    set mag $a
    set ph 0.0
    foreach z $zeros {
        set mag [expr {$mag * hypot(1.0, $f / $z)}]
        set ph [expr {$ph + atan($f / $z) * 180.0 / $::pi}]
    }
    foreach p $poles {
        set mag [expr {$mag / hypot(1.0, $f / $p)}]
        set ph [expr {$ph - atan($f / $p) * 180.0 / $::pi}]
    }
    foreach pair $pairs {
        lassign $pair f0 q
        set x [expr {$f / $f0}]
        set mag [expr {$mag / hypot(1.0 - $x * $x, $x / $q)}]
        set ph [expr {$ph - atan2($x / $q, 1.0 - $x * $x) * 180.0 / $::pi}]
    }
    list $mag $ph
}

# loopfile NAME FREQS A POLES PAIRS: wrdata file "freq re(T) freq im(T)".
proc loopfile {name freqs a poles {pairs {}} {sign 1.0} {zeros {}}} {
    set re {}; set im {}
    foreach f $freqs {
        lassign [tf $f $a $poles $pairs $zeros] m p
        lappend re [expr {$sign * $m * cos($p * $::pi / 180.0)}]
        lappend im [expr {$sign * $m * sin($p * $::pi / 180.0)}]
    }
    wrdata $name $freqs $re $im
}

# roots FUNC F0 F1: every root of FUNC (a command prefix of f) on a fine log grid in [F0, F1],
# refined by bisection in log f.
proc roots {func f0 f1} {
    set out {}
    set fs [logspace $f0 $f1 2000]
    set prev [{*}$func [lindex $fs 0]]
    foreach f [lrange $fs 1 end] {
        set y [{*}$func $f]
        if {($prev >= 0) != ($y >= 0)} {
            set lo [expr {log10($f) - 1.0 / 2000}]
            set hi [expr {log10($f)}]
            set ylo $prev
            for {set k 0} {$k < 60} {incr k} {
                set mid [expr {0.5 * ($lo + $hi)}]
                set ym [{*}$func [expr {pow(10.0, $mid)}]]
                if {($ym >= 0) == ($ylo >= 0)} { set lo $mid; set ylo $ym } else { set hi $mid }
            }
            lappend out [expr {pow(10.0, 0.5 * ($lo + $hi))}]
        }
        set prev $y
    }
    return $out
}

# unity_gap / phase_gap F ...: functions whose roots are the unity and -180 deg crossings.
proc unity_gap {a poles pairs f {zeros {}}} {
    expr {[lindex [tf $f $a $poles $pairs $zeros] 0] - 1.0}
}
proc phase_gap {a poles pairs f {zeros {}}} {
    expr {[lindex [tf $f $a $poles $pairs $zeros] 1] + 180.0}
}

# pm_at / gm_at F: the exact phase margin and gain margin at F.
proc pm_at {a poles pairs f {zeros {}}} {
    expr {180.0 + [lindex [tf $f $a $poles $pairs $zeros] 1]}
}
proc gm_at {a poles pairs f} { expr {-20.0 * log10([lindex [tf $f $a $poles $pairs] 0])} }

# ---- 1. loop gain -------------------------------------------------------------------------

set F [logspace 1.0 1e9 20]
set sq2 [expr {sqrt(2.0)}]

test loop-1.1 {two-pole loop at 45 deg: gain, ugbw and pm match the closed form} -body {
    set poles [list 100.0 [expr {1e6 / $sq2}]]
    set d [mapli::meas::loop_file [loopfile l45.txt $F 1e4 $poles]]
    set fc [lindex [roots [list unity_gap 1e4 $poles {}] 1.0 1e9] 0]
    set pm [pm_at 1e4 $poles {} $fc]
    list [near $pm 45.0 0.1] [near [dict get $d pm_deg] $pm 0.5] \
        [near [dict get $d ugbw_mhz] [expr {$fc / 1e6}] [expr {0.01 * $fc / 1e6}]] \
        [near [dict get $d gain_db] 80.0 0.01]
} -result {1 1 1 1}

test loop-1.2 {two-pole loop at 60 deg} -body {
    set poles {100.0 1.5e6}
    set d [mapli::meas::loop_file [loopfile l60.txt $F 1e4 $poles]]
    set fc [lindex [roots [list unity_gap 1e4 $poles {}] 1.0 1e9] 0]
    list [near [pm_at 1e4 $poles {} $fc] 60.0 0.1] [near [dict get $d pm_deg] 60.0 0.5]
} -result {1 1}

test loop-1.3 {two-pole loop: no -180 crossing, gain margin bounded at the last frequency} -body {
    set d [mapli::meas::loop_file [file join $tmp l45.txt]]
    set poles [list 100.0 [expr {1e6 / $sq2}]]
    list [dict get $d gm_bounded] [near [dict get $d gain_margin_db] [gm_at 1e4 $poles {} 1e9] 0.01]
} -result {1 1}

test loop-1.4 {three-pole loop: gain margin at the -180 deg crossing} -body {
    set poles {100.0 1e6 5e6}
    set d [mapli::meas::loop_file [loopfile l3.txt $F 1e4 $poles]]
    set f180 [lindex [roots [list phase_gap 1e4 $poles {}] 1.0 1e9] 0]
    set gm [gm_at 1e4 $poles {} $f180]
    list [dict get $d gm_bounded] [expr {$gm > 3.0}] [near [dict get $d gain_margin_db] $gm 0.2]
} -result {0 1 1}

test loop-1.5 {resonant peak crossing 0 dB again: pm is the worst crossing, not the first} -body {
    set poles {1e4}
    set pairs {{30e6 5.0}}
    set d [mapli::meas::loop_file [loopfile lres.txt [logspace 10.0 1e9 200] 1e3 $poles $pairs]]
    set xs [roots [list unity_gap 1e3 $poles $pairs] 10.0 1e9]
    set pms {}
    foreach f $xs { lappend pms [pm_at 1e3 $poles $pairs $f] }
    set worst [tcl::mathfunc::min {*}$pms]
    list [llength $xs] [expr {[lindex $pms 0] - $worst > 30.0}] \
        [near [dict get $d pm_deg] $worst 1.0] \
        [near [dict get $d ugbw_mhz] [expr {[lindex $xs 0] / 1e6}] [expr {0.01 * [lindex $xs 0] / 1e6}]]
} -result {3 1 1 1}

test loop-1.6 {two files in both orders give the same worst, figure by figure} -body {
    set a [loopfile la.txt $F 1e4 [list 100.0 [expr {1e6 / $sq2}]]]
    set b [loopfile lb.txt $F 1e3 {2e3 8e6}]
    set ab [mapli::meas::loop_worst [list $a $b]]
    set ba [mapli::meas::loop_worst [list $b $a]]
    set da [mapli::meas::loop_file $a]
    set db [mapli::meas::loop_file $b]
    list [expr {$ab eq $ba}] \
        [near [dict get $ab gain_db] 60.0 0.01] \
        [expr {[dict get $ab ugbw_mhz] == [dict get $da ugbw_mhz]}] \
        [expr {[dict get $ab pm_deg] == [dict get $da pm_deg]}] \
        [expr {[dict get $db pm_deg] > [dict get $da pm_deg] + 20}] \
        [expr {[dict get $db ugbw_mhz] > [dict get $da ugbw_mhz]}]
} -result {1 1 1 1 1 1}

test loop-1.7 {conditionally stable loop: -180 crossings below the ugbw do not count} -body {
    # three poles at 10 Hz and two zeros at 1 kHz: the phase passes -180 twice with |T| >> 1,
    # then returns towards -90; a pole at 3 MHz sets the margin at the crossover (~1 MHz).
    set poles {10.0 10.0 10.0 3e6}
    set zeros {1e3 1e3}
    set d [mapli::meas::loop_file [loopfile lcond.txt $F 1e9 $poles {} 1.0 $zeros]]
    set low [roots [list apply {{poles zeros f} { phase_gap 1e9 $poles {} $f $zeros }} $poles $zeros] 1.0 1e9]
    set fc [lindex [roots [list apply {{poles zeros f} { unity_gap 1e9 $poles {} $f $zeros }} $poles $zeros] 1.0 1e9] 0]
    list [llength $low] [expr {[lindex $low end] < $fc}] [dict get $d gm_bounded] \
        [expr {[dict get $d gain_margin_db] > 0}] \
        [near [dict get $d pm_deg] [pm_at 1e9 $poles {} $fc $zeros] 0.5]
} -result {2 1 1 1 1}

test loop-2.1 {missing file fails} -body {
    fails { mapli::meas::loop_file [file join $tmp nosuch.txt] }
} -result 1

test loop-2.2 {garbled line fails} -body {
    set p [put lbad.txt " 1.0e0 1.0e4 1.0e0 0.0\n 1.0e1 abc 1.0e1 -1.0\n"]
    fails { mapli::meas::loop_file $p }
} -result 1

test loop-2.3 {nan fails} -body {
    set p [put lnan.txt " 1.0e0 1.0e4 1.0e0 0.0\n 1.0e1 nan 1.0e1 -1.0\n 1e9 1e-3 1e9 0\n"]
    fails { mapli::meas::loop_file $p }
} -result 1

test loop-2.4 {three columns (wrong layout) fail} -body {
    set p [put l3c.txt " 1.0e0 1.0e4 0.0\n 1.0e9 1.0e-3 -1.0\n"]
    fails { mapli::meas::loop_file $p }
} -result 1

test loop-2.5 {scale columns that disagree fail} -body {
    set p [put lsc.txt " 1.0e0 1.0e4 1.0e0 0.0\n 1.0e9 1.0e-3 2.0e9 -1.0e-4\n"]
    fails { mapli::meas::loop_file $p }
} -result 1

test loop-2.6 {|T| never crossing 1 fails} -body {
    fails { mapli::meas::loop_file [loopfile lnox.txt [logspace 1.0 1e5 20] 1e4 {100.0}] }
} -result 1

test loop-2.7 {T of the wrong sign (negative at low frequency) fails} -body {
    fails { mapli::meas::loop_file [loopfile lneg.txt $F 1e4 {100.0 1e6} {} -1.0] }
} -result 1

test loop-2.8 {empty file fails} -body {
    fails { mapli::meas::loop_file [put lempty.txt ""] }
} -result 1

# ---- 1b. loop gain across a break resistor (Middlebrook) ---------------------------------
# A two-node circuit with a known return ratio: node A (admittance ga + j w Ca) receives
# -gm(f) vB from a controlled source, gm(f) = gm0 / (1 + j f / fp); the break resistor R joins
# A and B; B (a gate) sees j w Cg. Return ratio of gm: RR = gm G / (Ya G + Ya Yb + G Yb).
# The runs are solved here by Cramer's rule with this file's own complex arithmetic.

proc cx {re im} { list [expr {double($re)}] [expr {double($im)}] }
proc cxadd {a b} { cx [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cxsub {a b} { cx [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cxmul {a b} {
    lassign $a p q; lassign $b r s
    cx [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}
proc cxdiv {a b} {
    lassign $a p q; lassign $b r s
    set d [expr {$r * $r + $s * $s}]
    cx [expr {($p * $r + $q * $s) / $d}] [expr {($q * $r - $p * $s) / $d}]
}
proc cxabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc cxdeg {a} { expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / $::pi} }

# mbnet F R: dict of ya yb gm g at F for the test circuit (gm0 1 mS, ga 10 uS, Ca 1.59 pF,
# fp 1 MHz, Cg 0.2 pF).
proc mbnet {f r} {
    set w [expr {2.0 * $::pi * $f}]
    dict create ya [cx 1e-5 [expr {$w * 1.59e-12}]] yb [cx 0 [expr {$w * 0.2e-12}]] \
        gm [cxdiv [cx 1e-3 0] [cx 1 [expr {$f / 1e6}]]] g [cx [expr {1.0 / $r}] 0]
}
# mbrun F R IA IB: {vA vB} with currents IA into A and IB into B.
proc mbrun {f r ia ib} {
    set net [mbnet $f $r]
    dict with net {}
    # (ya + g) vA + (gm - g) vB = IA ; -g vA + (g + yb) vB = IB
    set a11 [cxadd $ya $g]; set a12 [cxsub $gm $g]
    set a21 [cxsub [cx 0 0] $g]; set a22 [cxadd $g $yb]
    set det [cxsub [cxmul $a11 $a22] [cxmul $a12 $a21]]
    set va [cxdiv [cxsub [cxmul [cx $ia 0] $a22] [cxmul $a12 [cx $ib 0]]] $det]
    set vb [cxdiv [cxsub [cxmul $a11 [cx $ib 0]] [cxmul $a21 [cx $ia 0]]] $det]
    list $va $vb
}
proc mbrr {f r} {
    set net [mbnet $f $r]
    dict with net {}
    cxdiv [cxmul $gm $g] [cxadd [cxadd [cxmul $ya $g] [cxmul $ya $yb]] [cxmul $g $yb]]
}
# mbfile NAME FREQS R: the bench's eight-vector file for the test circuit.
proc mbfile {name freqs r} {
    foreach v {a1r a1i b1r b1i a2r a2i b2r b2i} { set $v {} }
    foreach f $freqs {
        lassign [mbrun $f $r -1.0 1.0] va1 vb1
        lassign [mbrun $f $r 0.0 1.0] va2 vb2
        foreach {vr vi} [list a1r a1i b1r b1i a2r a2i b2r b2i] val [list $va1 $vb1 $va2 $vb2] {
            lappend $vr [lindex $val 0]; lappend $vi [lindex $val 1]
        }
    }
    wrdata $name $freqs $a1r $a1i $b1r $b1i $a2r $a2i $b2r $b2i
}
proc mb_unity_gap {r f} { expr {[cxabs [mbrr $f $r]] - 1.0} }

set MF [logspace 1.0 1e9 40]

test mb-1.1 {double injection gives the return ratio at single frequencies, R = 400 and 4000} -body {
    set bad {}
    foreach r {400.0 4000.0} {
        foreach f {10.0 1e5 3e6 1e8} {
            lassign [mbrun $f $r -1.0 1.0] va1 vb1
            lassign [mbrun $f $r 0.0 1.0] va2 vb2
            set t [mapli::meas::middlebrook $va1 $vb1 $va2 $vb2]
            set rr [mbrr $f $r]
            if {[cxabs [cxsub $t $rr]] > 1e-7 * [cxabs $rr]} { lappend bad "$r $f: $t vs $rr" }
        }
    }
    set bad
} -result {}

test mb-1.2 {the answer depends on the solved R: runs of R = 4000 are not those of R = 400} -body {
    set f 3e6
    lassign [mbrun $f 4000.0 -1.0 1.0] va1 vb1
    lassign [mbrun $f 4000.0 0.0 1.0] va2 vb2
    set t [mapli::meas::middlebrook $va1 $vb1 $va2 $vb2]
    expr {[cxabs [cxsub $t [mbrr $f 400.0]]] > 1e-3 * [cxabs [mbrr $f 400.0]]}
} -result 1

test mb-1.3 {file: gain, crossover and phase margin match the closed form} -body {
    set d [mapli::meas::middlebrook_file [mbfile mb1.txt $MF 400.0]]
    set fc [lindex [roots {mb_unity_gap 400.0} 1e3 1e9] 0]
    list [near [dict get $d gain_db] [expr {20.0 * log10([cxabs [mbrr 1.0 400.0]])}] 0.01] \
        [near [dict get $d ugbw_mhz] [expr {$fc / 1e6}] [expr {0.01 * $fc / 1e6}]] \
        [near [dict get $d pm_deg] [expr {180.0 + [cxdeg [mbrr $fc 400.0]]}] 0.3]
} -result {1 1 1}

test mb-1.4 {two files in both orders give the same worst, which is the worse file's} -body {
    set a [mbfile mba.txt $MF 400.0]
    set b [mbfile mbb.txt $MF 40000.0]
    set ab [mapli::meas::middlebrook_worst [list $a $b]]
    set ba [mapli::meas::middlebrook_worst [list $b $a]]
    set da [mapli::meas::middlebrook_file $a]
    set db [mapli::meas::middlebrook_file $b]
    set pmw [expr {min([dict get $da pm_deg], [dict get $db pm_deg])}]
    list [expr {$ab eq $ba}] [near [dict get $ab pm_deg] $pmw 1e-9] \
        [expr {abs([dict get $da pm_deg] - [dict get $db pm_deg]) > 1.0}]
} -result {1 1 1}

test mb-2.1 {missing file fails} -body {
    fails { mapli::meas::middlebrook_file [file join $tmp nosuch.txt] }
} -result 1

test mb-2.2 {seven vectors (a missing column pair) fail} -body {
    set p [put mb7.txt " 1 1 1 1 1 1 1 1 1 1 1 1 1 1\n 2 1 2 1 2 1 2 1 2 1 2 1 2 1\n"]
    fails { mapli::meas::middlebrook_file $p }
} -result 1

test mb-2.3 {garbled number fails} -body {
    set p [put mbg.txt " 1 1 1 0 1 2 1 0 1 0 1 0 1 1 1 x\n"]
    fails { mapli::meas::middlebrook_file $p }
} -result 1

test mb-2.4 {two identical runs (nothing injected across R) fail} -body {
    lassign [mbrun 1e3 400.0 0.0 1.0] va vb
    fails { mapli::meas::middlebrook $va $vb $va $vb }
} -result 1

test mb-2.5 {post script: no file argument fails, a good file prints pm_deg} -body {
    mbfile mbpost.txt $MF 400.0
    lassign [post post_middlebrook.tcl] c0 o0
    lassign [post post_middlebrook.tcl mbpost.txt] c1 o1
    list $c0 $c1 [expr {[figure $o1 pm_deg] > 0}] [expr {[figure $o1 crossover_mhz] > 0}]
} -result {1 0 1 1}

# ---- 2. settling --------------------------------------------------------------------------

set tol 0.59e-3

# steps T0 T1 DT V0 SEGMENTS: a waveform sampled every DT from V0. SEGMENTS are {t_edge target
# tau ?f?}, in time order: from t_edge the signal goes from its value at t_edge to target as
# exp(-x/tau), times cos(2 pi f x) when f is given. Returns {t v}.
proc steps {t0 t1 dt v0 segs} {
    set starts {}
    set s $v0
    for {set k 0} {$k < [llength $segs]} {incr k} {
        lappend starts $s
        lassign [lindex $segs $k] te target tau f
        set next [lindex $segs $k+1 0]
        if {$next ne ""} { set s [decay $s $target $tau $f [expr {$next - $te}]] }
    }
    set ts {}; set vs {}
    set n [expr {int(round(($t1 - $t0) / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$t0 + $i * $dt}]
        set v $v0
        foreach seg $segs start $starts {
            lassign $seg te target tau f
            if {$t < $te} break
            set v [decay $start $target $tau $f [expr {$t - $te}]]
        }
        lappend ts $t
        lappend vs $v
    }
    list $ts $vs
}

# decay START TARGET TAU F X: START approaching TARGET, X after the edge.
proc decay {start target tau f x} {
    set ring [expr {$f eq "" ? 1.0 : cos(2.0 * $::pi * $f * $x)}]
    expr {$target + ($start - $target) * exp(-$x / $tau) * $ring}
}

test settle-1.1 {exponential step: settle = tau ln(step/tol) within 2 %} -body {
    lassign [steps 0 5e-6 5e-9 0.15 {{1e-6 0.45 100e-9}}] t v
    set d [mapli::meas::settle_figures $t $v {{1e-6 5e-6}} $tol]
    set want [expr {100e-9 * log(0.3 / $tol) * 1e6}]
    list [near [dict get $d settle_us] $want [expr {0.02 * $want}]] \
        [near [dict get $d settle_rise_us] $want [expr {0.02 * $want}]] \
        [dict exists $d settle_fall_us]
} -result {1 1 0}

test settle-1.2 {ringing step: the last exit from the band, not the first entry} -body {
    lassign [steps 0 6e-6 2e-9 0.15 {{1e-6 0.45 300e-9 5e6}}] t v
    set d [mapli::meas::settle_figures $t $v {{1e-6 6e-6}} $tol]
    # exact: last x with 0.3 exp(-x/tau) |cos(2 pi f x)| > tol, on a fine grid
    set want 0.0
    set first -1
    for {set x 0.0} {$x < 5e-6} {set x [expr {$x + 1e-11}]} {
        if {0.3 * exp(-$x / 300e-9) * abs(cos(2.0 * $pi * 5e6 * $x)) > $tol} {
            set want $x
        } elseif {$first < 0} { set first $x }
    }
    set want [expr {$want * 1e6}]
    list [near [dict get $d settle_us] $want [expr {0.01 * $want}]] \
        [expr {$first * 1e6 < 0.5 * $want}]
} -result {1 1}

proc risefall {taur tauf} {
    steps 0 10e-6 5e-9 0.15 [list [list 1e-6 0.45 $taur] [list 5e-6 0.15 $tauf]]
}

test settle-1.3 {rise and fall settle apart: the worst is right in both orders} -body {
    set l [expr {log(0.3 / $::tol)}]
    set out {}
    foreach {taur tauf} {100e-9 200e-9 200e-9 100e-9} {
        lassign [risefall $taur $tauf] t v
        foreach edges {{{1e-6 5e-6} {5e-6 10e-6}} {{5e-6 10e-6} {1e-6 5e-6}}} {
            set d [mapli::meas::settle_figures $t $v $edges $tol]
            set r [expr {$taur * $l * 1e6}]
            set f [expr {$tauf * $l * 1e6}]
            set w [expr {max($r, $f)}]
            lappend out [near [dict get $d settle_rise_us] $r [expr {0.02 * $r}]] \
                [near [dict get $d settle_fall_us] $f [expr {0.02 * $f}]] \
                [near [dict get $d settle_us] $w [expr {0.02 * $w}]]
        }
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test settle-1.8 {final value is the time mean over the last 10 % of the window} -body {
    # a 0.5 mV drift across the window after a fast step: the mean over the last 10 % sits
    # 0.95 of the drift above the target
    lassign [steps 0 5e-6 5e-9 0.15 {{1e-6 0.45 100e-9}}] t v
    set v [lmap x $t y $v { expr {$x > 1e-6 ? $y + 0.5e-3 * ($x - 1e-6) / 4e-6 : $y} }]
    set s [mapli::meas::settle_step $t $v 1e-6 5e-6 $tol]
    list [near [dict get $s final] [expr {0.45 + 0.95 * 0.5e-3}] 1e-6] \
        [near [dict get $s step] 0.3 1e-3]
} -result {1 1}

test settle-1.4 {a window that never settles fails} -body {
    lassign [steps 0 4e-6 5e-9 0.15 {{1e-6 0.45 1e-6}}] t v
    fails { mapli::meas::settle_figures $t $v {{1e-6 4e-6}} $tol }
} -result 1

test settle-1.5 {a 2 mV glitch inside the last 10 % (the final-value span) fails} -body {
    lassign [steps 0 5e-6 5e-9 0.15 {{1e-6 0.45 100e-9}}] t v
    set ok [mapli::meas::settle_figures $t $v {{1e-6 5e-6}} $tol]
    for {set i 0} {$i < [llength $t]} {incr i} {
        if {[lindex $t $i] >= 4.8e-6 && [lindex $t $i] <= 4.85e-6} {
            lset v $i [expr {[lindex $v $i] + 2e-3}]
        }
    }
    list [dict exists $ok settle_us] [fails { mapli::meas::settle_figures $t $v {{1e-6 5e-6}} $tol }]
} -result {1 1}

test settle-1.6 {no step (within the tolerance) fails} -body {
    lassign [steps 0 5e-6 5e-9 0.30 {{1e-6 0.3002 100e-9}}] t v
    fails { mapli::meas::settle_figures $t $v {{1e-6 5e-6}} $tol }
} -result 1

test settle-1.7 {a window beyond the data fails} -body {
    lassign [steps 0 5e-6 5e-9 0.15 {{1e-6 0.45 100e-9}}] t v
    fails { mapli::meas::settle_figures $t $v {{1e-6 6e-6}} $tol }
} -result 1

test settle-2.1 {V4 out of window: worst over the steps} -body {
    # V4 dips to 0.1 at each edge and recovers to 0.5 with tau; window [0.3, 0.8]:
    # out for tau ln(0.4/0.2) after each edge
    lassign [steps 0 10e-6 1e-9 0.5 {{1e-6 0.1 1e-12} {1.001e-6 0.5 50e-9} \
        {5e-6 0.1 1e-12} {5.001e-6 0.5 150e-9}}] t v
    set us [mapli::meas::v4_out_us $t $v {{1e-6 5e-6} {5e-6 10e-6}} 0.3 0.8]
    set su [mapli::meas::v4_out_us $t $v {{5e-6 10e-6} {1e-6 5e-6}} 0.3 0.8]
    set want [expr {(1e-9 + 150e-9 * log(2.0)) * 1e6}]
    list [near $us $want [expr {0.02 * $want}]] [near $su $want [expr {0.02 * $want}]]
} -result {1 1}

test settle-2.2 {V4 never outside gives 0; still outside at the end fails} -body {
    lassign [steps 0 10e-6 5e-9 0.5 {}] t v
    set zero [mapli::meas::v4_out_us $t $v {{1e-6 5e-6}} 0.3 0.8]
    lassign [steps 0 10e-6 5e-9 0.5 {{6e-6 0.1 1e-6}}] t v
    list $zero [fails { mapli::meas::v4_out_us $t $v {{1e-6 5e-6} {5e-6 10e-6}} 0.3 0.8 }]
} -result {0.0 1}

test settle-3.1 {edges file: garbled or empty fails} -body {
    list [fails { mapli::meas::read_edges [put e1.txt "edge 1e-6\n"] }] \
        [fails { mapli::meas::read_edges [put e2.txt "edg 1e-6 5e-6\n"] }] \
        [fails { mapli::meas::read_edges [put e3.txt "edge 5e-6 1e-6\n"] }] \
        [fails { mapli::meas::read_edges [put e4.txt "\n"] }] \
        [fails { mapli::meas::read_edges [file join $tmp nosuch.txt] }] \
        [lmap e [mapli::meas::read_edges [put e5.txt " edge 1e-6 5e-6\n\nedge 5.0e-6 1e-5 \n"]] {
            lmap x $e { expr {$x * 1e6} }
        }]
} -result {1 1 1 1 1 {{1.0 5.0} {5.0 10.0}}}

# ringing steps: up 0.15 -> 0.45 at 1 us (tau 300 ns, 3 MHz) and down to 0.15 at 5 us (tau
# 200 ns, 2 MHz). A damped cosine S exp(-x/tau) cos(w x) from a step of size S first passes its
# target furthest where tan(w x) = -1/(w tau), x = (pi - atan(1/(w tau)))/w: peak_mv gives it.
proc ring2 {tr fr tf ff} {
    steps 0 10e-6 1e-9 0.15 [list [list 1e-6 0.45 $tr $fr] [list 5e-6 0.15 $tf $ff]]
}
proc peak_mv {s tau f} {
    set w [expr {2 * $::pi * $f}]
    set x [expr {($::pi - atan(1.0 / ($w * $tau))) / $w}]
    expr {1e3 * $s * exp(-$x / $tau) * abs(cos($w * $x))}
}

test settle-4.1 {overshoot and undershoot: known answers from the damped cosine} -body {
    lassign [ring2 300e-9 3e6 200e-9 2e6] t v
    set d [mapli::meas::excursion_figures $t $v {{1e-6 5e-6} {5e-6 10e-6}}]
    set ov [peak_mv 0.3 300e-9 3e6]
    set un [peak_mv 0.3 200e-9 2e6]
    list [near [dict get $d overshoot_mv] $ov [expr {0.01 * $ov}]] \
        [near [dict get $d undershoot_mv] $un [expr {0.01 * $un}]] [expr {$ov > 1.5 * $un}]
} -result {1 1 1}

test settle-4.2 {excursions: monotonic steps give 0; the sign of each is per direction} -body {
    lassign [risefall 100e-9 200e-9] t v
    set d [mapli::meas::excursion_figures $t $v {{1e-6 5e-6} {5e-6 10e-6}}]
    # mirrored waveform (0.6 - v): the rising step becomes falling with the same excursions
    lassign [ring2 300e-9 3e6 200e-9 2e6] t2 v2
    set m [lmap x $v2 { expr {0.6 - $x} }]
    set e [mapli::meas::excursion_figures $t2 $m {{1e-6 5e-6} {5e-6 10e-6}}]
    set f [mapli::meas::excursion_figures $t2 $v2 {{1e-6 5e-6} {5e-6 10e-6}}]
    list [near [dict get $d overshoot_mv] 0 1e-3] [near [dict get $d undershoot_mv] 0 1e-3] \
        [near [dict get $e undershoot_mv] [dict get $f overshoot_mv] 1e-9] \
        [near [dict get $e overshoot_mv] [dict get $f undershoot_mv] 1e-9]
} -result {1 1 1 1}

test settle-4.3 {excursions: worst over two rising steps, in both orders} -body {
    # two rising steps with unequal ringing: 0.15 -> 0.30 (3 MHz, peak 88 mV) and 0.30 -> 0.45
    # (1 MHz, peak 32 mV): the worst is the first, whichever order the edges are listed in
    lassign [steps 0 10e-6 1e-9 0.15 {{1e-6 0.30 300e-9 3e6} {5e-6 0.45 300e-9 1e6}}] t v
    set a [mapli::meas::excursion_figures $t $v {{1e-6 5e-6} {5e-6 10e-6}}]
    set b [mapli::meas::excursion_figures $t $v {{5e-6 10e-6} {1e-6 5e-6}}]
    set want [peak_mv 0.15 300e-9 3e6]
    list [near [dict get $a overshoot_mv] $want [expr {0.01 * $want}]] \
        [expr {[dict get $a overshoot_mv] == [dict get $b overshoot_mv]}] \
        [expr {[peak_mv 0.15 300e-9 1e6] < 0.5 * $want}] [dict exists $a undershoot_mv]
} -result {1 1 1 0}

test settle-4.4 {excursions: a window beyond the data or a flat step fails} -body {
    lassign [ring2 300e-9 3e6 200e-9 2e6] t v
    lassign [steps 0 5e-6 5e-9 0.30 {}] tf vf
    list [fails { mapli::meas::excursion_figures $t $v {{1e-6 12e-6}} }] \
        [fails { mapli::meas::excursion_figures $tf $vf {{1e-6 5e-6}} }]
} -result {1 1}

test settle-4.5 {V4 window file: known answer; garbled, reversed or missing fails} -body {
    list [mapli::meas::read_window [put w1.txt "window 0.35 0.75\n"]] \
        [fails { mapli::meas::read_window [put w2.txt "window 0.35\n"] }] \
        [fails { mapli::meas::read_window [put w3.txt "windo 0.35 0.75\n"] }] \
        [fails { mapli::meas::read_window [put w4.txt "window 0.75 0.35\n"] }] \
        [fails { mapli::meas::read_window [put w5.txt "window 0.35 nan\n"] }] \
        [fails { mapli::meas::read_window [file join $tmp nosuch.txt] }]
} -result {{0.35 0.75} 1 1 1 1 1}

# ---- 3. INL -------------------------------------------------------------------------------

# inlrows A ?ORDER?: codes 0..255 on 0.15 + k*lsb + A k (255 - k); order "down" lists them
# from 255 to 0.
proc inlrows {a {order up} {v0 0.15} {lsb 1.17e-3}} {
    set rows {}
    for {set k 0} {$k < 256} {incr k} {
        lappend rows [list $k [expr {$v0 + $k * $lsb + $a * $k * (255 - $k)}]]
    }
    if {$order eq "down"} { set rows [lreverse $rows] }
    return $rows
}

set lsb 1.17e-3
set bow [expr {0.4 * $lsb / (127 * 128)}]

test inl-1.1 {quadratic bow: inl at the peak, dnl at the ends} -body {
    set d [mapli::meas::inl_figures [inlrows $bow down]]
    list [near [dict get $d inl_lsb] 0.4 1e-9] \
        [near [dict get $d dnl_lsb] [expr {$bow * 254 / $lsb}] 1e-9]
} -result {1 1}

test inl-1.2 {negative bow gives the same magnitude} -body {
    set d [mapli::meas::inl_figures [inlrows [expr {-$bow}]]]
    near [dict get $d inl_lsb] 0.4 1e-9
} -result 1

test inl-1.3 {offset and gain error alone give zero INL and DNL (endpoint fit)} -body {
    set d [mapli::meas::inl_figures [inlrows 0.0 up 0.17 1.3e-3]]
    list [near [dict get $d inl_lsb] 0.0 1e-9] [near [dict get $d dnl_lsb] 0.0 1e-9]
} -result {1 1}

test inl-1.4 {one code off by 0.3 LSB: inl 0.3 and dnl 0.3} -body {
    set rows [inlrows 0.0]
    lset rows 100 1 [expr {[lindex $rows 100 1] + 0.3 * $lsb}]
    set d [mapli::meas::inl_figures $rows]
    list [near [dict get $d inl_lsb] 0.3 1e-9] [near [dict get $d dnl_lsb] 0.3 1e-9]
} -result {1 1}

# bufcurve K: a buffer transfer sampled every 0.1 mV over 0.148 .. 0.452 V,
# vout = vin + 1 mV + K (vin - 0.3)^2 (an offset and a bow of K).
proc bufcurve {k} {
    set vin {}; set vout {}
    for {set i 0} {$i <= 3040} {incr i} {
        set x [expr {0.148 + $i * 1e-4}]
        lappend vin $x
        lappend vout [expr {$x + 1e-3 + $k * ($x - 0.3) ** 2}]
    }
    list $vin $vout
}

test inl-3.1 {composed: a straight tap line through an offset buffer gives zero INL} -body {
    lassign [bufcurve 0.0] vin vout
    set rows [mapli::meas::compose_transfer [inlrows 0.0] $vin $vout]
    list [near [lindex $rows 0 1] [expr {0.15 + 1e-3}] 1e-12] \
        [near [dict get [mapli::meas::inl_figures $rows] inl_lsb] 0.0 1e-6]
} -result {1 1}

test inl-3.2 {composed: the tap bow passes through; a buffer bow adds its own, both signs} -body {
    lassign [bufcurve 0.0] vin vout
    set a [dict get [mapli::meas::inl_figures \
        [mapli::meas::compose_transfer [inlrows $bow] $vin $vout]] inl_lsb]
    # buffer bow K: over the 0.15 .. 0.448 span the INL peak is K (span/2)^2 / LSB
    set k [expr {0.3 * $lsb / (0.5 * 255 * $lsb) ** 2}]
    lassign [bufcurve $k] vin vout
    set b [dict get [mapli::meas::inl_figures \
        [mapli::meas::compose_transfer [inlrows 0.0] $vin $vout]] inl_lsb]
    lassign [bufcurve [expr {-$k}]] vin vout
    set c [dict get [mapli::meas::inl_figures \
        [mapli::meas::compose_transfer [inlrows 0.0] $vin $vout]] inl_lsb]
    list [near $a 0.4 1e-4] [near $b 0.3 2e-3] [near $c 0.3 2e-3]
} -result {1 1 1}

test inl-3.3 {composed: a tap voltage outside the buffer sweep fails; a short sweep fails} -body {
    lassign [bufcurve 0.0] vin vout
    list [fails { mapli::meas::compose_transfer [inlrows 0.0 up 0.14] $vin $vout }] \
        [fails { mapli::meas::compose_transfer [inlrows 0.0] {0.3} {0.3} }]
} -result {1 1}

# partfiles ROWS RANGES: ROWS {code v} written as one file for each {lo hi} of RANGES
proc partfiles {rows ranges} {
    set files {}
    set i 0
    foreach r $ranges {
        lassign $r lo hi
        set lines {}
        foreach row [lrange $rows $lo $hi] { lappend lines [format "%d %.9e" {*}$row] }
        lappend files [put part$i.txt "[join $lines \n]\n"]
        incr i
    }
    return $files
}

test inl-4.1 {merge_taps: four parts give the rows back in code order, parts in either order} -body {
    set rows [inlrows $bow]
    set ranges {{0 63} {64 127} {128 191} {192 255}}
    set a [mapli::meas::merge_taps [partfiles $rows $ranges]]
    set b [mapli::meas::merge_taps [lreverse [partfiles $rows $ranges]]]
    set d [mapli::meas::inl_figures $a]
    list [llength $a] [expr {$a eq $b}] [lindex $a 100 0] [near [lindex $a 100 1] [lindex $rows 100 1] 1e-9] \
        [near [dict get $d inl_lsb] 0.4 1e-6]
} -result {256 1 100 1 1}

test inl-4.2 {merge_taps: overlapping parts that agree merge; a gap, a disagreement, garble fail} -body {
    set rows [inlrows 0.0]
    set ok [llength [mapli::meas::merge_taps [partfiles $rows {{0 130} {120 255}}]]]
    set gap [fails { mapli::meas::merge_taps [partfiles $rows {{0 99} {101 255}}] }]
    set moved $rows
    lset moved 125 1 [expr {[lindex $rows 125 1] + 50e-6}]
    set f1 [partfiles $rows {{0 130}}]
    set f2 [partfiles $moved {{120 255}}]
    file rename -force [lindex $f2 0] [file join $::tmp part9.txt]
    set dis [fails { mapli::meas::merge_taps [list [lindex $f1 0] [file join $::tmp part9.txt]] }]
    set bad [fails { mapli::meas::merge_taps [list [put partg.txt "0 0.15\n1 junk\n"]] }]
    set none [fails { mapli::meas::merge_taps [list [file join $::tmp nosuch.txt]] }]
    list $ok $gap $dis $bad $none [fails { mapli::meas::merge_taps {} }]
} -result {256 1 1 1 1 1}

test inl-2.1 {decreasing transfer fails} -body {
    fails { mapli::meas::inl_figures [inlrows 0.0 up 0.45 -1.17e-3] }
} -result 1

test inl-2.2 {missing code fails} -body {
    fails { mapli::meas::inl_figures [lrange [inlrows 0.0] 0 254] }
} -result 1

test inl-2.3 {duplicate code fails} -body {
    set rows [inlrows 0.0]
    lset rows 7 0 6
    fails { mapli::meas::inl_figures $rows }
} -result 1

test inl-2.5 {a code listed twice among all 256 fails} -body {
    set rows [inlrows 0.0]
    lappend rows [lindex $rows 40]
    fails { mapli::meas::inl_figures $rows }
} -result 1

test inl-2.4 {code out of range or not an integer fails} -body {
    set r1 [inlrows 0.0]
    lappend r1 {256 0.5}
    set r2 [inlrows 0.0]
    lset r2 7 0 7.5
    list [fails { mapli::meas::inl_figures $r1 }] [fails { mapli::meas::inl_figures $r2 }]
} -result {1 1}

# ---- 4. function error --------------------------------------------------------------------

# funcrows ERRS: rows for codes 0 255 127 128 31 32 with the given errors in LSB, between
# VREFL 0.15 and VREFH 0.45.
proc funcrows {errs} {
    set rows {}
    foreach k {0 255 127 128 31 32} e $errs {
        set l [expr {0.3 / 256}]
        lappend rows [list $k [expr {0.15 + $k * $l + $e * $l}] 0.45 0.15]
    }
    return $rows
}

test func-1.1 {known errors, worst in both orders} -body {
    set a [mapli::meas::func_figures [funcrows {0.2 -0.7 0.1 0.3 -0.1 0.0}]]
    set b [mapli::meas::func_figures [lreverse [funcrows {0.2 -0.7 0.1 0.3 -0.1 0.0}]]]
    set c [mapli::meas::func_figures [funcrows {0.0 0.1 0.1 0.3 -0.1 0.65}]]
    list [near [dict get $a worst_error_lsb] 0.7 1e-9] [near [dict get $b worst_error_lsb] 0.7 1e-9] \
        [near [dict get $c worst_error_lsb] 0.65 1e-9]
} -result {1 1 1}

test func-1.2 {ideal levels are k/256 of the span: exact levels give zero error} -body {
    near [dict get [mapli::meas::func_figures [funcrows {0 0 0 0 0 0}]] worst_error_lsb] 0.0 1e-9
} -result 1

test func-2.1 {garbled, empty, out-of-range code and inverted references fail} -body {
    list [fails { mapli::meas::func_figures [mapli::meas::read_rows [put f1.txt "0 0.15 0.45\n"] 4] }] \
        [fails { mapli::meas::func_figures [mapli::meas::read_rows [put f2.txt "0 0.15 x 0.15\n"] 4] }] \
        [fails { mapli::meas::func_figures [mapli::meas::read_rows [put f3.txt ""] 4] }] \
        [fails { mapli::meas::func_figures {{300 0.15 0.45 0.15}} }] \
        [fails { mapli::meas::func_figures {{0 0.15 0.15 0.45}} }]
} -result {1 1 1 1 1}

# ---- 4b. pseudo-random sequence --------------------------------------------------------------

# seqrows CODES ERRS: rows for CODES with the given errors in LSB, between VREFL 0.15 and VREFH 0.45.
proc seqrows {codes errs} {
    set rows {}
    foreach k $codes e $errs {
        set l [expr {0.3 / 256}]
        lappend rows [list $k [expr {0.15 + $k * $l + $e * $l}] 0.45 0.15]
    }
    return $rows
}

test prbs-1.1 {known worst error, its code and the count, in both orders} -body {
    set codes {182 76 15 16 240}
    set errs {0.1 -0.9 0.3 0.45 -0.2}
    set a [mapli::meas::prbs_figures [seqrows $codes $errs] $codes]
    set b [mapli::meas::prbs_figures [seqrows [lreverse $codes] [lreverse $errs]] [lreverse $codes]]
    set c [mapli::meas::prbs_figures [seqrows $codes {0.1 0.2 0.3 0.45 -0.6}] $codes]
    list [near [dict get $a worst_error_lsb] 0.9 1e-9] [dict get $a worst_code] \
        [dict get $a codes_checked] [near [dict get $b worst_error_lsb] 0.9 1e-9] \
        [dict get $b worst_code] [near [dict get $c worst_error_lsb] 0.6 1e-9] [dict get $c worst_code]
} -result {1 76 5 1 76 1 240}

test prbs-2.1 {a row missing, a code out of place, garbled data and an empty list fail} -body {
    set codes {182 76 15 16 240}
    set rows [seqrows $codes {0 0 0 0 0}]
    list [fails { mapli::meas::prbs_figures [lrange $rows 0 end-1] $codes }] \
        [fails { mapli::meas::prbs_figures [lreverse $rows] $codes }] \
        [fails { mapli::meas::prbs_figures $rows {} }] \
        [fails { mapli::meas::prbs_figures [mapli::meas::read_rows [put p1.txt "182 0.36 0.45\n"] 4] {182} }] \
        [fails { mapli::meas::prbs_figures {{182 0.36 0.15 0.45}} {182} }]
} -result {1 1 1 1 1}

test prbs-3.1 {post_prbs: figures; a short run and a missing code list exit 1} -body {
    set codes {182 76 15 16 240}
    set lines {}
    foreach r [seqrows $codes {0.1 -0.9 0.3 0.45 -0.2}] { lappend lines [join $r " "] }
    put prbs.txt "[join $lines \n]\n"
    set cf [put prbs.codes "[join $codes \n]\n"]
    lassign [post post_prbs.tcl $cf] c1 o1
    put prbs.txt "[join [lrange $lines 0 end-1] \n]\n"
    lassign [post post_prbs.tcl $cf] c2 o2
    lassign [post post_prbs.tcl [file join $::tmp nosuch.codes]] c3 o3
    list $c1 [near [figure $o1 worst_error_lsb] 0.9 1e-5] [figure $o1 codes_checked] \
        [figure $o1 worst_code] $c2 $o2 $c3 $o3
} -result {0 1 5 76 1 {} 1 {}}

# ---- 4c. random walk ---------------------------------------------------------------------------

test walk-1.1 {signed error of each code, worst error and code, in both orders} -body {
    set codes {0 218 51 250 103}
    set errs {0.05 -0.4 0.2 0.3 -0.1}
    set a [mapli::meas::walk_figures [seqrows $codes $errs] $codes]
    set b [mapli::meas::walk_figures [seqrows [lreverse $codes] [lreverse $errs]] [lreverse $codes]]
    set c [mapli::meas::walk_figures [seqrows $codes {0.05 -0.4 0.2 0.45 -0.1}] $codes]
    list [near [dict get $a err_00_lsb] 0.05 1e-9] [near [dict get $a err_01_lsb] -0.4 1e-9] \
        [near [dict get $a err_03_lsb] 0.3 1e-9] [near [dict get $a err_04_lsb] -0.1 1e-9] \
        [near [dict get $a worst_error_lsb] 0.4 1e-9] [dict get $a worst_code] \
        [dict get $a codes_checked] [near [dict get $b err_03_lsb] -0.4 1e-9] \
        [near [dict get $b worst_error_lsb] 0.4 1e-9] [dict get $b worst_code] \
        [near [dict get $c worst_error_lsb] 0.45 1e-9] [dict get $c worst_code]
} -result {1 1 1 1 1 218 5 1 1 218 1 250}

test walk-1.2 {the error is taken against each row's own reference pins} -body {
    # code 128 with VREFH 0.4506 and VREFL 0.1494: ideal 0.3 V, one LSB 1.1766 mV; with the pins
    # swapped in the row the LSB is negative and the row fails
    set d [mapli::meas::walk_figures {{128 0.30117656 0.4506 0.1494}} {128}]
    list [near [dict get $d err_00_lsb] 1.0 1e-3] \
        [fails { mapli::meas::walk_figures {{128 0.3 0.1494 0.4506}} {128} }]
} -result {1 1}

test walk-2.1 {a row missing, a code out of place, garbled data and an empty list fail} -body {
    set codes {0 218 51}
    set rows [seqrows $codes {0 0 0}]
    list [fails { mapli::meas::walk_figures [lrange $rows 0 end-1] $codes }] \
        [fails { mapli::meas::walk_figures [lreverse $rows] $codes }] \
        [fails { mapli::meas::walk_figures $rows {} }] \
        [fails { mapli::meas::walk_figures {{218 0.4 0.45 x}} {218} }] \
        [fails { mapli::meas::walk_figures [mapli::meas::read_rows [put w1.txt "218 0.4 0.45\n"] 4] {218} }]
} -result {1 1 1 1 1}

# walkfiles TAUR TAUF: walk.txt, settle.txt and settle_edges.txt of a three-code walk 0, 255, 0
# whose steps settle with time constants TAUR and TAUF; code 255 reads 0.3 LSB high. Returns the
# codes file.
proc walkfiles {taur tauf} {
    set l [expr {0.3 / 256}]
    lassign [steps 0 9e-6 5e-9 0.15 [list [list 1e-6 [expr {0.15 + 255.3 * $l}] $taur] \
        [list 5e-6 0.15 $tauf]]] t v
    wrdata settle.txt $t $v
    put settle_edges.txt "edge 1e-6 5e-6\nedge 5e-6 9e-6\n"
    put walk.txt "0 0.15 0.45 0.15\n255 [expr {0.15 + 255.3 * $l}] 0.45 0.15\n0 0.15 0.45 0.15\n"
    put walk.codes "0\n255\n0\n"
}

test walk-3.1 {post_walk: each error, the worst and the settling, in both orders of rise and fall} -body {
    set k [expr {log((255.3 * 0.3 / 256) / $::tol)}]
    set out {}
    foreach {taur tauf} {100e-9 200e-9 200e-9 100e-9} {
        set cf [walkfiles $taur $tauf]
        lassign [post post_walk.tcl $cf $::tol] c o
        set w [expr {max($taur, $tauf) * $k * 1e6}]
        lappend out $c [near [figure $o err_01_lsb] 0.3 1e-4] [near [figure $o err_02_lsb] 0.0 1e-4] \
            [near [figure $o worst_error_lsb] 0.3 1e-4] [figure $o worst_code] \
            [near [figure $o settle_us] $w [expr {0.02 * $w}]] \
            [near [figure $o settle_rise_us] [expr {$taur * $k * 1e6}] [expr {0.02 * $w}]]
    }
    set out
} -result {0 1 1 1 255 1 1 0 1 1 1 255 1 1}

test walk-3.2 {post_walk: a short run, missing settling data, a garbled tolerance and a missing code list exit 1} -body {
    set cf [walkfiles 100e-9 100e-9]
    set out {}
    put walk.txt "0 0.15 0.45 0.15\n255 0.449 0.45 0.15\n"
    lassign [post post_walk.tcl $cf $::tol] c o; lappend out $c $o
    walkfiles 100e-9 100e-9
    file delete [file join $::tmp settle.txt]
    lassign [post post_walk.tcl $cf $::tol] c o; lappend out $c $o
    walkfiles 100e-9 100e-9
    lassign [post post_walk.tcl $cf 0.59m] c o; lappend out $c $o
    lassign [post post_walk.tcl [file join $::tmp nosuch.codes] $::tol] c o; lappend out $c $o
    lassign [post post_walk.tcl $cf] c o; lappend out $c $o
    set out
} -result {1 {} 1 {} 1 {} 1 {} 1 {}}

# ---- 5. supply current --------------------------------------------------------------------

# iddfile NAME SIGN: 140 uA from VDD and 10 uA from VDDD into the circuit, plus the load's
# 12 uA (0.3 V into 25 kOhm) from VDD; a delivering source reads negative (SIGN 1).
proc iddfile {name sign} {
    set t {}; set a {}; set b {}; set o {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend t [expr {$i * 1e-7}]
        lappend a [expr {-$sign * 152e-6}]
        lappend b [expr {-$sign * 10e-6}]
        lappend o 0.3
    }
    wrdata $name $t $a $b $o
}

test idd-1.1 {known current, right polarity: 150 uA within 0.1 %} -body {
    lassign [mapli::meas::read_vectors [iddfile idd1.txt 1] 3] t a b o
    near [mapli::meas::idd_ua $t $a $b $o 25e3 2e-6 7e-6] 150.0 0.15
} -result 1

test idd-1.2 {the same data with the sign flipped fails} -body {
    lassign [mapli::meas::read_vectors [iddfile idd2.txt -1] 3] t a b o
    fails { mapli::meas::idd_ua $t $a $b $o 25e3 2e-6 7e-6 }
} -result 1

test idd-1.3 {unequal time steps are averaged by time, not by sample count} -body {
    # I(VDD) = -(100 + 10 t/us) uA on samples crowded near t = 0; over [0, 10 us] the time mean
    # is 150 uA, the sample-count mean far less.
    set t {}; set a {}; set b {}; set o {}
    foreach x {0 0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10} {
        lappend t [expr {$x * 1e-6}]
        lappend a [expr {-(100.0 + 10.0 * $x) * 1e-6}]
        lappend b 0.0
        lappend o 0.0
    }
    set count [expr {([tcl::mathop::+ {*}$a] / -11.0) * 1e6}]
    set ua [mapli::meas::idd_ua $t $a $b $o 25e3 0 10e-6]
    set half [mapli::meas::idd_ua $t $a $b $o 25e3 1e-6 7e-6]
    list [near $ua 150.0 0.15] [expr {abs($count - 150.0) > 10}] [near $half 140.0 0.14]
} -result {1 1 1}

test idd-1.4 {window outside the data, T1 <= T0, and scale mismatch fail} -body {
    lassign [mapli::meas::read_vectors [iddfile idd3.txt 1] 3] t a b o
    set p [put idd4.txt " 0 -1e-4 0 -1e-5 0 0.3\n 1e-6 -1e-4 2e-6 -1e-5 1e-6 0.3\n"]
    list [fails { mapli::meas::idd_ua $t $a $b $o 25e3 2e-6 20e-6 }] \
        [fails { mapli::meas::idd_ua $t $a $b $o 25e3 7e-6 2e-6 }] \
        [fails { mapli::meas::read_vectors $p 3 }]
} -result {1 1 1}

# ---- post scripts end to end --------------------------------------------------------------

test post-1.1 {post_loop prints four figures; a missing file exits 1 with no figure} -body {
    lassign [post post_loop.tcl l45.txt l60.txt] c1 o1
    lassign [post post_loop.tcl l45.txt nosuch.txt] c2 o2
    lassign [post post_loop.tcl] c3 o3
    list $c1 [llength [split $o1 \n]] [near [figure $o1 pm_deg] 45.0 0.5] \
        [near [figure $o1 gain_db] 80.0 0.01] [regexp {gm_bounded} $o1] $c2 $o2 $c3 $o3
} -result {0 4 1 1 0 1 {} 1 {}}

test post-1.2 {post_settle: figures with V4 and its window file; missing inputs exit 1} -body {
    lassign [risefall 100e-9 200e-9] t v
    wrdata settle.txt $t $v
    wrdata v4.txt $t [lrepeat [llength $t] 0.5]
    put settle_edges.txt "edge 1e-6 5e-6\nedge 5e-6 10e-6\n"
    put v4_window.txt "window 0.3 0.8\n"
    lassign [post post_settle.tcl 0.59e-3 --v4] c1 o1
    lassign [post post_settle.tcl 0.59e-3] c2 o2
    put v4_window.txt "window 0.8 0.3\n"
    lassign [post post_settle.tcl 0.59e-3 --v4] c4 o4
    lassign [post post_settle.tcl 0.59e-3 0.3 0.8] c5 o5
    file delete [file join $tmp settle_edges.txt]
    lassign [post post_settle.tcl 0.59e-3] c3 o3
    set w [expr {200e-9 * log(0.3 / 0.59e-3) * 1e6}]
    list $c1 [near [figure $o1 settle_us] $w [expr {0.02 * $w}]] [figure $o1 v4_out_us] \
        [near [figure $o1 overshoot_mv] 0 1e-3] [near [figure $o1 undershoot_mv] 0 1e-3] \
        $c2 [regexp {v4_out_us} $o2] $c3 $o3 $c4 $o4 $c5 $o5
} -result {0 1 0 1 1 0 0 1 {} 1 {} 1 {}}

test post-1.4 {post_inl --compose: figures and inl.txt; a missing sweep file exits 1} -body {
    file delete -force [file join $::tmp inl.txt]
    set lines {}
    foreach r [inlrows $bow] { lappend lines [format "%d %.9e" {*}$r] }
    put inl_tap.txt "[join $lines \n]\n"
    lassign [bufcurve 0.0] vin vout
    set lines {}
    foreach x $vin y $vout { lappend lines [format "%.9e %.9e" $x $y] }
    put inl_buf.txt "[join $lines \n]\n"
    lassign [post post_inl.tcl --compose] c1 o1
    set written [file exists [file join $::tmp inl.txt]]
    file delete [file join $::tmp inl_buf.txt]
    lassign [post post_inl.tcl --compose] c2 o2
    list $c1 [near [figure $o1 inl_lsb] 0.4 1e-4] $written $c2 $o2
} -result {0 1 1 1 {}}

test post-1.3 {post_inl and post_func: figures; garbled input exits 1} -body {
    set lines {}
    foreach r [inlrows $bow] { lappend lines [format "%d %.9e" {*}$r] }
    put inl.txt "[join $lines \n]\n"
    lassign [post post_inl.tcl] c1 o1
    set lines {}
    foreach r [funcrows {0.2 -0.7 0.1 0.3 -0.1 0.0}] { lappend lines [join $r " "] }
    put func.txt "[join $lines \n]\n"
    lassign [post post_func.tcl] c2 o2
    put inl.txt "0 0.15\n1 0.151 junk\n"
    put func.txt "0 0.15 0.45 0.15\n1 -nan 0.45 0.15\n"
    lassign [post post_inl.tcl] c3 o3
    lassign [post post_func.tcl] c4 o4
    list $c1 [near [figure $o1 inl_lsb] 0.4 1e-5] $c2 [near [figure $o2 worst_error_lsb] 0.7 1e-5] \
        $c3 $o3 $c4 $o4
} -result {0 1 0 1 1 {} 1 {}}

test post-1.4 {post_idd: right polarity prints idd_ua; flipped sign exits 1; bad args exit 1} -body {
    file copy -force [file join $tmp idd1.txt] [file join $tmp idd.txt]
    lassign [post post_idd.tcl 25e3 2e-6 7e-6] c1 o1
    lassign [post post_idd.tcl 25k 2e-6 7e-6] c2 o2
    file copy -force [file join $tmp idd2.txt] [file join $tmp idd.txt]
    lassign [post post_idd.tcl 25e3 2e-6 7e-6] c3 o3
    list $c1 [near [figure $o1 idd_ua] 150.0 0.15] $c2 $o2 $c3 $o3
} -result {0 1 1 {} 1 {}}

file delete -force $tmp
cleanupTests
