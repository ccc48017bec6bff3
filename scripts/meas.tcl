# meas.tcl: measurement procedures (namespace mapli::meas)

package require Tcl 8.6
package provide mapli::meas 1.0

namespace eval mapli::meas {
    namespace export *
    variable pi [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------------------------------------
# Reading data

# num S WHAT: S as a finite double; error naming WHAT otherwise (nan, inf, overflow, text).
proc mapli::meas::num {s what} {
    set re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $re $s]} {
        error "$what: not a finite number: '$s'"
    }
    set x [expr {double($s)}]
    if {!($x > -1e300 && $x < 1e300)} {
        error "$what: not a finite number: '$s'"
    }
    return $x
}

# read_rows PATH NCOL: the file's non-blank lines as lists of NCOL finite doubles.
# Errors: missing or unreadable file, no data line, a line with another column count or a
# field that is not a finite number.
proc mapli::meas::read_rows {path ncol} {
    if {![file isfile $path]} {
        error "$path: missing file"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} nf] || $nf != $ncol} {
            error "$path:$n: expected $ncol columns: '$line'"
        }
        set row {}
        foreach field $line {
            lappend row [num $field "$path:$n"]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no data"
    }
    return $rows
}

# read_vectors PATH NVEC: a wrdata file of NVEC vectors ("x y1 x y2 ..."), returned as
# {scale y1 y2 ...}, each a list. The repeated scale columns must agree on every line and the
# scale must never decrease.
proc mapli::meas::read_vectors {path nvec} {
    set rows [read_rows $path [expr {2 * $nvec}]]
    set scale {}
    for {set k 0} {$k < $nvec} {incr k} { set col($k) {} }
    set n 0
    foreach row $rows {
        incr n
        set x [lindex $row 0]
        if {[llength $scale] && $x < [lindex $scale end]} {
            error "$path: data line $n: scale decreases ($x after [lindex $scale end])"
        }
        lappend scale $x
        for {set k 0} {$k < $nvec} {incr k} {
            set xk [lindex $row [expr {2 * $k}]]
            if {abs($xk - $x) > 1e-9 * abs($x)} {
                error "$path: data line $n: scale columns disagree ($x, $xk)"
            }
            lappend col($k) [lindex $row [expr {2 * $k + 1}]]
        }
    }
    set out [list $scale]
    for {set k 0} {$k < $nvec} {incr k} { lappend out $col($k) }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Shared arithmetic

# interp XS YS X: YS linearly interpolated at X; XS non-decreasing, X within [first, last].
proc mapli::meas::interp {xs ys x} {
    set n [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interp: $x outside the data ([lindex $xs 0] .. [lindex $xs end])"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $xs $i] >= $x} break
    }
    if {$i >= $n} { return [lindex $ys end] }
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    if {$x1 == $x0} { return [lindex $ys $i] }
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# window XS YS X0 X1: the samples of YS over [X0, X1], with interpolated end points at X0 and
# X1, as {xs ys}. Error if [X0, X1] is empty or not inside the data; an end within 1e-9 of the
# data's span beyond the data (rounding of a printed stop time) is moved onto the data's end.
proc mapli::meas::window {xs ys x0 x1} {
    if {!($x1 > $x0)} {
        error "window \[$x0, $x1\] is empty"
    }
    set a [lindex $xs 0]
    set b [lindex $xs end]
    set slack [expr {1e-9 * ($b - $a)}]
    if {$x0 < $a - $slack || $x1 > $b + $slack} {
        error "window \[$x0, $x1\] is not inside the data ($a .. $b)"
    }
    set x0 [expr {max($x0, $a)}]
    set x1 [expr {min($x1, $b)}]
    set wx [list $x0]
    set wy [list [interp $xs $ys $x0]]
    foreach x $xs y $ys {
        if {$x > $x0 && $x < $x1} {
            lappend wx $x
            lappend wy $y
        }
    }
    lappend wx $x1
    lappend wy [interp $xs $ys $x1]
    return [list $wx $wy]
}

# time_mean XS YS X0 X1: (1/(X1-X0)) * integral of YS over [X0, X1], by the trapezoidal rule on
# the samples (not an average by sample count), with interpolated end points.
proc mapli::meas::time_mean {xs ys x0 x1} {
    lassign [window $xs $ys $x0 $x1] wx wy
    set sum 0.0
    for {set i 1} {$i < [llength $wx]} {incr i} {
        set h [expr {[lindex $wx $i] - [lindex $wx [expr {$i - 1}]]}]
        set sum [expr {$sum + 0.5 * $h * ([lindex $wy $i] + [lindex $wy [expr {$i - 1}]])}]
    }
    return [expr {$sum / ($x1 - $x0)}]
}

# ---------------------------------------------------------------------------------------------
# 1. Loop gain: gain, unity-gain bandwidth, phase margin over every crossing, gain margin

# unwrap_deg PH: phase in degrees made continuous (each step within +-180) from the first point.
proc mapli::meas::unwrap_deg {ph} {
    set out [list [lindex $ph 0]]
    foreach p [lrange $ph 1 end] {
        set prev [lindex $out end]
        set d [expr {$p - $prev}]
        set d [expr {$d - 360.0 * round($d / 360.0)}]
        lappend out [expr {$prev + $d}]
    }
    return $out
}

# level_crossings LF YS LEVEL: every place where the piecewise-linear YS (against LF) crosses
# LEVEL, down or up, as a list of {u frac i}: u the interpolated abscissa, frac its position in
# segment [i, i+1]. A sample exactly at LEVEL counts as being above it.
proc mapli::meas::level_crossings {lf ys level} {
    set out {}
    for {set i 0} {$i + 1 < [llength $ys]} {incr i} {
        set y0 [expr {[lindex $ys $i] - $level}]
        set y1 [expr {[lindex $ys $i+1] - $level}]
        if {($y0 >= 0) == ($y1 >= 0)} continue
        set frac [expr {$y0 / ($y0 - $y1)}]
        set u0 [lindex $lf $i]
        set u [expr {$u0 + $frac * ([lindex $lf $i+1] - $u0)}]
        lappend out [list $u $frac $i]
    }
    return $out
}

# loop_figures FREQ RE IM: figures of a loop gain T(f) = RE + j IM, defined so that a stable
# unity-gain buffer has T = +A (positive real) at low frequency. Returns a dict:
#   gain_db        20 log10 |T| at the lowest frequency;
#   ugbw_mhz       the first frequency where |T| crosses 1 (interpolated in log f), in MHz;
#   pm_deg         the smallest of 180 + phase(T) over EVERY crossing of |T| = 1, down or up,
#                  with the phase unwrapped continuously from the lowest frequency (so a crossing
#                  after the phase has passed -180 gives a negative margin);
#   gain_margin_db the smallest -20 log10 |T| over every crossing of the unwrapped phase through
#                  -180 + k*360 above the first unity crossing. Where the phase reaches none of
#                  these within the sweep, it is -20 log10 |T| at the highest frequency swept: the
#                  margin if the phase reached -180 just past the sweep (a lower bound while |T|
#                  keeps falling), and gm_bounded is 1 in the dict (0 otherwise).
# Magnitude (dB) and phase are interpolated linearly in log f. Errors: fewer than 2 points,
# frequencies not positive and increasing, T not positive real at the lowest frequency (phase
# beyond +-90 deg: a sign is wrong), |T| <= 1 there, or |T| never crossing 1.
proc mapli::meas::loop_figures {freq re im} {
    variable pi
    if {[llength $freq] < 2} { error "loop gain: fewer than 2 frequencies" }
    set lf {}; set db {}; set ph {}
    foreach f $freq r $re i $im {
        if {$f <= 0 || ([llength $lf] && log10($f) <= [lindex $lf end])} {
            error "loop gain: frequencies must be positive and increasing (at $f)"
        }
        set mag [expr {hypot($r, $i)}]
        if {$mag <= 0} { error "loop gain: |T| = 0 at $f Hz" }
        lappend lf [expr {log10($f)}]
        lappend db [expr {20.0 * log10($mag)}]
        lappend ph [expr {atan2($i, $r) * 180.0 / $pi}]
    }
    if {abs([lindex $ph 0]) >= 90.0} {
        error "loop gain: phase [format %.1f [lindex $ph 0]] deg at the lowest frequency,\
               not positive real: is the sign of T wrong?"
    }
    if {[lindex $db 0] <= 0} {
        error "loop gain: |T| = [format %.3g [lindex $db 0]] dB <= 0 at the lowest frequency"
    }
    set ph [unwrap_deg $ph]
    set ux [level_crossings $lf $db 0.0]
    if {![llength $ux]} { error "loop gain: |T| never crosses 1 over the sweep" }
    set pm {}
    foreach c $ux {
        lassign $c u frac i
        set p0 [lindex $ph $i]
        lappend pm [expr {180.0 + $p0 + $frac * ([lindex $ph $i+1] - $p0)}]
    }
    set u_first [lindex $ux 0 0]
    lassign [gain_margin $lf $db $ph $u_first] gm bounded
    dict create gain_db [lindex $db 0] ugbw_mhz [expr {pow(10.0, $u_first) / 1e6}] \
        pm_deg [tcl::mathfunc::min {*}$pm] gain_margin_db $gm gm_bounded $bounded
}

# gain_margin LF DB PH U_FIRST: {gm bounded} as defined in loop_figures, over the crossings of
# the unwrapped phase PH through -180 + k*360 at log frequencies above U_FIRST.
proc mapli::meas::gain_margin {lf db ph u_first} {
    set lo [tcl::mathfunc::min {*}$ph]
    set hi [tcl::mathfunc::max {*}$ph]
    set gms {}
    for {set k [expr {int(ceil(($lo + 180.0) / 360.0))}]} {-180.0 + 360.0 * $k <= $hi} {incr k} {
        foreach c [level_crossings $lf $ph [expr {-180.0 + 360.0 * $k}]] {
            lassign $c u frac i
            if {$u <= $u_first} continue
            set d0 [lindex $db $i]
            lappend gms [expr {-($d0 + $frac * ([lindex $db $i+1] - $d0))}]
        }
    }
    if {[llength $gms]} {
        return [list [tcl::mathfunc::min {*}$gms] 0]
    }
    return [list [expr {-[lindex $db end]}] 1]
}

# loop_file PATH: loop_figures of a wrdata file "freq re(T) freq im(T)".
proc mapli::meas::loop_file {path} {
    lassign [read_vectors $path 2] freq re im
    if {[catch {loop_figures $freq $re $im} d]} {
        error "$path: $d"
    }
    return $d
}

# loop_worst PATHS: the worst (smallest) of each figure over the files, as a dict of gain_db,
# ugbw_mhz, pm_deg, gain_margin_db (and gm_bounded: 1 if the worst gain margin is a bound).
proc mapli::meas::loop_worst {paths} {
    if {![llength $paths]} { error "loop gain: no file given" }
    set worst {}
    foreach p $paths {
        set d [loop_file $p]
        foreach key {gain_db ugbw_mhz pm_deg gain_margin_db} {
            if {![dict exists $worst $key] || [dict get $d $key] < [dict get $worst $key]} {
                dict set worst $key [dict get $d $key]
                if {$key eq "gain_margin_db"} {
                    dict set worst gm_bounded [dict get $d gm_bounded]
                }
            }
        }
    }
    return $worst
}

# ---------------------------------------------------------------------------------------------
# 1b. Loop gain across a resistor (Middlebrook's double injection)
#
# The loop is broken at a resistor R between the return node A and the forward node B (a gate).
# Run 1 injects a current pair across R (1 out of A, 1 into B: a series voltage R in series
# with R); run 2 injects 1 into B alone. In both runs KCL at B reads 1 + G (vA - vB) = Y vB,
# with G = 1/R and Y the admittance that B sees apart from R; the two runs solve for G, so R
# (which moves with the corner) is not typed in. With the pair written as its Thevenin source
# between P (R's end, vP = vB1 - R) and B:
#   Tv = -vP / vB1                      (voltage injection, run 1)
#   Ti = -iR / (1 + iR), iR = G (vA2 - vB2)   (current injection, run 2)
#   T  = (Tv Ti - 1) / (Tv + Ti + 2)
# T is positive real at low frequency for a stable (negative) loop, as loop_figures expects.

# complex arithmetic on {re im} pairs
proc mapli::meas::c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc mapli::meas::c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc mapli::meas::c* {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc mapli::meas::c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "division by a complex zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# middlebrook VA1 VB1 VA2 VB2: T as {re im} from the node voltages of the two runs ({re im}
# each). Error if the runs do not determine R (the pair injected nothing across R).
proc mapli::meas::middlebrook {va1 vb1 va2 vb2} {
    set one {1.0 0.0}
    set da1 [c- $va1 $vb1]
    set da2 [c- $va2 $vb2]
    set det [c- [c* $vb1 $da2] [c* $vb2 $da1]]
    if {hypot([lindex $det 0], [lindex $det 1]) == 0} {
        error "the two runs do not determine the break resistor"
    }
    set g [c/ [c- $vb2 $vb1] $det]
    set r [c/ $one $g]
    set tv [c- [c/ $r $vb1] $one]
    set ir [c* $g $da2]
    set ti [c- {0.0 0.0} [c/ $ir [c+ $one $ir]]]
    set num [c- [c* $tv $ti] $one]
    set den [c+ [c+ $tv $ti] {2.0 0.0}]
    c/ $num $den
}

# middlebrook_file PATH: loop_figures of a wrdata file of eight vectors, "f re(vA1) f im(vA1)
# f re(vB1) f im(vB1) f re(vA2) f im(vA2) f re(vB2) f im(vB2)", and the break resistor at the
# (loop_figures' ugbw_mhz is here the loop's crossover).
proc mapli::meas::middlebrook_file {path} {
    lassign [read_vectors $path 8] freq a1r a1i b1r b1i a2r a2i b2r b2i
    set re {}; set im {}
    foreach f $freq ar $a1r ai $a1i br $b1r bi $b1i cr $a2r ci $a2i dr $b2r di $b2i {
        if {[catch {middlebrook [list $ar $ai] [list $br $bi] [list $cr $ci] [list $dr $di]} t]} {
            error "$path: at $f Hz: $t"
        }
        lappend re [lindex $t 0]
        lappend im [lindex $t 1]
    }
    if {[catch {loop_figures $freq $re $im} d]} {
        error "$path: $d"
    }
    return $d
}

# middlebrook_worst PATHS: the worst (smallest) gain_db, crossover_mhz (the first crossing of
# |T| = 1) and pm_deg over the files, as a dict.
proc mapli::meas::middlebrook_worst {paths} {
    if {![llength $paths]} { error "local loop: no file given" }
    set worst {}
    foreach p $paths {
        set d [middlebrook_file $p]
        dict set d crossover_mhz [dict get $d ugbw_mhz]
        foreach key {gain_db crossover_mhz pm_deg} {
            if {![dict exists $worst $key] || [dict get $d $key] < [dict get $worst $key]} {
                dict set worst $key [dict get $d $key]
            }
        }
    }
    return $worst
}

# ---------------------------------------------------------------------------------------------
# 2. Settling

# last_outside XS YS LO HI: the last abscissa of the window XS at which YS lies outside [LO, HI],
# interpolated to where it re-enters the band; XS(0) if YS is never outside. Error if the last
# point is still outside (never back inside within the window).
proc mapli::meas::last_outside {xs ys lo hi} {
    set n [llength $xs]
    set y [lindex $ys end]
    if {$y < $lo || $y > $hi} {
        error "still outside \[$lo, $hi\] at the end of the window (value $y at [lindex $xs end])"
    }
    for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
        set y0 [lindex $ys $i]
        if {$y0 >= $lo && $y0 <= $hi} continue
        set edge [expr {$y0 > $hi ? $hi : $lo}]
        set y1 [lindex $ys $i+1]
        set x0 [lindex $xs $i]
        return [expr {$x0 + ($y0 - $edge) / ($y0 - $y1) * ([lindex $xs $i+1] - $x0)}]
    }
    return [lindex $xs 0]
}

# settle_step T V T_EDGE T_END TOL: one step of a transient V(T). final = time mean of V over the
# last 10 % of [T_EDGE, T_END]; step = final - V(T_EDGE); settle = last time in the window at
# which |V - final| > TOL, minus T_EDGE (0 if never). Returns a dict {final step settle} (settle
# in seconds). Errors: the window outside the data, a step no larger than TOL, still out of band
# at T_END, or out of band inside the last 10 % (the span that sets the final value).
proc mapli::meas::settle_step {t v t_edge t_end tol} {
    set t_avg [expr {$t_end - 0.1 * ($t_end - $t_edge)}]
    set final [time_mean $t $v $t_avg $t_end]
    set step [expr {$final - [interp $t $v $t_edge]}]
    if {abs($step) <= $tol} {
        error "step at $t_edge: size $step V is within the tolerance $tol V: no step to measure"
    }
    lassign [window $t $v $t_edge $t_end] wt wv
    if {[catch {last_outside $wt $wv [expr {$final - $tol}] [expr {$final + $tol}]} tx]} {
        error "step at $t_edge does not settle: $tx"
    }
    if {$tx > $t_avg} {
        error "step at $t_edge: out of band at $tx, inside the last 10 % that sets the final value"
    }
    dict create final $final step $step settle [expr {$tx - $t_edge}]
}

# read_edges PATH: the lines "edge T_EDGE T_END" of an edges file, as a list of {t_edge t_end}.
proc mapli::meas::read_edges {path} {
    if {![file isfile $path]} { error "$path: missing file" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set edges {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} nf] || $nf != 3 || [lindex $line 0] ne "edge"} {
            error "$path:$n: expected 'edge T_EDGE T_END': '$line'"
        }
        set te [num [lindex $line 1] "$path:$n"]
        set tn [num [lindex $line 2] "$path:$n"]
        if {!($tn > $te)} { error "$path:$n: T_END must follow T_EDGE" }
        lappend edges [list $te $tn]
    }
    if {![llength $edges]} { error "$path: no edges" }
    return $edges
}

# settle_figures T V EDGES TOL: over the steps EDGES ({t_edge t_end} each), a dict of
# settle_us (worst of all steps), settle_rise_us (worst of the steps with final above the value at
# the edge) and settle_fall_us (worst of the others); a direction with no step is left out.
proc mapli::meas::settle_figures {t v edges tol} {
    if {!($tol > 0)} { error "tolerance must be positive: $tol" }
    set out {}
    foreach e $edges {
        lassign $e te tn
        set s [settle_step $t $v $te $tn $tol]
        set us [expr {[dict get $s settle] * 1e6}]
        set dir [expr {[dict get $s step] > 0 ? "settle_rise_us" : "settle_fall_us"}]
        foreach key [list settle_us $dir] {
            if {![dict exists $out $key] || $us > [dict get $out $key]} {
                dict set out $key $us
            }
        }
    }
    return $out
}

# v4_out_us T V EDGES LO HI: the worst over the steps of (last time in [T_EDGE, T_END] at which
# V is outside [LO, HI]) - T_EDGE, in us (0 if never outside). Error if V is still outside at
# T_END of a step.
proc mapli::meas::v4_out_us {t v edges lo hi} {
    if {!($hi > $lo)} { error "V4 window: V4HI must exceed V4LO ($lo, $hi)" }
    set worst 0.0
    foreach e $edges {
        lassign $e te tn
        lassign [window $t $v $te $tn] wt wv
        if {[catch {last_outside $wt $wv $lo $hi} tx]} {
            error "V4 after the step at $te: $tx"
        }
        set worst [expr {max($worst, ($tx - $te) * 1e6)}]
    }
    return $worst
}

# excursion_figures T V EDGES: how far V(T) runs beyond its final value after each step, in mV.
# For each step {t_edge t_end}: final = time mean of V over the last 10 % of the window (as in
# settle_step); a rising step (final above V(T_EDGE)) gives its overshoot, max(V) - final over
# [T_EDGE, T_END]; a falling step gives its undershoot, final - min(V). Each is floored at 0 (a
# step that never passes its final value gives 0). Returns a dict of overshoot_mv (worst of the
# rising steps) and undershoot_mv (worst of the falling steps); a direction with no step is left
# out. Errors: the window outside the data, a step under 1 uV (no direction to judge).
proc mapli::meas::excursion_figures {t v edges} {
    set out {}
    foreach e $edges {
        lassign $e te tn
        set t_avg [expr {$tn - 0.1 * ($tn - $te)}]
        set final [time_mean $t $v $t_avg $tn]
        set step [expr {$final - [interp $t $v $te]}]
        if {abs($step) < 1e-6} { error "step at $te: size $step V, no direction to judge" }
        lassign [window $t $v $te $tn] wt wv
        if {$step > 0} {
            set key overshoot_mv
            set x [expr {([tcl::mathfunc::max {*}$wv] - $final) * 1e3}]
        } else {
            set key undershoot_mv
            set x [expr {($final - [tcl::mathfunc::min {*}$wv]) * 1e3}]
        }
        set x [expr {max($x, 0.0)}]
        if {![dict exists $out $key] || $x > [dict get $out $key]} {
            dict set out $key $x
        }
    }
    return $out
}

# read_window PATH: the one line "window LO HI" (volts, LO < HI) of a window file, as {LO HI}.
proc mapli::meas::read_window {path} {
    if {![file isfile $path]} { error "$path: missing file" }
    set fh [open $path r]
    set text [string trim [read $fh]]
    close $fh
    if {[catch {llength $text} nf] || $nf != 3 || [lindex $text 0] ne "window"} {
        error "$path: expected one line 'window LO HI': '$text'"
    }
    set lo [num [lindex $text 1] "$path: LO"]
    set hi [num [lindex $text 2] "$path: HI"]
    if {!($hi > $lo)} { error "$path: HI ($hi) must exceed LO ($lo)" }
    list $lo $hi
}

# ---------------------------------------------------------------------------------------------
# 3. Endpoint INL and DNL

# code_of X WHAT: X as an integer code 0..255 (written as an integer or a float).
proc mapli::meas::code_of {x what} {
    set k [expr {round($x)}]
    if {abs($x - $k) > 1e-6 || $k < 0 || $k > 255} {
        error "$what: not a code 0..255: $x"
    }
    return $k
}

# merge_taps FILES: the tap voltage of every code from the code sweeps' files, each "code vtap"
# lines (wrdata), the codes of a file consecutive. Returns rows {code vtap} in code order.
# A code that two files hold must agree within 10 uV there. Errors: a missing or garbled file,
# a code not 0..255, two values of a code that differ, a code that no file holds.
proc mapli::meas::merge_taps {files} {
    if {![llength $files]} { error "code sweeps: no file" }
    set v [dict create]
    foreach f $files {
        foreach row [read_rows $f 2] {
            lassign $row x vt
            set k [code_of $x $f]
            if {[dict exists $v $k] && abs([dict get $v $k] - $vt) > 10e-6} {
                error "$f: code $k at $vt V, another sweep gave [dict get $v $k] V"
            }
            dict set v $k $vt
        }
    }
    set out {}
    for {set k 0} {$k < 256} {incr k} {
        if {![dict exists $v $k]} { error "code sweeps: code $k missing" }
        lappend out [list $k [dict get $v $k]]
    }
    return $out
}

# inl_figures ROWS: ROWS of {code vout}, codes 0..255 each exactly once, in any order.
# Endpoint line through codes 0 and 255, LSB = (v255 - v0) / 255;
#   inl_lsb = max_k |v(k) - (v0 + k LSB)| / LSB,
#   dnl_lsb = max_k |v(k+1) - v(k) - LSB| / LSB.
# Errors: a code missing, repeated or out of range, or v255 <= v0 (transfer not increasing).
proc mapli::meas::inl_figures {rows} {
    set v [dict create]
    foreach row $rows {
        lassign $row x vout
        set k [code_of $x "INL data"]
        if {[dict exists $v $k]} { error "INL data: code $k appears twice" }
        dict set v $k $vout
    }
    for {set k 0} {$k < 256} {incr k} {
        if {![dict exists $v $k]} { error "INL data: code $k missing" }
    }
    set v0 [dict get $v 0]
    set lsb [expr {([dict get $v 255] - $v0) / 255.0}]
    if {!($lsb > 0)} {
        error "INL data: v(255) <= v(0): the transfer is not increasing"
    }
    set inl 0.0; set dnl 0.0
    for {set k 0} {$k < 256} {incr k} {
        set vk [dict get $v $k]
        set inl [expr {max($inl, abs($vk - $v0 - $k * $lsb) / $lsb)}]
        if {$k < 255} {
            set dnl [expr {max($dnl, abs([dict get $v [expr {$k + 1}]] - $vk - $lsb) / $lsb)}]
        }
    }
    dict create inl_lsb $inl dnl_lsb $dnl
}

# compose_transfer TAPROWS VIN VOUT: the DAC's output per code from two DC sweeps of one deck:
# TAPROWS {code vtap} (the tap voltage at the buffer's input for each code) and the buffer's DC
# transfer VOUT(VIN) (VIN non-decreasing). Returns rows {code vout} with vout = VOUT interpolated
# linearly at vtap. Errors: a tap voltage outside the buffer sweep, fewer than two buffer points.
proc mapli::meas::compose_transfer {taprows vin vout} {
    if {[llength $vin] < 2 || [llength $vin] != [llength $vout]} {
        error "buffer transfer: need two or more points with equal columns"
    }
    set out {}
    foreach row $taprows {
        lassign $row code vtap
        if {$vtap < [lindex $vin 0] || $vtap > [lindex $vin end]} {
            error "code $code: tap voltage $vtap outside the buffer sweep\
                   ([lindex $vin 0] .. [lindex $vin end])"
        }
        lappend out [list $code [interp $vin $vout $vtap]]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# 4. Function error

# func_figures ROWS: ROWS of {code vout vrefh vrefl}. Ideal level of code k:
# vrefl + k/256 (vrefh - vrefl) (tap k lies k units of 256 above VREFL); LSB = (vrefh - vrefl)/256.
# Returns a dict {worst_error_lsb max_k |vout - ideal| / LSB}. Errors: no rows, a code out of
# range, vrefh <= vrefl.
proc mapli::meas::func_figures {rows} {
    if {![llength $rows]} { error "function data: no rows" }
    set worst 0.0
    foreach row $rows {
        lassign $row x vout vrefh vrefl
        set k [code_of $x "function data"]
        set lsb [expr {($vrefh - $vrefl) / 256.0}]
        if {!($lsb > 0)} { error "function data: code $k: VREFH $vrefh <= VREFL $vrefl" }
        set ideal [expr {$vrefl + $k * $lsb}]
        set worst [expr {max($worst, abs($vout - $ideal) / $lsb)}]
    }
    dict create worst_error_lsb $worst
}

# prbs_figures ROWS CODES: ROWS of {code vout vrefh vrefl} from a long code sequence, which must
# hold exactly the codes of the list CODES in the same order (a run that stopped early, a row
# lost or a code out of place is an error). Returns a dict {worst_error_lsb (as func_figures)
# codes_checked N worst_code K}, K the first code with the worst error.
proc mapli::meas::prbs_figures {rows codes} {
    if {![llength $codes]} { error "code sequence: empty" }
    if {[llength $rows] != [llength $codes]} {
        error "sequence data: [llength $rows] rows for [llength $codes] codes"
    }
    set worst -1.0
    set i 0
    foreach row $rows want $codes {
        set k [code_of [lindex $row 0] "sequence data row [expr {$i + 1}]"]
        if {$k != [code_of $want "code sequence entry [expr {$i + 1}]"]} {
            error "sequence data row [expr {$i + 1}]: code $k where the sequence has $want"
        }
        set e [dict get [func_figures [list $row]] worst_error_lsb]
        if {$e > $worst} { set worst $e; set wk $k }
        incr i
    }
    dict create worst_error_lsb $worst codes_checked [llength $rows] worst_code $wk
}

# walk_figures ROWS CODES: as prbs_figures (the same checks and figures), and each row's signed
# settled error (vout - ideal) / LSB, ideal and LSB as in func_figures, as err_NN_lsb with NN the
# row's place in the sequence from 00 (two digits or more).
proc mapli::meas::walk_figures {rows codes} {
    set d [prbs_figures $rows $codes]
    set w [string length [expr {[llength $rows] - 1}]]
    if {$w < 2} { set w 2 }
    set i 0
    foreach row $rows {
        lassign $row x vout vrefh vrefl
        set k [code_of $x "sequence data row [expr {$i + 1}]"]
        set lsb [expr {($vrefh - $vrefl) / 256.0}]
        dict set d [format "err_%0*d_lsb" $w $i] [expr {($vout - ($vrefl + $k * $lsb)) / $lsb}]
        incr i
    }
    return $d
}

# ---------------------------------------------------------------------------------------------
# 5. Supply current

# idd_ua T IVDD IVDDD VOUT RLOAD T0 T1: supply current in uA, the time mean over [T0, T1]
# (trapezoidal) of -(I(VDD) + I(VDDD)) - V(OUT)/RLOAD. ngspice gives a delivering source a
# negative current, so a working circuit gives a positive result; a result <= 0 is an error
# (a sign is wrong).
proc mapli::meas::idd_ua {t ivdd ivddd vout rload t0 t1} {
    if {!($rload > 0)} { error "RLOAD must be positive: $rload" }
    set net {}
    foreach a $ivdd b $ivddd vo $vout {
        lappend net [expr {-($a + $b) - $vo / $rload}]
    }
    set ua [expr {[time_mean $t $net $t0 $t1] * 1e6}]
    if {!($ua > 0)} {
        error "supply current $ua uA is not positive: a sign is wrong (a delivering source reads negative)"
    }
    return $ua
}

# ---------------------------------------------------------------------------------------------
# Post-script support

# data_path NAME: NAME inside $SIGNOFF_DIR (an absolute NAME stays as it is).
proc mapli::meas::data_path {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# arg_num S WHAT: a command-line number (finite, SPICE suffixes not accepted).
proc mapli::meas::arg_num {s what} {
    return [num $s "argument $what"]
}

# run SCRIPT BODY: evaluate BODY (which returns a dict of figures) and print each figure as
# "name = number"; on any error print "SCRIPT: error: ..." to stderr and exit 1, printing nothing.
proc mapli::meas::run {script body} {
    if {[catch {uplevel 1 $body} figures]} {
        puts stderr "$script: error: $figures"
        exit 1
    }
    set lines {}
    dict for {name value} $figures {
        if {[catch {num $value $name} x]} {
            puts stderr "$script: error: $x"
            exit 1
        }
        lappend lines [format "%s = %.6g" $name $x]
    }
    puts [join $lines \n]
    exit 0
}
