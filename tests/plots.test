# Tests of the plot data and the plot script

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot_data.tcl]
# offset_*.out: the text of amp_offset run.logs (*.log is not committed)
set cases [file join $root tests cases plots]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase mapli_plots_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# error text of BODY (empty if it did not fail)
proc failure {body} {
    if {[catch {uplevel 1 $body} e] == 1} { return $e }
    return ""
}

proc put {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# rows {code vout} of v(k) = 0.15 + k LSB + a k (255 - k): a bow with INL(k) = a k (255 - k) / LSB
proc bow_rows {a {lsb 1e-3}} {
    set rows {}
    for {set k 0} {$k < 256} {incr k} {
        lappend rows [list $k [expr {0.15 + $k * $lsb + $a * $k * (255 - $k)}]]
    }
    return $rows
}

# ---- INL and DNL ---------------------------------------------------------------------------

test inl-bow "INL of a known bow, at the middle and the ends" -body {
    set inl [mapli::plot::inl_curve [bow_rows 1e-8]]
    list [llength $inl] [near [lindex $inl 0] 0 1e-12] [near [lindex $inl 255] 0 1e-9] \
        [near [lindex $inl 128] [expr {1e-8 * 128 * 127 / 1e-3}] 1e-9] [expr {[lindex $inl 128] > 0}]
} -result {256 1 1 1 1}

test inl-order "rows in reverse order give the same INL" -body {
    set a [mapli::plot::inl_curve [bow_rows -2e-8]]
    set b [mapli::plot::inl_curve [lreverse [bow_rows -2e-8]]]
    list [expr {$a eq $b}] [expr {[lindex $a 100] < 0}]
} -result {1 1}

test inl-missing-code "a missing code fails" -body {
    failure { mapli::plot::inl_curve [lreplace [bow_rows 0] 77 77] }
} -match glob -result "*code 77 missing*"

test inl-repeated-code "a repeated code fails" -body {
    failure { mapli::plot::inl_curve [lreplace [bow_rows 0] 77 77 {76 0.226}] }
} -match glob -result "*code 76 appears twice*"

test inl-decreasing "a falling transfer fails (swapped ends)" -body {
    set rows [lmap r [bow_rows 0] {list [expr {255 - [lindex $r 0]}] [lindex $r 1]}]
    failure { mapli::plot::inl_curve $rows }
} -match glob -result "*not increasing*"

test dnl-step "DNL(k) = INL(k) - INL(k-1): a step up at 10 and down at 20, with signs" -body {
    set inl [lrepeat 256 0.0]
    for {set k 10} {$k < 20} {incr k} { lset inl $k 0.5 }
    set dnl [mapli::plot::dnl_curve $inl]
    list [llength $dnl] [lindex $dnl 8] [lindex $dnl 9] [lindex $dnl 10] [lindex $dnl 18] [lindex $dnl 19]
} -result {255 0.0 0.5 0.0 0.0 -0.5}

test dnl-bow "DNL of the bow: a (256 - 2k) / LSB, the same as post_inl's dnl_lsb" -body {
    set rows [bow_rows 1e-8]
    set dnl [mapli::plot::dnl_curve [mapli::plot::inl_curve $rows]]
    set want1 [expr {1e-8 * 254 / 1e-3}]
    set want255 [expr {1e-8 * (256 - 510) / 1e-3}]
    list [near [lindex $dnl 0] $want1 1e-9] [near [lindex $dnl end] $want255 1e-9] \
        [near [mapli::plot::max_abs $dnl] [dict get [mapli::meas::inl_figures $rows] dnl_lsb] 1e-12]
} -result {1 1 1}

test dnl-short "DNL of 255 INL values fails" -body {
    failure { mapli::plot::dnl_curve [lrepeat 255 0.0] }
} -match glob -result "*256 codes, got 255*"

test dnl-garbled "a value that is not a number fails" -body {
    failure { mapli::plot::dnl_curve [lreplace [lrepeat 256 0.0] 3 3 nan] }
} -match glob -result "*INL of code 3*"

test worst-both-orders "the worst corner is the larger, in either order" -body {
    list [mapli::plot::worst_key {tt 0.12 ss_cold 0.20}] [mapli::plot::worst_key {ss_cold 0.20 tt 0.12}] \
         [mapli::plot::worst_key {tt 0.30 ss_cold 0.20}] [mapli::plot::worst_key {ss_cold 0.20 tt 0.30}]
} -result {ss_cold ss_cold tt tt}

test worst-empty "nothing to choose from fails" -body {
    failure { mapli::plot::worst_key {} }
} -match glob -result "*nothing to choose*"

test max-abs "max |x| takes a negative value's size" -body {
    mapli::plot::max_abs {0.1 -0.3 0.2}
} -result 0.3

test corner-dirs "the folders of a bench, sorted; none fails" -body {
    foreach c {tt ss_cold ff_hot} { file mkdir [file join $tmp inl_corners $c] }
    file mkdir [file join $tmp inl_none]
    list [mapli::plot::corner_dirs [file join $tmp inl_corners]] \
        [failure { mapli::plot::corner_dirs [file join $tmp inl_none] }] \
        [failure { mapli::plot::corner_dirs [file join $tmp inl_absent] }]
} -match glob -result {{ff_hot ss_cold tt} {*no run folder*} {*inl_absent: missing folder*}}

# ---- offsets, their statistics and their histogram -------------------------------------------

proc sample_tree {name logs} {
    global tmp
    set dir [file join $tmp $name]
    set i 0
    foreach log $logs {
        incr i
        if {$log eq "-"} continue
        file mkdir [file join $dir tt_sample_$i]
        if {$log eq "nolog"} continue
        put [file join $dir tt_sample_$i run.log] "Circuit: sample $i\noffset_mv = $log\n"
    }
    return $dir
}

test log-figure "a figure among other lines, with and without spaces" -body {
    put [file join $tmp lf.log] "x = 1\noffset_mv=0.25\n"
    list [mapli::plot::log_figure [file join $cases offset_good.out] offset_mv] \
        [mapli::plot::log_figure [file join $tmp lf.log] offset_mv]
} -result {-1.25 0.25}

test log-figure-none "a log with no figure fails, naming the file" -body {
    failure { mapli::plot::log_figure [file join $cases offset_none.out] offset_mv }
} -match glob -result "*offset_none.out: 0 lines 'offset_mv = ...', expected 1"

test log-figure-two "a log with the figure twice fails" -body {
    failure { mapli::plot::log_figure [file join $cases offset_two.out] offset_mv }
} -match glob -result "*offset_two.out: 2 lines*"

test log-figure-garbled "a figure that is not a finite number fails, naming the line" -body {
    failure { mapli::plot::log_figure [file join $cases offset_garbled.out] offset_mv }
} -match glob -result "*offset_garbled.out:2: offset_mv: not a finite number*"

test log-figure-missing "a missing log fails, naming the file" -body {
    failure { mapli::plot::log_figure [file join $tmp absent.log] offset_mv }
} -match glob -result "*absent.log: missing file"

test offsets-order "samples in number order: 1, 2, ..., 10, not 1, 10, 2" -body {
    set dir [sample_tree s10 {1 2 3 4 5 6 7 8 9 10}]
    mapli::plot::sample_offsets $dir tt
} -result {1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0}

test offsets-gap "a sample missing from the numbering fails" -body {
    set dir [sample_tree sgap {0.1 0.2 - 0.4}]
    failure { mapli::plot::sample_offsets $dir tt }
} -match glob -result "*tt_sample_3 missing*"

test offsets-nolog "a sample folder without its run.log fails, naming it" -body {
    set dir [sample_tree snolog {0.1 nolog 0.3}]
    failure { mapli::plot::sample_offsets $dir tt }
} -match glob -result "*tt_sample_2/run.log: missing file"

test offsets-garbled "a sample's garbled figure fails" -body {
    set dir [sample_tree sgarbled {0.1 0.2x 0.3}]
    failure { mapli::plot::sample_offsets $dir tt }
} -match glob -result "*tt_sample_2/run.log:2: offset_mv: not a finite number*"

test offsets-none "no sample folder fails" -body {
    file mkdir [file join $tmp snone tt]
    failure { mapli::plot::sample_offsets [file join $tmp snone] tt }
} -match glob -result "*no folder tt_sample_N"

test offsets-badname "a sample folder with a bad number fails" -body {
    set dir [sample_tree sbad {0.1}]
    file mkdir [file join $dir tt_sample_x]
    failure { mapli::plot::sample_offsets $dir tt }
} -match glob -result "*tt_sample_x: not a sample folder name*"

test mean-sigma "mean and sample sigma (N - 1) of 1, 2, 3, 4" -body {
    lassign [mapli::plot::mean_sigma {1 2 3 4}] m s
    list $m [near $s [expr {sqrt(5.0 / 3.0)}] 1e-12]
} -result {2.5 1}

test mean-sigma-one "one value has no sigma" -body {
    failure { mapli::plot::mean_sigma {1.0} }
} -match glob -result "*need 2 or more values, got 1"

test hist-known "bins of 0.5: counts, a value on an edge goes up, empty bins kept" -body {
    mapli::plot::histogram {0.1 0.4 0.5 -0.1 -0.6 1.2 -1.9} 0.5
} -result {{-2.0 1} {-1.5 0} {-1.0 1} {-0.5 1} {0.0 2} {0.5 1} {1.0 1}}

test hist-edge-rounding {0.3 in bins of 0.1 goes to the bin from 0.3, though 0.3 / 0.1 < 3} -body {
    lindex [mapli::plot::histogram {0.3} 0.1] 0 0
} -match glob -result {0.30000000000000*}

test hist-total "the counts add up to the number of values" -body {
    set xs {}
    for {set i 0} {$i < 50} {incr i} { lappend xs [expr {sin($i) * 3.0}] }
    tcl::mathop::+ {*}[lmap b [mapli::plot::histogram $xs 0.5] {lindex $b 1}]
} -result 50

test hist-width "a bin width of 0 or below fails" -body {
    list [failure { mapli::plot::histogram {1 2} 0 }] [failure { mapli::plot::histogram {1 2} -0.5 }]
} -match glob -result {{*not positive*} {*not positive*}}

test hist-empty "no values fail" -body {
    failure { mapli::plot::histogram {} 0.5 }
} -match glob -result "*no values*"

test hist-garbled "a value that is not a number fails" -body {
    failure { mapli::plot::histogram {0.1 abc} 0.5 }
} -match glob -result "*value 2: not a finite number*"

# ---- what a run simulated ------------------------------------------------------------------

proc cells_dir {name case} {
    global tmp cases
    set d [file join $tmp $name]
    file mkdir $d
    file copy -force [file join $cases $case] [file join $d cells.spice]
    return $d
}

test source-extracted "Magic's extraction of mapli_amp" -body {
    mapli::plot::source_of [cells_dir cx cells_extracted.spice]
} -result "extracted amplifier"

test source-schematic "mapli_amp as its schematic" -body {
    mapli::plot::source_of [cells_dir cs cells_schematic.spice]
} -result "schematic"

test source-no-amp "a cells.spice without mapli_amp fails" -body {
    failure { mapli::plot::source_of [cells_dir cn cells_no_amp.spice] }
} -match glob -result "*cells.spice: defines no mapli_amp"

test source-missing "no cells.spice fails" -body {
    file mkdir [file join $tmp cm]
    failure { mapli::plot::source_of [file join $tmp cm] }
} -match glob -result "*cm/cells.spice: missing file"

# ---- loop gain, spectrum ---------------------------------------------------------------------

test bode-pole "T = 10 / (1 + j f / 10 Hz) at 10 Hz: 17.0 dB, -45 deg" -body {
    # 10 / (1 + j) = 5 - 5 j
    lassign [lindex [mapli::plot::bode {10.0} {5.0} {-5.0}] 0] f db ph
    list [near $db [expr {20 * log10(10 / sqrt(2))}] 1e-9] [near $ph -45 1e-9]
} -result {1 1}

test bode-unwrap "the phase runs on below -180 (three poles), not back to +180" -body {
    set fr {}; set re {}; set im {}
    foreach f {1 10 100 1000 1e4} {
        # T = 1000 / (1 + j f / 100)^3
        set a 1.0; set b [expr {$f / 100.0}]
        set r2 [expr {$a * $a - $b * $b}]; set i2 [expr {2 * $a * $b}]
        set r3 [expr {$r2 * $a - $i2 * $b}]; set i3 [expr {$r2 * $b + $i2 * $a}]
        set m [expr {$r3 * $r3 + $i3 * $i3}]
        lappend fr $f; lappend re [expr {1000 * $r3 / $m}]; lappend im [expr {-1000 * $i3 / $m}]
    }
    set ph [lmap r [mapli::plot::bode $fr $re $im] {lindex $r 2}]
    list [near [lindex $ph 2] -135 1e-9] [expr {[lindex $ph 3] < -200}] [expr {[lindex $ph 4] < -260}]
} -result {1 1 1}

test bode-columns "unequal columns fail" -body {
    failure { mapli::plot::bode {1 2} {1 2} {0} }
} -match glob -result "*equal, non-empty columns*"

test harmonics "harmonic h of M cycles is bin h M" -body {
    set spec {}
    for {set b 0} {$b <= 64} {incr b} { lappend spec [expr {-1.0 * $b}] }
    mapli::plot::harmonic_levels $spec 3 4
} -result {{2 6 -6.0} {3 9 -9.0} {4 12 -12.0}}

test harmonics-beyond "a harmonic beyond the spectrum fails" -body {
    failure { mapli::plot::harmonic_levels [lrepeat 20 0.0] 3 10 }
} -match glob -result "*harmonic 7: bin 21 beyond*"

# ---- the whole script on a synthetic run -------------------------------------------------------

# writes a run tree under DIR whose files agree with the figures in its logs
proc write_rows {path rows} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
}
proc cells {d} {
    global cases
    file mkdir $d
    file copy -force [file join $cases cells_extracted.spice] [file join $d cells.spice]
}
proc post {path d} {
    put $path [join [lmap {k v} $d {format "%s = %.6g" $k $v}] \n]\n
}
proc synthetic_run {dir} {
    # amp_ac: T = 1e4 / ((1 + j f / 100) (1 + j f / fp2))
    foreach c {20p 100p 150p} fp2 {5e6 3e6 2e6} {
        set d [file join $dir amp_ac tt_cload_${c}_vin_0.3]
        cells $d
        set rows {}
        for {set e 0} {$e <= 90} {incr e} {
            set f [expr {pow(10.0, $e / 10.0)}]
            set ar 1.0; set ai [expr {$f / 100.0}]
            set br 1.0; set bi [expr {$f / $fp2}]
            set dr [expr {$ar * $br - $ai * $bi}]; set di [expr {$ar * $bi + $ai * $br}]
            set m [expr {$dr * $dr + $di * $di}]
            lappend rows [list $f [expr {1e4 * $dr / $m}] $f [expr {-1e4 * $di / $m}]]
        }
        write_rows [file join $d loop.txt] $rows
        post [file join $d post.log] [mapli::meas::loop_file [file join $d loop.txt]]
    }
    # dac_settle: exponential steps at 1 and 6 us, V4 kicked out of its window at each edge; tt
    # and ss_hot at 100 pF (ss_hot the slower), and tt at 150 pF, slower still, which the worst
    # corner's plot (100 pF runs only) must leave out
    foreach {run tr tf} {tt 1e-7 1.2e-7 ss_hot 1.5e-7 1.8e-7 tt_cload_150p 3e-7 3e-7} {
        set d [file join $dir dac_settle $run]
        cells $d
        set ro {}; set r4 {}
        for {set i 0} {$i <= 1100} {incr i} {
            set t [expr {$i * 1e-8}]
            if {$t < 1e-6} { set v 0.15 } elseif {$t < 6e-6} {
                set v [expr {0.45 - 0.3 * exp(-($t - 1e-6) / $tr)}]
            } else { set v [expr {0.15 + 0.3 * exp(-($t - 6e-6) / $tf)}] }
            set te [expr {$t > 6e-6 + 1e-12 ? 6e-6 : 1e-6}]
            set v4 [expr {$t <= 1e-6 + 1e-12 ? 0.6 : 0.6 + 0.3 * exp(-($t - $te) / 1e-7)}]
            lappend ro [list $t $v]; lappend r4 [list $t $v4]
        }
        write_rows [file join $d settle.txt] $ro
        write_rows [file join $d v4.txt] $r4
        put [file join $d settle_edges.txt] "edge 1e-6 6e-6\nedge 6e-6 11e-6\n"
        put [file join $d v4_window.txt] "window 0.3888 0.8328\n"
        lassign [mapli::meas::read_vectors [file join $d settle.txt] 1] t v
        set edges {{1e-6 6e-6} {6e-6 11e-6}}
        set fig [mapli::meas::settle_figures $t $v $edges 0.59e-3]
        lassign [mapli::meas::read_vectors [file join $d v4.txt] 1] t4 v4
        dict set fig v4_out_us [mapli::meas::v4_out_us $t4 $v4 $edges 0.3888 0.8328]
        post [file join $d post.log] $fig
    }
    # dac_inl: bows of two sizes
    foreach c {tt ss_cold} a {1e-8 -2e-8} {
        set d [file join $dir dac_inl $c]
        cells $d
        write_rows [file join $d inl.txt] [bow_rows $a]
        # ss_cold's figures in command.log, as the command bench dac_inl prints them
        post [file join $d [expr {$c eq "ss_cold" ? "command.log" : "post.log"}]] \
            [mapli::meas::inl_figures [bow_rows $a]]
    }
    # amp_offset: five samples
    set i 0
    foreach x {-1.0 0.2 0.3 0.4 1.5} {
        set d [file join $dir amp_offset tt_sample_[incr i]]
        cells $d
        put [file join $d run.log] "offset_mv = $x\n"
    }
    # bias_startup: the current rises after the 1 us ramp
    foreach c {tt ss_cold} iref {10e-6 7.5e-6} {
        set d [file join $dir bias_startup ${c}_tramp_1u]
        cells $d
        put [file join $d startup_ref.txt] "$iref\n"
        put [file join $d startup_ramp.txt] "1e-6\n"
        set rows {}
        for {set i 0} {$i <= 1550} {incr i} {
            set t [expr {$i * 2e-8}]
            lappend rows [list $t [expr {$t < 1e-6 ? 0.0 : $iref * (1 - exp(-($t - 1e-6) / 3e-7))}]]
        }
        write_rows [file join $d startup.txt] $rows
        set fig [::startup::figures $d]
        post [file join $d post.log] [list start_us [dict get $fig start_us]]
    }
    # model: a 10 kHz sine with a third harmonic at -43.5 dBc
    set d [file join $dir model tt]
    cells $d
    set rows {}
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i <= 8240} {incr i} {
        set t [expr {$i * 5e-7}]
        set p [expr {2 * $pi * 1e4 * ($t - 20e-6)}]
        lappend rows [list $t [expr {0.3 + 0.15 * sin($p) + 1e-3 * sin(3 * $p)}]]
    }
    write_rows [file join $d model_sine sine.txt] $rows
    put [file join $d model_sine tstop.txt] "0.00412\n"
    source [file join $::root scripts thd.tcl]
    lassign [mapli::thd::read_wave [file join $d model_sine sine.txt]] t v
    put [file join $d command.log] [format "thd_dbc = %.6g\n" [mapli::thd::thd_dbc $t $v 20e-6 1e4 41]]
}

# runs plots.tcl on a copy of the synthetic run, after BREAK (a script given the copy's folder
# as $r); returns {exit-status message-or-output plots-written}
set run0 [file join $tmp run0]
synthetic_run $run0
proc plots_on {name {break {}}} {
    global tmp run0 root
    set r [file join $tmp $name]
    file delete -force $r
    file copy $run0 $r
    apply [list r $break] $r
    set out [file join $tmp $name.img]
    file delete -force $out
    set st [catch {exec [info nameofexecutable] [file join $root scripts plots.tcl] -out $out \
                       -label "synthetic run" $r 2>@1} msg]
    list $st $msg [lsort [lmap f [glob -nocomplain -directory $out *.png] {file tail $f}]]
}

test script-draws "every plot is drawn from a whole run" -body {
    lassign [plots_on good] st msg pngs
    set ::good_out $msg
    list $st $pngs
} -result {0 {inl_dnl.png loop_tt.png offset_tt.png settle_error.png settle_tt.png startup.png thd_model_tt.png}}

# the figures the script printed for the synthetic run, against the closed forms: INL a 127 128
# / LSB, DNL a 254 / LSB; start-up at the last 20 ns sample outside 2 %, 1 us + 0.3 us ln 50
test script-figures "INL of both bows, the worst marked; offset mean and sigma; start-up; THD" -body {
    set out $::good_out
    list [string match "*dac_inl (extracted amplifier): tt max |INL| 0.163 LSB, max |DNL| 0.003 LSB;\
            ss_cold (worst corner) max |INL| 0.325 LSB, max |DNL| 0.005 LSB*" $out] \
        [string match "*5 mismatch samples: mean 0.28 mV, sigma 0.89 mV*" $out] \
        [string match "*tt: Iref 10.00 uA, within 2 % 1.16 us after the ramp*" $out] \
        [string match "*THD -43.5 dBc*H3 -43.5 dBc*" $out] \
        [string match "*settle_error.png*: tt 0.75 us, ss_hot (worst corner) 1.12 us*" $out]
} -result {1 1 1 1 1}

test script-tt-worst "tt the worst INL corner: tt alone is drawn" -body {
    lassign [plots_on ttworst {
        set d [file join $r dac_inl ss_cold]
        write_rows [file join $d inl.txt] [bow_rows 1e-9]
        post [file join $d post.log] [mapli::meas::inl_figures [bow_rows 1e-9]]
    }] st msg pngs
    list $st [lsearch -inline $pngs inl_dnl.png] \
        [string match "*dac_inl (extracted amplifier): tt (worst corner) max |INL| 0.163 LSB,*" $msg] \
        [string match "*ss_cold*" [lindex [regexp -inline -line {^.*inl_dnl.png.*$} $msg] 0]]
} -result {0 inl_dnl.png 1 0}

test script-missing-file "a missing file fails, names it, and draws nothing" -body {
    lassign [plots_on missing { file delete [file join $r dac_inl ss_cold inl.txt] }] st msg pngs
    list $st [string match "*dac_inl/ss_cold/inl.txt: missing file*" $msg] $pngs
} -result {1 1 {}}

test script-garbled-line "a garbled line fails and names the file and line" -body {
    lassign [plots_on garbled {
        set f [file join $r dac_settle tt v4.txt]
        set fh [open $f a]; puts $fh "1.2e-5 0.6 extra"; close $fh
    }] st msg pngs
    list $st [string match "*dac_settle/tt/v4.txt:1102: expected 2 columns*" $msg] $pngs
} -result {1 1 {}}

test script-disagrees "a figure that disagrees with the run's log fails" -body {
    lassign [plots_on disagree {
        put [file join $r dac_inl tt post.log] "inl_lsb = 0.5\ndnl_lsb = 0.01\n"
    }] st msg pngs
    list $st [string match "*dac_inl/tt/post.log: inl_lsb: the plotted data gives*" $msg] $pngs
} -result {1 1 {}}

test script-no-model "a run without the model bench's sine fails, naming the file" -body {
    lassign [plots_on nomodel { file delete [file join $r model tt model_sine sine.txt] }] st msg pngs
    list $st [string match "*model/tt/model_sine/sine.txt: missing file*" $msg] $pngs
} -result {1 1 {}}

test script-sample-missing "an offset sample without its log fails" -body {
    lassign [plots_on nosample { file delete [file join $r amp_offset tt_sample_3 run.log] }] st msg pngs
    list $st [string match "*tt_sample_3/run.log: missing file*" $msg] $pngs
} -result {1 1 {}}

test script-no-gnuplot "without gnuplot on the PATH the script fails" -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $tmp nobin]
    try {
        lassign [plots_on nognuplot] st msg pngs
    } finally {
        set ::env(PATH) $path
    }
    list $st [string match "*gnuplot*" $msg] $pngs
} -result {1 1 {}}

# ---- settling error against time ------------------------------------------------------------

# a step at 1 us from V0 to V1 settling as exp(-(t - 1 us) / 0.1 us), sampled every 10 ns to 4 us
proc step_wave {v0 v1} {
    set t {}; set v {}
    for {set i 0} {$i <= 400} {incr i} {
        set x [expr {$i * 1e-8}]
        lappend t $x
        lappend v [expr {$x < 1e-6 ? $v0 : $v1 + ($v0 - $v1) * exp(-($x - 1e-6) / 1e-7)}]
    }
    list $t $v
}

proc error_at {rows us} {
    foreach r $rows { if {abs([lindex $r 0] - $us) < 1e-6} { return [lindex $r 1] } }
    error "no row at $us us"
}

test settle-error-known "a 0.3 V step, tau 0.1 us: 300 mV at the edge, 300 e^-5 mV at 0.5 us" -body {
    lassign [step_wave 0.15 0.45] t v
    set rows [mapli::plot::settle_error $t $v 1e-6 4e-6 1e-3]
    list [near [error_at $rows 0] 300 0.01] [near [error_at $rows 0.5] [expr {300 * exp(-5)}] 0.01] \
        [near [error_at $rows 3.0] 1e-3 1e-9]
} -result {1 1 1}

test settle-error-falling "the falling step gives the same sizes (the error's sign dropped)" -body {
    lassign [step_wave 0.45 0.15] t v
    set rows [mapli::plot::settle_error $t $v 1e-6 4e-6 1e-3]
    list [near [error_at $rows 0] 300 0.01] [near [error_at $rows 0.5] [expr {300 * exp(-5)}] 0.01]
} -result {1 1}

test settle-error-floor "a zero or negative floor fails" -body {
    lassign [step_wave 0.15 0.45] t v
    failure { mapli::plot::settle_error $t $v 1e-6 4e-6 0 }
} -match glob -result {*floor must be positive*}

test settle-error-window "a window beyond the data fails; no step fails" -body {
    lassign [step_wave 0.15 0.45] t v
    lassign [step_wave 0.3 0.3] t2 v2
    list [failure { mapli::plot::settle_error $t $v 1e-6 5e-6 1e-3 }] \
        [failure { mapli::plot::settle_error $t2 $v2 1e-6 4e-6 1e-3 }]
} -match glob -result {{*not inside the data*} {*no step*}}

test step-dir-both "a rising and a falling step each named by its own sign; no step fails" -body {
    lassign [step_wave 0.15 0.45] t v
    lassign [step_wave 0.45 0.15] t2 v2
    lassign [step_wave 0.3 0.3] t3 v3
    list [mapli::plot::step_dir $t $v 1e-6 4e-6] [mapli::plot::step_dir $t2 $v2 1e-6 4e-6] \
        [failure { mapli::plot::step_dir $t3 $v3 1e-6 4e-6 }]
} -match glob -result {rise fall {*no step*}}

test worst-settle-both-orders "the slower run, in either order; a garbled log fails" -body {
    put [file join $tmp settle a post.log] "settle_us = 1.2\nv4_out_us = 0.3\n"
    put [file join $tmp settle b post.log] "settle_us = 0.9\n"
    put [file join $tmp settle c post.log] "settle_us = slow\n"
    set d [file join $tmp settle]
    list [mapli::plot::worst_settle $d {a b}] [mapli::plot::worst_settle $d {b a}] \
        [failure { mapli::plot::worst_settle $d {a c} }] [failure { mapli::plot::worst_settle $d {} }]
} -match glob -result {{a 1.2} {a 1.2} {*settle_us*} {*no run folder*}}

file delete -force $tmp
cleanupTests
