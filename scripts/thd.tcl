# thd.tcl: sine code sequence and harmonic distortion

package require Tcl 8.6
package provide mapli::thd 1.0
source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval mapli::thd {
    namespace export codes read_wave thd_dbc harmonics_dbc spectrum_dbc
    variable pi [expr {acos(-1.0)}]
    variable k_default 32768  ;# 8 points a code at N = 4096
}

proc mapli::thd::gcd {a b} {
    while {$b != 0} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

# an integer argument at least LO (no float, no text)
proc mapli::thd::int_arg {x lo what} {
    if {![string is entier -strict $x] || $x < $lo} {
        error "$what: not an integer >= $lo: '$x'"
    }
    return [expr {$x}]
}

# codes M N: the 8-bit codes of M cycles of a full-scale sine in N codes
proc mapli::thd::codes {m n} {
    variable pi
    set n [int_arg $n 2 "codes: N"]
    set m [int_arg $m 1 "codes: M"]
    if {2 * $m >= $n} { error "codes: M = $m cycles in N = $n codes is above Nyquist" }
    if {[gcd $m $n] != 1} {
        error "codes: gcd(M, N) = [gcd $m $n]: M and N must be coprime (quantisation would fold into harmonics)"
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set c [expr {round(127.5 + 127.5 * sin(2.0 * $pi * $m * $i / $n))}]
        lappend out [expr {min(255, max(0, $c))}]
    }
    return $out
}

# read_wave PATH: a two-column wrdata file "t v" as {t v}
proc mapli::thd::read_wave {path} {
    mapli::meas::read_vectors $path 1
}

# record T V T0 F0 M H K: V resampled (linear) at T0 + j M/(F0 K), j = 0..K-1
proc mapli::thd::record {t v t0 f0 m h k} {
    set m [int_arg $m 1 "M"]
    set h [int_arg $h 1 "H"]
    set k [int_arg $k 2 "K"]
    if {$k & ($k - 1)} { error "K = $k points: not a power of two" }
    set t0 [mapli::meas::num $t0 "t0"]
    set f0 [mapli::meas::num $f0 "f0"]
    if {!($f0 > 0)} { error "f0 = $f0: not positive" }
    if {2 * $h * $m >= $k} {
        error "K = $k points cannot hold harmonic $h of bin $m (need K > [expr {2 * $h * $m}])"
    }
    if {[llength $t] != [llength $v]} {
        error "[llength $t] times for [llength $v] values"
    }
    if {[llength $t] < 2} { error "fewer than 2 samples" }
    set ts {}; set vs {}
    set i 0
    foreach x $t y $v {
        set x [mapli::meas::num $x "time, sample $i"]
        set y [mapli::meas::num $y "value, sample $i"]
        if {$i > 0 && $x <= [lindex $ts end]} {
            error "time does not increase at sample $i ($x after [lindex $ts end])"
        }
        lappend ts $x; lappend vs $y
        incr i
    }
    set span [expr {$m / $f0}]
    set t1 [expr {$t0 + $span}]
    set a [lindex $ts 0]; set b [lindex $ts end]
    set slack [expr {1e-9 * $span}]
    if {$t0 < $a - $slack || $t1 > $b + $slack} {
        error "record \[$t0, $t1) is not inside the waveform ($a .. $b)"
    }
    # enough points to resolve harmonic H: 2 a cycle of it, over the record
    set inside 0
    foreach x $ts { if {$x >= $t0 && $x < $t1} { incr inside } }
    if {$inside < 2 * $h * $m + 1} {
        error "the record holds $inside samples, fewer than the [expr {2 * $h * $m + 1}] that harmonic $h needs"
    }
    set out {}
    set n [llength $ts]
    set i 1
    for {set j 0} {$j < $k} {incr j} {
        set x [expr {min(max($t0 + $span * $j / $k, $a), $b)}]
        while {$i < $n - 1 && [lindex $ts $i] < $x} { incr i }
        set xa [lindex $ts $i-1]; set xb [lindex $ts $i]
        set ya [lindex $vs $i-1]; set yb [lindex $vs $i]
        lappend out [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
    }
    return $out
}

# cos/sin tables of 2 pi j / K
proc mapli::thd::twiddles {k} {
    variable pi
    variable tw
    if {![info exists tw($k)]} {
        set c {}; set s {}
        for {set j 0} {$j < $k} {incr j} {
            lappend c [expr {cos(2.0 * $pi * $j / $k)}]
            lappend s [expr {sin(2.0 * $pi * $j / $k)}]
        }
        set tw($k) [list $c $s]
    }
    return $tw($k)
}

# bin_power X BIN: one-sided power (amplitude^2 / 2) of bin BIN of the record X
proc mapli::thd::bin_power {x bin} {
    set k [llength $x]
    lassign [twiddles $k] c s
    set re 0.0; set im 0.0
    set p 0
    foreach y $x {
        set re [expr {$re + $y * [lindex $c $p]}]
        set im [expr {$im - $y * [lindex $s $p]}]
        set p [expr {($p + $bin) % $k}]
    }
    expr {2.0 * ($re * $re + $im * $im) / double($k * $k)}
}

# fundamental X M: P1, checked to be the record's main AC content (a wrong M or f0 leaves it ~0)
proc mapli::thd::fundamental {x m} {
    set k [llength $x]
    set mean [expr {[tcl::mathop::+ {*}$x] / double($k)}]
    set ac 0.0
    foreach y $x { set ac [expr {$ac + ($y - $mean) * ($y - $mean)}] }
    set ac [expr {$ac / $k}]
    set p1 [bin_power $x $m]
    # at least half the AC power, and an amplitude above 1e-6 of the record's RMS
    if {!($p1 >= 0.5 * $ac) || !($p1 > 1e-12 * ($mean * $mean + $ac))} {
        set frac [expr {$ac > 0 ? 100.0 * $p1 / $ac : 0.0}]
        error "no fundamental: bin $m holds [format %.3g $frac] % of the record's AC power\
               (the record is not M = $m cycles of f0, or the signal is flat)"
    }
    return $p1
}

# harmonics_dbc T V T0 F0 M ?H? ?K?: {2 L2 3 L3 ... H LH}, harmonic levels in dBc
proc mapli::thd::harmonics_dbc {t v t0 f0 m {h 10} {k {}}} {
    variable k_default
    if {$k eq ""} { set k $k_default }
    set h [int_arg $h 2 "H"]
    set x [record $t $v $t0 $f0 $m $h $k]
    set p1 [fundamental $x $m]
    set out {}
    for {set i 2} {$i <= $h} {incr i} {
        set r [expr {[bin_power $x [expr {$i * $m}]] / $p1}]
        lappend out $i [expr {10.0 * log10(max($r, 1e-30))}]
    }
    return $out
}

# thd_dbc T V T0 F0 M ?H? ?K?: 10 log10(sum_{h=2..H} P_h / P_1)
proc mapli::thd::thd_dbc {t v t0 f0 m {h 10} {k {}}} {
    set sum 0.0
    foreach {i db} [harmonics_dbc $t $v $t0 $f0 $m $h $k] {
        set sum [expr {$sum + pow(10.0, $db / 10.0)}]
    }
    expr {10.0 * log10($sum)}
}

# fft RE IM: radix-2 DFT, X_k = sum x_j exp(-2 pi i j k / K), as {RE IM}
proc mapli::thd::fft {re im} {
    set k [llength $re]
    lassign [twiddles $k] c s
    set bits [expr {int(round(log($k) / log(2)))}]
    # bit-reversed order
    set r2 [lrepeat $k 0.0]; set i2 [lrepeat $k 0.0]
    for {set j 0} {$j < $k} {incr j} {
        set rj 0
        for {set b 0} {$b < $bits} {incr b} { set rj [expr {($rj << 1) | (($j >> $b) & 1)}] }
        lset r2 $rj [lindex $re $j]
        lset i2 $rj [lindex $im $j]
    }
    for {set len 2} {$len <= $k} {set len [expr {2 * $len}]} {
        set half [expr {$len / 2}]
        set step [expr {$k / $len}]
        for {set st 0} {$st < $k} {incr st $len} {
            for {set j 0} {$j < $half} {incr j} {
                set wr [lindex $c [expr {$j * $step}]]
                set wi [expr {-[lindex $s [expr {$j * $step}]]}]
                set a [expr {$st + $j}]; set b [expr {$a + $half}]
                set br [lindex $r2 $b]; set bi [lindex $i2 $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $r2 $a]; set ai [lindex $i2 $a]
                lset r2 $a [expr {$ar + $tr}]; lset i2 $a [expr {$ai + $ti}]
                lset r2 $b [expr {$ar - $tr}]; lset i2 $b [expr {$ai - $ti}]
            }
        }
    }
    list $r2 $i2
}

# spectrum_dbc T V T0 F0 M ?K?: one-sided power of bins 0..K/2 against the fundamental, in dBc
# (floor -300 dBc for an empty bin)
proc mapli::thd::spectrum_dbc {t v t0 f0 m {k {}}} {
    variable k_default
    if {$k eq ""} { set k $k_default }
    set x [record $t $v $t0 $f0 $m 1 $k]
    set k [llength $x]
    set p1 [fundamental $x $m]
    lassign [fft $x [lrepeat $k 0.0]] re im
    set out {}
    for {set b 0} {$b <= $k / 2} {incr b} {
        set p [expr {([lindex $re $b] ** 2 + [lindex $im $b] ** 2) / double($k * $k)}]
        # DC and the Nyquist bin have no mirror image
        if {$b != 0 && $b != $k / 2} { set p [expr {2.0 * $p}] }
        lappend out [expr {10.0 * log10(max($p / $p1, 1e-30))}]
    }
    return $out
}
