# Model parameter fitting

source [file join [file dirname [info script]] meas.tcl]

namespace eval mapli::fit {
    variable pi [expr {acos(-1.0)}]
}

# phase_crossover FREQ RE IM FU: the first frequency above FU (Hz) where the loop gain's phase,
# unwrapped from the lowest frequency, crosses -180 deg (interpolated in log f).
proc mapli::fit::phase_crossover {freq re im fu} {
    variable pi
    set lf {}; set ph {}
    foreach f $freq r $re i $im {
        if {$f <= 0 || ([llength $lf] && log10($f) <= [lindex $lf end])} {
            error "loop gain: frequencies must be positive and increasing (at $f)"
        }
        lappend lf [expr {log10($f)}]
        lappend ph [expr {atan2($i, $r) * 180.0 / $pi}]
    }
    if {[llength $lf] < 2} { error "loop gain: fewer than 2 frequencies" }
    set ph [mapli::meas::unwrap_deg $ph]
    foreach c [mapli::meas::level_crossings $lf $ph -180.0] {
        set u [lindex $c 0]
        if {$u > log10($fu)} { return [expr {pow(10.0, $u)}] }
    }
    error "loop gain: the phase does not cross -180 deg above [format %.4g $fu] Hz"
}

# loop_model A0 FP1 FN ZETA F ?FZ?: the model's loop gain at F (Hz) as {re im}:
#   T = A0 (1 + s/z) / (1 + s/p1) / (1 + 2 zeta s/wn + (s/wn)^2), p1 = 2 pi FP1, wn = 2 pi FN,
#   z = 2 pi FZ (FZ = 0: no zero).
proc mapli::fit::loop_model {a0 fp1 fn zeta f {fz 0}} {
    set x [expr {double($f) / $fn}]
    set y [expr {double($f) / $fp1}]
    # 1 / ((1 + j y) (1 - x^2 + j 2 zeta x))
    set dr [expr {(1.0 - $x * $x) - 2.0 * $zeta * $x * $y}]
    set di [expr {2.0 * $zeta * $x + $y * (1.0 - $x * $x)}]
    set d2 [expr {$dr * $dr + $di * $di}]
    set zr [expr {$a0 * $dr / $d2}]
    set zi [expr {-$a0 * $di / $d2}]
    if {$fz == 0} { return [list $zr $zi] }
    set q [expr {double($f) / $fz}]
    list [expr {$zr - $q * $zi}] [expr {$zi + $q * $zr}]
}

# pair_phase X ZETA: phase lag (deg, 0..180) of 1 / (1 + 2 zeta j x - x^2).
proc mapli::fit::pair_phase {x zeta} {
    variable pi
    expr {atan2(2.0 * $zeta * $x, 1.0 - $x * $x) * 180.0 / $pi}
}

# pair_fit A0 FU PM F180: the dominant pole FP1 and the nondominant pair (FN, ZETA) of
# loop_model that give |T(FU)| = 1, a phase margin PM (deg) at FU and a phase of -180 deg at
# F180 > FU. A0 is the linear DC loop gain. Returns a dict fp1 fn zeta. The pair's lag must
# be 180 - PM - atan(FU/FP1) at FU and 180 - atan(F180/FP1) at F180; for a trial FN, ZETA
# follows from the lag at FU, and FN is found by bisection (in log f) on the lag at F180; FP1
# is then set from the magnitude at FU, and the whole repeats until FP1 settles.
proc mapli::fit::pair_fit {a0 fu pm f180 {fz 0}} {
    variable pi
    foreach {v what} [list $a0 A0 $fu FU $f180 F180] {
        if {![string is double -strict $v] || $v <= 0} { error "pair_fit: $what must be a positive number, not '$v'" }
    }
    if {![string is double -strict $pm] || $pm <= 0 || $pm >= 180} {
        error "pair_fit: the phase margin must lie between 0 and 180 deg, not '$pm'"
    }
    if {$a0 <= 1} { error "pair_fit: A0 must exceed 1" }
    if {$f180 <= $fu} { error "pair_fit: F180 ($f180) must lie above FU ($fu)" }
    set fp1 [expr {$fu / $a0}]
    for {set it 0} {$it < 50} {incr it} {
        set lead_u [expr {$fz == 0 ? 0.0 : atan($fu / $fz) * 180.0 / $pi}]
        set lead_x [expr {$fz == 0 ? 0.0 : atan($f180 / $fz) * 180.0 / $pi}]
        set lag_u [expr {180.0 - $pm - atan($fu / $fp1) * 180.0 / $pi + $lead_u}]
        set lag_x [expr {180.0 - atan($f180 / $fp1) * 180.0 / $pi + $lead_x}]
        if {$lag_u <= 0 || $lag_x <= $lag_u || $lag_x >= 180} {
            error "pair_fit: no damped pair fits (lag [format %.2f $lag_u] deg at FU,\
                   [format %.2f $lag_x] deg at F180)"
        }
        # bisection on log FN: the lag at F180 falls as FN rises
        set lo [expr {log10($fu) - 1.0}]
        set hi [expr {log10($f180) + 2.0}]
        set zeta 0
        for {set k 0} {$k < 200} {incr k} {
            set mid [expr {0.5 * ($lo + $hi)}]
            set fn [expr {pow(10.0, $mid)}]
            set xu [expr {$fu / $fn}]
            if {$xu >= 1.0} {
                # FN at or below FU: the pair alone would lag 90 deg or more at FU
                set lo $mid
                continue
            }
            set zeta [expr {tan($lag_u * $pi / 180.0) * (1.0 - $xu * $xu) / (2.0 * $xu)}]
            set lag [pair_phase [expr {$f180 / $fn}] $zeta]
            if {$lag > $lag_x} { set lo $mid } else { set hi $mid }
            if {$hi - $lo < 1e-12} break
        }
        set fn [expr {pow(10.0, 0.5 * ($lo + $hi))}]
        set xu [expr {$fu / $fn}]
        set zeta [expr {tan($lag_u * $pi / 180.0) * (1.0 - $xu * $xu) / (2.0 * $xu)}]
        if {!($zeta > 0)} { error "pair_fit: no damped pair fits (zeta $zeta)" }
        # magnitude at FU: A0 |P2(FU)| / sqrt(1 + (FU/FP1)^2) = 1
        set p2 [expr {1.0 / hypot(1.0 - $xu * $xu, 2.0 * $zeta * $xu)}]
        if {$fz != 0} { set p2 [expr {$p2 * hypot(1.0, $fu / $fz)}] }
        set g [expr {$a0 * $p2}]
        if {$g <= 1.0} { error "pair_fit: A0 |P2(FU)| = $g <= 1: no dominant pole fits" }
        set fp1_new [expr {$fu / sqrt($g * $g - 1.0)}]
        set done [expr {abs($fp1_new - $fp1) < 1e-9 * $fp1}]
        set fp1 $fp1_new
        if {$done} break
    }
    if {$fn >= pow(10.0, log10($f180) + 2.0) * 0.999 || $fn <= pow(10.0, log10($fu) - 1.0) * 1.001} {
        error "pair_fit: FN [format %.4g $fn] Hz ran to the end of its search range"
    }
    dict create fp1 $fp1 fn $fn zeta $zeta
}

# model_gm A0 FIT F180: the gain margin (dB) of loop_model with the dict FIT at F180.
proc mapli::fit::model_gm {a0 fit f180} {
    lassign [loop_model $a0 [dict get $fit fp1] [dict get $fit fn] [dict get $fit zeta] $f180 \
        [dict get $fit fz]] re im
    expr {-20.0 * log10(hypot($re, $im))}
}

# loop_fit A0 FU PM F180 GM: pair_fit with a zero FZ that also gives the gain margin GM (dB)
# at F180. The model's gain margin rises as FZ falls (the pair then lags more at FU and damps
# more); FZ is found by bisection in log f over [FZMIN, 1000 F180], FZMIN the lowest zero from
# FU / 2 up (0.02 decade steps) that leaves a damped pair. Where no zero reaches GM, the pair
# without a zero is kept with its smaller margin, if it fits. Where no zero gives GM or
# more already, there is none (FZ = 0). Returns a dict fp1 fn zeta fz gm (the model's margin).
proc mapli::fit::loop_fit {a0 fu pm f180 gm} {
    if {![string is double -strict $gm]} { error "loop_fit: GM must be a number, not '$gm'" }
    # without a zero first; a phase margin near or above 90 deg leaves no pair without one
    set d0 {}
    if {![catch {pair_fit $a0 $fu $pm $f180} d]} {
        dict set d fz 0
        set g0 [model_gm $a0 $d $f180]
        dict set d gm $g0
        if {$g0 >= $gm} { return $d }
        set d0 $d
    }
    set lo [expr {log10($fu / 2.0)}]
    set hi [expr {log10($f180) + 3.0}]
    # the low end: the lowest zero from FU / 2 up, in steps of 0.02 decade, that still leaves a
    # damped pair (a zero near FU can leave none where the pair alone nearly fits)
    while {[catch {pair_fit $a0 $fu $pm $f180 [expr {pow(10.0, $lo)}]} dlo]} {
        set lo [expr {$lo + 0.02}]
        if {$lo >= $hi} {
            if {$d0 ne {}} { return $d0 }
            error "loop_fit: no zero above [format %.4g [expr {$fu / 2.0}]] Hz leaves a damped pair"
        }
    }
    # at the low end the margin must exceed GM, or no zero in range fits; then the pair without
    # a zero, if there is one, is kept with its smaller margin (a loop whose gain falls faster
    # above F180 than one pair and a zero can follow)
    dict set dlo fz [expr {pow(10.0, $lo)}]
    if {[model_gm $a0 $dlo $f180] < $gm} {
        if {$d0 ne {}} { return $d0 }
        error "loop_fit: no zero above [format %.4g [expr {pow(10.0, $lo)}]] Hz gives a gain margin of $gm dB"
    }
    for {set k 0} {$k < 80} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        # a zero too high to leave a pair counts as too little margin
        if {[catch {pair_fit $a0 $fu $pm $f180 [expr {pow(10.0, $mid)}]} t]} {
            set hi $mid
            continue
        }
        dict set t fz [expr {pow(10.0, $mid)}]
        if {[model_gm $a0 $t $f180] > $gm} { set lo $mid } else { set hi $mid }
    }
    set fz [expr {pow(10.0, 0.5 * ($lo + $hi))}]
    set d [pair_fit $a0 $fu $pm $f180 $fz]
    dict set d fz $fz
    dict set d gm [model_gm $a0 $d $f180]
    return $d
}

# slew_rates T V T_UP T_DOWN T_END TAU: the steepest rise over [T_UP, T_DOWN) and the steepest
# fall over [T_DOWN, T_END), each the largest |v(t + TAU) - v(t)| / TAU on a grid of TAU / 10,
# in V/s, as {up down} (both positive). Errors: a window outside the waveform, TAU not
# positive, or a rise (fall) that is not positive.
proc mapli::fit::slew_rates {t v t_up t_down t_end tau} {
    if {!($tau > 0)} { error "slew_rates: TAU must be positive" }
    if {!($t_up < $t_down && $t_down < $t_end)} { error "slew_rates: windows out of order" }
    if {$t_up < [lindex $t 0] || $t_end > [lindex $t end]} {
        error "slew_rates: window $t_up .. $t_end s lies outside the waveform"
    }
    set dt [expr {$tau / 10.0}]
    lassign [resample $t $v $t_up $t_end $dt] g
    set lag 10
    set out {}
    foreach {a b sign what} [list $t_up $t_down 1.0 rise $t_down $t_end -1.0 fall] {
        set best 0.0
        set k0 [expr {int(ceil(($a - $t_up) / $dt - 1e-9))}]
        set k1 [expr {int(floor(($b - $t_up) / $dt + 1e-9)) - $lag}]
        for {set k $k0} {$k < $k1} {incr k} {
            set s [expr {$sign * ([lindex $g $k+$lag] - [lindex $g $k]) / $tau}]
            if {$s > $best} { set best $s }
        }
        if {!($best > 0)} { error "slew_rates: no $what in [format %.4g $a] .. [format %.4g $b] s" }
        lappend out $best
    }
    return $out
}

# resample T V T0 T1 DT: V linearly interpolated at T0, T0 + DT, .. up to T1, in one pass, as
# {values}; T non-decreasing, [T0, T1] inside it.
proc mapli::fit::resample {t v t0 t1 dt} {
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "resample: $t0 .. $t1 s lies outside the waveform"
    }
    set n [llength $t]
    set i 1
    set out {}
    set m [expr {int(floor(($t1 - $t0) / $dt + 1e-9))}]
    for {set k 0} {$k <= $m} {incr k} {
        set x [expr {$t0 + $k * $dt}]
        while {$i < $n - 1 && [lindex $t $i] < $x} { incr i }
        set xa [lindex $t $i-1]
        set xb [lindex $t $i]
        set ya [lindex $v $i-1]
        set yb [lindex $v $i]
        lappend out [expr {$xb == $xa ? $yb : $ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
    }
    list $out
}

# rout_vos ROWS: from rows {itest vout vos} of a DC sweep of a test current into OUT (A), the
# closed-loop output resistance dV(OUT)/dI between the extreme currents (Ohm) and the offset
# OUT - INP at the row with zero current (V), as {rout vos}. Errors: fewer than 3 rows, no
# zero-current row, equal extreme currents, or a resistance that is not positive.
proc mapli::fit::rout_vos {rows} {
    if {[llength $rows] < 3} { error "rout_vos: fewer than 3 rows" }
    set rows [lsort -real -index 0 $rows]
    lassign [lindex $rows 0] i0 v0
    lassign [lindex $rows end] i1 v1
    if {$i1 == $i0} { error "rout_vos: the test currents are all equal" }
    set rout [expr {($v1 - $v0) / ($i1 - $i0)}]
    if {!($rout > 0)} { error "rout_vos: output resistance [format %.4g $rout] Ohm is not positive: a sign is wrong" }
    set vos {}
    foreach r $rows {
        if {abs([lindex $r 0]) <= 1e-15} { set vos [lindex $r 2] }
    }
    if {$vos eq ""} { error "rout_vos: no row at zero test current" }
    list $rout $vos
}

# tap_rc FREQ RE IM: the resistance |Z| at the lowest frequency and the capacitance
# 1 / (2 pi f3 R), f3 where |Z| first falls to R / sqrt(2) (interpolated in log f), as {r c}.
proc mapli::fit::tap_rc {freq re im} {
    variable pi
    if {[llength $freq] < 2} { error "tap_rc: fewer than 2 frequencies" }
    set lf {}; set mag {}
    foreach f $freq r $re i $im {
        if {$f <= 0 || ([llength $lf] && log10($f) <= [lindex $lf end])} {
            error "tap_rc: frequencies must be positive and increasing (at $f)"
        }
        lappend lf [expr {log10($f)}]
        lappend mag [expr {hypot($r, $i)}]
    }
    set r0 [lindex $mag 0]
    if {!($r0 > 0)} { error "tap_rc: |Z| is zero at the lowest frequency" }
    set x [mapli::meas::level_crossings $lf $mag [expr {$r0 / sqrt(2.0)}]]
    if {![llength $x]} { error "tap_rc: |Z| does not fall 3 dB within the sweep" }
    set f3 [expr {pow(10.0, [lindex $x 0 0])}]
    list $r0 [expr {1.0 / (2.0 * $pi * $f3 * $r0)}]
}

# tap_fit R0 RMID: the model's tap resistance rtap0 + rtapk k (256 - k) / 256 through the
# tap resistances at code 0 and code 128, as {rtap0 rtapk}.
proc mapli::fit::tap_fit {r0 rmid} {
    if {!($r0 > 0) || !($rmid > $r0)} {
        error "tap_fit: the tap resistance must rise from code 0 ($r0 Ohm) to code 128 ($rmid Ohm)"
    }
    list $r0 [expr {($rmid - $r0) / 64.0}]
}

# late_peak T V T_EDGE T_FROM T_TO T_END: the largest error |e| over [T_FROM, T_TO], e = v -
# final (final: time mean over the last 10 % of [T_EDGE, T_END]), as {epk tpk}: the error (V,
# signed) and its time after T_EDGE (s). Errors: windows out of order or outside the waveform.
proc mapli::fit::late_peak {t v t_edge t_from t_to t_end} {
    if {!($t_edge <= $t_from && $t_from < $t_to && $t_to < $t_end)} { error "late_peak: windows out of order" }
    set final [mapli::meas::time_mean $t $v [expr {$t_end - 0.1 * ($t_end - $t_edge)}] $t_end]
    lassign [mapli::meas::window $t $v $t_from $t_to] wt wv
    set epk 0.0; set tpk $t_from
    foreach x $wt y $wv {
        if {abs($y - $final) > abs($epk)} { set epk [expr {$y - $final}]; set tpk $x }
    }
    list $epk [expr {$tpk - $t_edge}]
}

# bump_k_fall RATIO DH: the exponent k of (4 h (1 - h))^k that falls from 1 at h = 1/2 to RATIO
# (0 < RATIO < 1) at h = 1/2 +- DH (0 < DH < 1/2): k = ln(RATIO) / ln(1 - 4 DH^2), at least 1.
proc mapli::fit::bump_k_fall {ratio dh} {
    if {!($ratio > 0 && $ratio < 1)} { error "bump_k_fall: RATIO [format %.4g $ratio] must lie between 0 and 1" }
    if {!($dh > 0 && $dh < 0.5)} { error "bump_k_fall: DH [format %.4g $dh] must lie between 0 and 1/2" }
    expr {max(1.0, log($ratio) / log(1.0 - 4.0 * $dh * $dh))}
}

