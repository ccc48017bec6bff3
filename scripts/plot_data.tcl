# Plot data reduction

package require Tcl 8.6
package provide mapli::plot 1.0
source [file join [file dirname [file normalize [info script]]] meas.tcl]
source [file join [file dirname [file normalize [info script]]] post_startup.tcl]

namespace eval mapli::plot {
    namespace export *
}

# source_of DIR: what the run in DIR simulated, from its cells.spice: "extracted amplifier" when
# mapli_amp is Magic's extraction, "schematic" otherwise. Error: no cells.spice, or one that
# defines no mapli_amp.
proc mapli::plot::source_of {dir} {
    set path [file join $dir cells.spice]
    if {![file isfile $path]} { error "$path: missing file" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {![regexp -nocase -line {^\s*\.subckt\s+mapli_amp\s} $text]} {
        error "$path: defines no mapli_amp"
    }
    if {[string match "*mapli_amp, extracted by Magic*" $text]} { return "extracted amplifier" }
    return "schematic"
}

# ---- loop gain -----------------------------------------------------------------------------

# bode FREQ RE IM: rows {f dB deg} of T = RE + j IM, the phase unwrapped from the lowest
# frequency (mapli::meas::unwrap_deg). Error: unequal columns, |T| = 0.
proc mapli::plot::bode {freq re im} {
    if {[llength $freq] != [llength $re] || [llength $freq] != [llength $im] || ![llength $freq]} {
        error "bode: need equal, non-empty columns"
    }
    set db {}; set ph {}
    foreach f $freq a $re b $im {
        set m [expr {hypot($a, $b)}]
        if {!($m > 0)} { error "bode: |T| = 0 at $f Hz" }
        lappend db [expr {20.0 * log10($m)}]
        lappend ph [expr {atan2($b, $a) * 180.0 / $mapli::meas::pi}]
    }
    set rows {}
    foreach f $freq d $db p [mapli::meas::unwrap_deg $ph] { lappend rows [list $f $d $p] }
    return $rows
}

# ---- settling error --------------------------------------------------------------------------

# settle_error T V T_EDGE T_END FLOOR: rows {us mV} of one step of V(T): the time after T_EDGE in
# us and |V - final| in mV over [T_EDGE, T_END], final as mapli::meas::settle_step takes it (the
# time mean over the last 10 % of the window); an error below FLOOR (mV, positive) is given as
# FLOOR, so that a log axis can draw it. Errors: FLOOR not positive, the window outside the data
# or empty, a step under 1 uV (nothing settles).
proc mapli::plot::settle_error {t v t_edge t_end floor} {
    if {!($floor > 0)} { error "settle_error: the floor must be positive: $floor" }
    set t_avg [expr {$t_end - 0.1 * ($t_end - $t_edge)}]
    lassign [mapli::meas::window $t $v $t_edge $t_end] wt wv
    set final [mapli::meas::time_mean $t $v $t_avg $t_end]
    if {abs($final - [lindex $wv 0]) < 1e-6} {
        error "settle_error: no step at $t_edge (final $final V, start [lindex $wv 0] V)"
    }
    set rows {}
    foreach x $wt y $wv {
        lappend rows [list [expr {($x - $t_edge) * 1e6}] [expr {max($floor, abs($y - $final) * 1e3)}]]
    }
    return $rows
}

# step_dir T V T_EDGE T_END: "rise" or "fall", from the sign of final - V(T_EDGE), final as in
# mapli::meas::settle_step (the time mean over the last 10 % of the window). Errors as
# settle_error's: the window outside the data, a step under 1 uV.
proc mapli::plot::step_dir {t v t_edge t_end} {
    set t_avg [expr {$t_end - 0.1 * ($t_end - $t_edge)}]
    set step [expr {[mapli::meas::time_mean $t $v $t_avg $t_end] - [mapli::meas::interp $t $v $t_edge]}]
    if {abs($step) < 1e-6} { error "step_dir: no step at $t_edge ($step V)" }
    return [expr {$step > 0 ? "rise" : "fall"}]
}

# worst_settle DIR NAMES: of the dac_settle run folders NAMES under DIR, the one whose post.log
# gives the largest settle_us (the first of equal ones), as {name settle_us}. Error: no name, or
# a folder whose post.log has no single settle_us.
proc mapli::plot::worst_settle {dir names} {
    if {![llength $names]} { error "worst_settle: no run folder under $dir" }
    set best {}
    foreach n $names {
        set us [log_figure [file join $dir $n post.log] settle_us]
        if {![llength $best] || $us > [lindex $best 1]} { set best [list $n $us] }
    }
    return $best
}

# ---- INL and DNL ---------------------------------------------------------------------------

# inl_curve ROWS: ROWS {code vout}, codes 0..255 each once in any order, as the list of the
# endpoint INL in LSB for codes 0..255: INL(k) = (v(k) - v(0) - k LSB) / LSB,
# LSB = (v(255) - v(0)) / 255 (mapli::meas::inl_figures' definition). Errors as inl_figures.
proc mapli::plot::inl_curve {rows} {
    # the checks of the datasheet's figure: codes, repeats, an increasing transfer
    mapli::meas::inl_figures $rows
    set v [dict create]
    foreach row $rows {
        dict set v [mapli::meas::code_of [lindex $row 0] "INL data"] [lindex $row 1]
    }
    set v0 [dict get $v 0]
    set lsb [expr {([dict get $v 255] - $v0) / 255.0}]
    set out {}
    for {set k 0} {$k < 256} {incr k} {
        lappend out [expr {([dict get $v $k] - $v0 - $k * $lsb) / $lsb}]
    }
    return $out
}

# dnl_curve INL: from INL(0..255), the list of DNL(k) = INL(k) - INL(k-1) for k = 1..255
# (the step from code k-1 to k less one LSB, in LSB). Error: not 256 finite values.
proc mapli::plot::dnl_curve {inl} {
    if {[llength $inl] != 256} { error "DNL: need INL of 256 codes, got [llength $inl]" }
    set k 0
    foreach x $inl { mapli::meas::num $x "INL of code $k"; incr k }
    set out {}
    for {set k 1} {$k < 256} {incr k} {
        lappend out [expr {[lindex $inl $k] - [lindex $inl $k-1]}]
    }
    return $out
}

# max_abs XS: the largest |x|.
proc mapli::plot::max_abs {xs} {
    if {![llength $xs]} { error "max_abs: no values" }
    set m 0.0
    foreach x $xs { set m [expr {max($m, abs($x))}] }
    return $m
}

# worst_key D: the key of dict D with the largest value (the first such key on a tie).
proc mapli::plot::worst_key {d} {
    if {![dict size $d]} { error "worst_key: nothing to choose from" }
    set best {}
    dict for {k x} $d {
        if {$best eq {} || $x > $bx} { set best $k; set bx $x }
    }
    return $best
}

# corner_dirs DIR: the run folders under DIR, a bench's folder whose benches have no parameter
# (dac_inl: one folder a corner, named after it), as a sorted list of names. Error: none.
proc mapli::plot::corner_dirs {dir} {
    if {![file isdirectory $dir]} { error "$dir: missing folder" }
    set out [lsort [lmap d [glob -nocomplain -types d -directory $dir *] {file tail $d}]]
    if {![llength $out]} { error "$dir: no run folder" }
    return $out
}

# ---- offset histogram ----------------------------------------------------------------------

# log_figure PATH NAME: the one "NAME = number" line of the log PATH, as a number. Error: the
# file missing, the line missing, repeated or not a finite number.
proc mapli::plot::log_figure {path name} {
    if {![file isfile $path]} { error "$path: missing file" }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set found {}
    set n 0
    foreach l $lines {
        incr n
        if {[regexp "^\\s*$name\\s*=(.*)\$" $l -> x]} {
            lappend found [mapli::meas::num [string trim $x] "$path:$n: $name"]
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] lines '$name = ...', expected 1"
    }
    return [lindex $found 0]
}

# sample_offsets DIR CORNER: offset_mv of each mismatch sample CORNER_sample_1 .. _N under DIR
# (amp_offset's run folders; each run.log prints "offset_mv = X"), in sample order. Error: no
# sample folder, a gap in the numbering, or a log without exactly one offset_mv.
proc mapli::plot::sample_offsets {dir corner} {
    if {![file isdirectory $dir]} { error "$dir: missing folder" }
    set nums {}
    foreach d [glob -nocomplain -types d -directory $dir ${corner}_sample_*] {
        set tail [file tail $d]
        if {![regexp "^${corner}_sample_(\[1-9\]\[0-9\]*)\$" $tail -> n]} {
            error "$d: not a sample folder name ${corner}_sample_N"
        }
        lappend nums $n
    }
    if {![llength $nums]} { error "$dir: no folder ${corner}_sample_N" }
    set nums [lsort -integer $nums]
    set out {}
    set want 1
    foreach n $nums {
        if {$n != $want} {
            error "$dir: ${corner}_sample_$want missing (samples 1..[lindex $nums end])"
        }
        lappend out [log_figure [file join $dir ${corner}_sample_$n run.log] offset_mv]
        incr want
    }
    return $out
}

# mean_sigma XS: {mean sigma}, sigma the sample standard deviation (N - 1), as signoff's sigma
# statistic. Error: fewer than 2 values.
proc mapli::plot::mean_sigma {xs} {
    set n [llength $xs]
    if {$n < 2} { error "mean_sigma: need 2 or more values, got $n" }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$xs] / $n}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    list $mean [expr {sqrt($ss / ($n - 1))}]
}

# histogram XS WIDTH: bins of width WIDTH on multiples of WIDTH, bin j = [j W, (j+1) W) (a value
# on an edge, or less than 1e-9 widths below one, goes to the bin above it), from the bin of
# min(XS) to that of max(XS), empty bins included: a list of {low count}. Error: no values, a
# value not a finite number, WIDTH <= 0.
proc mapli::plot::histogram {xs width} {
    set width [mapli::meas::num $width "histogram: bin width"]
    if {!($width > 0)} { error "histogram: bin width $width is not positive" }
    if {![llength $xs]} { error "histogram: no values" }
    set idx {}
    set i 0
    foreach x $xs {
        set x [mapli::meas::num $x "histogram: value [incr i]"]
        lappend idx [expr {entier(floor($x / $width + 1e-9))}]
    }
    set lo [tcl::mathfunc::min {*}$idx]
    set hi [tcl::mathfunc::max {*}$idx]
    set count [lrepeat [expr {$hi - $lo + 1}] 0]
    foreach j $idx { lset count [expr {$j - $lo}] [expr {[lindex $count [expr {$j - $lo}]] + 1}] }
    set out {}
    for {set j $lo} {$j <= $hi} {incr j} {
        lappend out [list [expr {$j * $width}] [lindex $count [expr {$j - $lo}]]]
    }
    return $out
}

# ---- model sine ----------------------------------------------------------------------------

# harmonic_levels SPEC M H: from a spectrum in dBc (bins 0..K/2, mapli::thd::spectrum_dbc) of
# M cycles, {h bin dBc} for harmonics 2..H (bin h M). Error: a bin beyond the spectrum.
proc mapli::plot::harmonic_levels {spec m h} {
    set out {}
    for {set i 2} {$i <= $h} {incr i} {
        set b [expr {$i * $m}]
        if {$b >= [llength $spec]} {
            error "harmonic $i: bin $b beyond the spectrum's [llength $spec] bins"
        }
        lappend out [list $i $b [lindex $spec $b]]
    }
    return $out
}

# read_number PATH: the one number in a file (as post_startup's reader).
proc mapli::plot::read_number {path} {
    ::startup::read_number $path
}
