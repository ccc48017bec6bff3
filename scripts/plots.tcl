# Datasheet plots

source [file join [file dirname [file normalize [info script]]] plot_data.tcl]
source [file join [file dirname [file normalize [info script]]] thd.tcl]

namespace eval mapli::plots {
    # the model's sine as scripts/model.tcl draws it (checked against the run's tstop.txt)
    variable sine_m 41
    variable sine_n 4096
    variable sine_f0 10e3
    variable sine_lead 20e-6
    # the offset histogram's bin (mV)
    variable bin_mv 0.5
    # dac_settle's tolerance, as signoff/mapli.toml's post line (half an LSB)
    variable settle_tol 0.59e-3
}

# agree FIG PRINTED WHAT: error unless FIG, recomputed from the plotted data, matches the figure
# the run PRINTED in its post.log or command.log (6 significant digits).
proc mapli::plots::agree {fig printed what} {
    if {abs($fig - $printed) > 2e-5 * max(abs($printed), 1e-3)} {
        error "$what: the plotted data gives $fig, the run printed $printed"
    }
}

# q TEXT: TEXT as a gnuplot string (double quotes; a newline in TEXT starts a new line).
proc mapli::plots::q {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# write PATH ROWS: a data file of ROWS (lists of numbers) for gnuplot.
proc mapli::plots::write {path rows} {
    set fh [open $path w]
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
}

# draw NAME HEIGHT SUMMARY SCRIPT: gnuplot draws NAME, 640 x HEIGHT pixels, from SCRIPT into the
# temporary folder (main moves the PNGs into OUTDIR once every plot is drawn). An exit status
# other than 0, any message on stderr, or no PNG is an error.
proc mapli::plots::draw {name height summary script} {
    variable tmp
    set png [file join $tmp $name]
    set gp [file join $tmp [file rootname $name].gp]
    set fh [open $gp w]
    puts $fh "set terminal pngcairo noenhanced size 640,$height font ',9'"
    puts $fh "set output '$png'\n$script\nset output"
    close $fh
    if {[catch {exec gnuplot $gp} msg]} {
        error "gnuplot on $name: $msg"
    }
    if {![file isfile $png] || [file size $png] < 1000} { error "gnuplot drew no $name" }
    set fh [open $png rb]
    set sig [read $fh 8]
    close $fh
    if {$sig ne "\x89PNG\r\n\x1a\n"} { error "gnuplot's $name is not a PNG" }
    lappend ::drawn [list $png $summary]
}

# sources DIRS: what the runs in DIRS simulated, one phrase, or an error if they differ.
proc mapli::plots::sources {dirs} {
    set s [lsort -unique [lmap d $dirs {mapli::plot::source_of $d}]]
    if {[llength $s] != 1} {
        error "the runs of one plot differ: [join $s { and }] ([join $dirs {, }])"
    }
    return [lindex $s 0]
}

# ---- loop gain at 20, 100 and 150 pF ---------------------------------------------------------
proc mapli::plots::loop {rundir label} {
    variable tmp
    set dirs {}
    foreach c {20p 100p 150p} {
        set d [file join $rundir amp_ac tt_cload_${c}_vin_0.3]
        set p [file join $d loop.txt]
        lassign [mapli::meas::read_vectors $p 2] fr re im
        set lf [mapli::meas::loop_file $p]
        foreach k {pm_deg ugbw_mhz} {
            agree [dict get $lf $k] [mapli::plot::log_figure [file join $d post.log] $k] "$d: $k"
        }
        write $tmp/loop_$c.dat [mapli::plot::bode $fr $re $im]
        set key($c) [format "%s pF: phase margin %.1f deg at %.2f MHz" [string trimright $c p] \
            [dict get $lf pm_deg] [dict get $lf ugbw_mhz]]
        lappend dirs $d
    }
    set src [sources $dirs]
    set title "amp_ac, tt, vin 0.3 V, load || 25 kOhm: loop gain T ($src)\nrun: $label"
    set mag {}; set ph {}
    foreach c {20p 100p 150p} {
        lappend mag "'$tmp/loop_$c.dat' u 1:2 w l lw 2 t [q $key($c)]"
        lappend ph "'$tmp/loop_$c.dat' u 1:3 w l lw 2 t '[string trimright $c p] pF'"
    }
    set sum [join [lmap c {20p 100p 150p} {set key($c)}] {; }]
    draw loop_tt.png 440 "amp_ac, tt, vin 0.3 V ($src): $sum" \
        "set multiplot layout 2,1 title [q $title]
set logscale x; set grid; set format x '%.0s%cHz'; set lmargin 9; set xrange \[1:1e9\]
set ylabel '|T| (dB)'; set yrange \[-60:110\]; set ytics 20; set key bottom left Left reverse
plot [join $mag {, }]
set ylabel 'phase (deg)'; set xlabel 'frequency'; set yrange \[-315:15\]; set ytics 45
plot [join $ph {, }], -180 w l lc rgb 'gray50' dt 2 notitle
unset multiplot"
}

# ---- full-scale steps, V4 and its window ----------------------------------------------------
proc mapli::plots::settle {rundir label} {
    variable tmp; variable settle_tol
    set d [file join $rundir dac_settle tt]
    lassign [mapli::meas::read_vectors [file join $d settle.txt] 1] t v
    lassign [mapli::meas::read_vectors [file join $d v4.txt] 1] t4 v4
    lassign [mapli::meas::read_window [file join $d v4_window.txt]] lo hi
    set edges [mapli::meas::read_edges [file join $d settle_edges.txt]]
    set fig [mapli::meas::settle_figures $t $v $edges $settle_tol]
    set v4out [mapli::meas::v4_out_us $t4 $v4 $edges $lo $hi]
    set post [file join $d post.log]
    foreach k {settle_rise_us settle_fall_us} {
        agree [dict get $fig $k] [mapli::plot::log_figure $post $k] "$post: $k"
    }
    agree $v4out [mapli::plot::log_figure $post v4_out_us] "$post: v4_out_us"
    write $tmp/out.dat [lmap x $t y $v {list [expr {$x * 1e6}] $y}]
    write $tmp/v4.dat [lmap x $t4 y $v4 {list [expr {$x * 1e6}] $y}]
    set ks [format "OUT: settled to 0.59 mV %.2f us (rise), %.2f us (fall) after the edge" \
        [dict get $fig settle_rise_us] [dict get $fig settle_fall_us]]
    set k4 [format "V4 (right axis): back in its window %.2f us after the edge" $v4out]
    set kw [format "V4 window %.3f-%.3f V" $lo $hi]
    set title "dac_settle, tt, 100 pF || 25 kOhm ([mapli::plot::source_of $d]):\
        code 0 -> 255 at 1 us, 255 -> 0 at 6 us\nrun: $label"
    draw settle_tt.png 400 "dac_settle, tt, 100 pF ([mapli::plot::source_of $d]): $ks; $k4" \
        "set title [q $title]
set xlabel 'time (us)'; set ylabel 'OUT (V)'; set y2label 'V4 (V)'; set grid
set xrange \[0:11\]; set yrange \[0.1:0.6\]; set ytics 0.05 nomirror; set y2tics 0.1
set y2range \[0:[expr {max(1.1, 1.05 * [tcl::mathfunc::max {*}$v4])}]\]
set key top right font ',8'
plot '$tmp/out.dat' u 1:2 w l lw 2 t [q $ks], '$tmp/v4.dat' u 1:2 axes x1y2 w l lw 1 t [q $k4], \
  $lo axes x1y2 w l dt 2 lc rgb 'gray40' t [q $kw], $hi axes x1y2 w l dt 2 lc rgb 'gray40' notitle"
}

# ---- settling error against time, log scale, at tt and the worst corner (100 pF) ---------------
proc mapli::plots::settle_error {rundir label} {
    variable tmp; variable settle_tol
    set base [file join $rundir dac_settle]
    # the 100 pF runs: a folder a corner, named after it (the other loads carry _cload_)
    set names [lsearch -all -inline -not [mapli::plot::corner_dirs $base] *_cload_*]
    if {[lsearch $names tt] < 0} { error "$base: no tt run at 100 pF" }
    lassign [mapli::plot::worst_settle $base $names] worst worst_us
    set runs [expr {$worst eq "tt" ? {tt} : [list tt $worst]}]
    set plots {}; set parts {}
    foreach c $runs {
        set d [file join $base $c]
        lassign [mapli::meas::read_vectors [file join $d settle.txt] 1] t v
        set edges [mapli::meas::read_edges [file join $d settle_edges.txt]]
        set fig [mapli::meas::settle_figures $t $v $edges $settle_tol]
        agree [dict get $fig settle_us] [mapli::plot::log_figure [file join $d post.log] settle_us] \
            "[file join $d post.log]: settle_us"
        set tag [expr {$c eq $worst && $c ne "tt" ? "$c (worst corner)" : $c}]
        foreach e $edges {
            lassign $e te tn
            # the curve's direction from its own step, not from the edges' order
            set dir [mapli::plot::step_dir $t $v $te $tn]
            set dash [expr {$dir eq "rise" ? 1 : 2}]
            write $tmp/err_${c}_$dir.dat [mapli::plot::settle_error $t $v $te $tn 1e-3]
            set key [format "%s, %s: %.2f us" $tag $dir [dict get $fig settle_${dir}_us]]
            lappend plots "'$tmp/err_${c}_$dir.dat' u 1:2 w l lw [expr {$c eq "tt" ? 2 : 1}] dt $dash t [q $key]"
        }
        lappend parts [format "%s %.2f us" $tag [dict get $fig settle_us]]
    }
    set summary "dac_settle 100 pF ([mapli::plot::source_of [file join $base tt]]): [join $parts {, }]"
    set title "dac_settle, 100 pF || 25 kOhm ([mapli::plot::source_of [file join $base tt]]):\
        |OUT - final| after each edge\nrun: $label"
    draw settle_error.png 400 $summary "set title [q $title]
set xlabel 'time after the clock edge (us)'; set ylabel '|OUT - final| (mV)'; set grid
set logscale y; set format y '%g'; set xrange \[0:3\]; set yrange \[1e-3:500\]
set key top right font ',8'
plot [join $plots {, }], [expr {$settle_tol * 1e3}] w l dt 3 lc rgb 'gray40' t 'half an LSB, 0.59 mV'"
}

# ---- INL and DNL at tt and at the worst corner -----------------------------------------------
proc mapli::plots::inl {rundir label} {
    variable tmp
    set base [file join $rundir dac_inl]
    set worst {}
    foreach c [mapli::plot::corner_dirs $base] {
        set d [file join $base $c]
        set inl($c) [mapli::plot::inl_curve [mapli::meas::read_rows [file join $d inl.txt] 2]]
        set dnl($c) [mapli::plot::dnl_curve $inl($c)]
        # dac_inl is a command bench (scripts/dac_inl.tcl): its figures are in command.log;
        # post.log where a deck's post script printed them
        set post [file join $d post.log]
        if {![file isfile $post]} { set post [file join $d command.log] }
        set mi($c) [mapli::plot::max_abs $inl($c)]
        set md($c) [mapli::plot::max_abs $dnl($c)]
        agree $mi($c) [mapli::plot::log_figure $post inl_lsb] "$post: inl_lsb"
        agree $md($c) [mapli::plot::log_figure $post dnl_lsb] "$post: dnl_lsb"
        dict set worst $c $mi($c)
    }
    if {![info exists inl(tt)]} { error "[file join $base tt]: missing folder" }
    set w [mapli::plot::worst_key $worst]
    set shown [expr {$w eq "tt" ? {tt} : [list tt $w]}]
    set pi {}; set pd {}; set sum {}
    foreach c $shown color [lrange {#0060a0 #c03020} 0 [llength $shown]-1] {
        set rows {}
        for {set k 0} {$k < 256} {incr k} {
            set dk [if {$k > 0} { lindex $dnl($c) $k-1 } else { string cat NaN }]
            lappend rows [list $k [lindex $inl($c) $k] $dk]
        }
        write $tmp/inl_$c.dat $rows
        set what [expr {$c eq $w ? "$c (worst corner)" : $c}]
        lappend sum [format {%s max |INL| %.3f LSB, max |DNL| %.3f LSB} $what $mi($c) $md($c)]
        set ki [format {%s: max |INL| %.3f LSB} $what $mi($c)]
        set kd [format {%s: max |DNL| %.3f LSB} $c $md($c)]
        lappend pi "'$tmp/inl_$c.dat' u 1:2 w l lw 2 lc rgb '$color' t [q $ki]"
        lappend pd "'$tmp/inl_$c.dat' u 1:3 w l lw 1 lc rgb '$color' t [q $kd]"
    }
    set src [sources [lmap c $shown {file join $base $c}]]
    set title "dac_inl, [join $shown { and }] ($src): endpoint INL and DNL, all 256 codes"
    append title "\nrun: $label"
    draw inl_dnl.png 440 "dac_inl ($src): [join $sum {; }]" \
        "set multiplot layout 2,1 title [q $title]
set grid; set xrange \[0:255\]; set xtics 32; set lmargin 9
set ylabel 'INL (LSB)'; set key bottom left Left reverse
plot [join $pi {, }]
set ylabel 'DNL (LSB)'; set xlabel 'code'; set key top left Left reverse
plot [join $pd {, }]
unset multiplot"
}

# ---- offset histogram over the mismatch samples ----------------------------------------------
proc mapli::plots::offset {rundir label} {
    variable tmp; variable bin_mv
    set base [file join $rundir amp_offset]
    set xs [mapli::plot::sample_offsets $base tt]
    set n [llength $xs]
    lassign [mapli::plot::mean_sigma $xs] mean sigma
    set rows {}
    set top 0
    foreach b [mapli::plot::histogram $xs $bin_mv] {
        lassign $b lo count
        lappend rows [list [expr {$lo + 0.5 * $bin_mv}] $count]
        set top [expr {max($top, $count)}]
    }
    write $tmp/hist.dat $rows
    set src [sources [lmap i [lsearch -all $xs *] {file join $base tt_sample_[expr {$i + 1}]}]]
    # x from -lim to lim: 4 sigma, or every sample with half a mV to spare
    set lim [expr {max(4.0 * $sigma, 0.5 + [mapli::plot::max_abs $xs])}]
    # the normal density with the samples' mean and sigma, scaled to counts a bin
    set scale [expr {$n * $bin_mv / ($sigma * sqrt(2.0 * acos(-1.0)))}]
    set kn [format {normal, mean %.2f mV, sigma %.2f mV} $mean $sigma]
    set title [format "amp_offset, tt (%s), %d mismatch samples: mean %.2f mV, sigma %.2f mV" \
        $src $n $mean $sigma]
    append title "\nrun: $label"
    draw offset_tt.png 400 [lindex [split $title \n] 0] "set title [q $title]
set xlabel 'offset OUT - INP (mV), bins of $bin_mv mV'; set ylabel 'samples'; set grid
set xrange \[-$lim:$lim\]; set yrange \[0:[expr {$top + 2}]\]; set style fill solid 0.5 border -1
set boxwidth $bin_mv; set samples 400; set key top left Left reverse
plot '$tmp/hist.dat' u 1:2 w boxes lc rgb '#4070a0' t [q "$n samples"], \
  $scale * exp(-0.5 * ((x - $mean) / $sigma)**2) w l lw 2 lc rgb '#c03020' t [q $kn]"
}

# ---- bias start-up at tt and ss_cold ----------------------------------------------------------
proc mapli::plots::startup {rundir label} {
    variable tmp
    set plot {}; set sum {}; set irefs {}
    set dirs {}
    set tramp {}
    foreach c {tt ss_cold} color {#0060a0 #c03020} {
        set d [file join $rundir bias_startup ${c}_tramp_1u]
        set fig [::startup::figures $d]
        set post [file join $d post.log]
        agree [dict get $fig start_us] [mapli::plot::log_figure $post start_us] "$post: start_us"
        lappend tramp [mapli::plot::read_number [file join $d startup_ramp.txt]]
        set rows {}
        foreach {t i} [::startup::read_waveform [file join $d startup.txt]] {
            lappend rows [list [expr {$t * 1e6}] [expr {$i * 1e6}]]
        }
        write $tmp/start_$c.dat $rows
        set iref [dict get $fig iref_ua]
        lappend irefs $iref
        foreach r $rows {
            lassign $r t i
            if {$i < -1 && (![info exists low] || $i < [lindex $low 1])} { set low [list $c $i $t] }
        }
        set k [format {%s: Iref %.2f uA, within 2 %% %.2f us after the ramp} $c $iref \
            [dict get $fig start_us]]
        lappend sum $k
        lappend plot "'$tmp/start_$c.dat' u 1:2 w l lw 2 lc rgb '$color' t [q $k]"
        foreach f {0.98 1.02} {
            lappend plot "[expr {$f * $iref}] w l lc rgb '$color' dt 2 notitle"
        }
        lappend dirs $d
    }
    set tr [lsort -unique -real $tramp]
    if {[llength $tr] != 1} { error "bias_startup: the runs' ramps differ: $tramp s" }
    set tr [expr {$tr * 1e6}]
    set span [expr {$tr + 10}]
    # the scale runs from -1 uA: a lower current (the first time step's) is named
    set offscale ""
    if {[info exists low]} {
        lassign $low c i t
        set offscale "set label 2 [q [format {off scale: %s %.1f uA at %.3g us} $c $i $t]]\
            at graph 0.98, graph 0.2 right font ',8'"
    }
    set title "bias_startup, tt and ss_cold ([sources $dirs]): bias cell supply current,\
        supply 0 -> VDD in [format %g $tr] us\nrun: $label"
    draw startup.png 400 "bias_startup, 1 us ramp ([sources $dirs]): [join $sum {; }]" \
        "set title [q $title]
set xlabel 'time (us), the first [format %g $span] us of the run; dashed: Iref +-2 %'
set ylabel 'current (uA)'; set grid
set xrange \[0:$span\]; set yrange \[-1:[expr {1.35 * [tcl::mathfunc::max {*}$irefs]}]\]
$offscale
set arrow 1 from $tr, graph 0 to $tr, graph 1 nohead dt 3 lc rgb 'gray30'
set label 1 'ramp ends' at $tr, graph 0.94 left offset 0.5,0
set key bottom right
plot [join $plot {, }]"
}

# ---- the model's sine: spectrum and THD --------------------------------------------------------
proc mapli::plots::thd {modeldir label} {
    variable tmp; variable sine_m; variable sine_n; variable sine_f0; variable sine_lead
    set d [file join $modeldir tt]
    set sd [file join $d model_sine]
    set path [file join $sd sine.txt]
    set tstop [mapli::plot::read_number [file join $sd tstop.txt]]
    set want [expr {$sine_lead + double($sine_m) / $sine_f0}]
    if {abs($tstop - $want) > 1e-9 * $want} {
        error "[file join $sd tstop.txt]: stop time $tstop s, not the $want s of $sine_m cycles\
               of [expr {$sine_f0 / 1e3}] kHz after the lead-in (scripts/model.tcl's sine?)"
    }
    lassign [mapli::thd::read_wave $path] t v
    if {[catch {
        set spec [mapli::thd::spectrum_dbc $t $v $sine_lead $sine_f0 $sine_m]
        set thd [mapli::thd::thd_dbc $t $v $sine_lead $sine_f0 $sine_m]
    } msg]} {
        error "$path: $msg"
    }
    set log [file join $d command.log]
    agree $thd [mapli::plot::log_figure $log thd_dbc] "$log: thd_dbc"
    set df [expr {$sine_f0 / $sine_m}]
    set rows {}
    set b 0
    foreach x $spec {
        if {$b > 0} { lappend rows [list [expr {$b * $df}] [expr {max($x, -200.0)}]] }
        incr b
    }
    write $tmp/spec.dat $rows
    set rows {}; set sum {}
    foreach h [mapli::plot::harmonic_levels $spec $sine_m 10] {
        lassign $h i bin db
        lappend rows [list [expr {$bin * $df}] $db $i]
        lappend sum [format "H%d %.1f dBc" $i $db]
    }
    write $tmp/harm.dat $rows
    set rate [expr {$sine_f0 * $sine_n / $sine_m / 1e3}]
    set title [format "model bench, tt, Verilog-A model: %g kHz full-scale sine, THD %.1f dBc\
        (harmonics 2-10)\nmodel fitted to the %s; run: %s" [expr {$sine_f0 / 1e3}] $thd \
        [mapli::plot::source_of $d] $label]
    draw thd_model_tt.png 400 "[lindex [split $title \n] 0]; [join $sum {, }]" \
        "set title [q $title]
set xlabel 'frequency; $sine_m cycles in $sine_n codes at [format %.0f $rate] kS/s,\
  100 pF || 25 kOhm'
set ylabel 'dBc'; set grid; set logscale x; set format x '%.0s%cHz'
set xrange \[$df:*\]; set yrange \[-180:10\]; set ytics 20; set key top right
plot '$tmp/spec.dat' u 1:2 w l lw 1 lc rgb '#4070a0' t [q "spectrum, [format %.0f $df] Hz bins"],\
  '$tmp/harm.dat' u 1:2 w p pt 7 ps 0.8 lc rgb '#c03020' t 'harmonics 2-10', \
  '$tmp/harm.dat' u 1:2:3 w labels offset 0,0.8 font ',8' notitle"
}

proc mapli::plots::main {argv} {
    variable tmp
    set rundir build/signoff/mapli/spec
    set out doc/img
    set modeldir {}; set label {}; set mlabel {}
    set pos {}
    set usage "usage: plots.tcl ?-model MODELDIR? ?-out OUTDIR? ?-label TEXT?\
        ?-modellabel TEXT? ?RUNDIR?"
    while {[llength $argv]} {
        set argv [lassign $argv a]
        if {[string match -* $a] && ![llength $argv]} { error "$a needs a value; $usage" }
        switch -- $a {
            -model      { set argv [lassign $argv modeldir] }
            -out        { set argv [lassign $argv out] }
            -label      { set argv [lassign $argv label] }
            -modellabel { set argv [lassign $argv mlabel] }
            default {
                if {[string match -* $a]} { error "unknown option $a; $usage" }
                lappend pos $a
            }
        }
    }
    if {[llength $pos] > 1} { error $usage }
    if {[llength $pos]} { set rundir [lindex $pos 0] }
    if {$modeldir eq ""} { set modeldir [file join $rundir model] }
    if {$label eq ""} { set label $rundir }
    if {$mlabel eq ""} { set mlabel $modeldir }
    if {![file isdirectory $rundir]} { error "$rundir: missing folder" }
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set tmp [file join $base mapli_plots_[pid]]
    file delete -force $tmp
    file mkdir $tmp
    try {
        loop $rundir $label
        settle $rundir $label
        settle_error $rundir $label
        inl $rundir $label
        offset $rundir $label
        startup $rundir $label
        thd $modeldir $mlabel
        file mkdir $out
        foreach d $::drawn {
            lassign $d png summary
            file rename -force $png [file join $out [file tail $png]]
            lappend ::written [list [file join $out [file tail $png]] $summary]
        }
    } finally {
        file delete -force $tmp
    }
}

set ::drawn {}
set ::written {}
if {[catch {mapli::plots::main $argv} msg]} {
    puts stderr "plots: error: $msg"
    puts stderr "plots: [llength $::written] plot(s) written"
    exit 1
}
foreach w $::written {
    lassign $w f summary
    puts "wrote $f ([file size $f] bytes): $summary"
}
