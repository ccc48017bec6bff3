# Model bench

set here [file dirname [file normalize [info script]]]
source [file join $here model_fit.tcl]
source [file join $here thd.tcl]

namespace eval mapli::model {
    variable root [file dirname $::here]
    # the sine: M cycles of F0 in N codes (M, N coprime), after a lead-in of TLEAD
    variable sine_m 41
    variable sine_n 4096
    variable sine_f0 10e3
    variable sine_lead 20e-6
    # half an LSB, the settling row's tolerance
    variable tol 0.59e-3
}

proc mapli::model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

# deck SRC DEST INSERT ?PARAMS?: copy the deck SRC to DEST with the lines INSERT after its
# title, and, if PARAMS is given, its ".param" line replaced by ".param PARAMS".
proc mapli::model::deck {src dest insert {params ""}} {
    set fh [open $src]
    set lines [split [read $fh] \n]
    close $fh
    set out [list [lindex $lines 0] {*}$insert]
    set replaced 0
    foreach l [lrange $lines 1 end] {
        if {$params ne "" && [string match ".param *" $l]} {
            set l ".param $params"
            incr replaced
        }
        lappend out $l
    }
    if {$params ne "" && $replaced != 1} { error "$src: expected one .param line, found $replaced" }
    set fh [open $dest w]
    puts $fh [join $out \n]
    close $fh
}

# ngspice DIR: run DIR/run.sp in DIR (batch, one thread); the log goes to DIR/run.log. An exit
# status other than 0, or a log that reports an error or an aborted analysis, fails.
proc mapli::model::ngspice {dir} {
    set cwd [pwd]
    cd $dir
    set st [catch {exec ngspice -b run.sp >& run.log} msg]
    cd $cwd
    set fh [open [file join $dir run.log]]
    set log [read $fh]
    close $fh
    if {$st} { error "ngspice in $dir failed: [string range $msg 0 300]" }
    foreach pat {{*rror*} {*aborted*} {*Timestep too small*} {*singular matrix*}} {
        foreach l [split $log \n] {
            if {[string match -nocase $pat $l] && ![string match "*Warning*" $l]} {
                error "ngspice in $dir: $l"
            }
        }
    }
}

# transistor NAME SRC ?PARAMS?: run the deck SRC on the signoff netlist in $SIGNOFF_DIR/NAME.
proc mapli::model::transistor {name src {params ""}} {
    variable root
    set dir [file join [env SIGNOFF_DIR] $name]
    file mkdir $dir
    deck [file join $root $src] [file join $dir run.sp] \
        [list ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"] $params
    ngspice $dir
    return $dir
}

# on_model NAME SRC MODELCARD ?EXTRA?: run the deck SRC on the compiled model in
# $SIGNOFF_DIR/NAME with the .model card MODELCARD (model.inc) and the lines EXTRA.
proc mapli::model::on_model {name src card {extra {}}} {
    variable root
    set dir [file join [env SIGNOFF_DIR] $name]
    file mkdir $dir
    file copy -force [file join [env SIGNOFF_DIR] mapli_dac.osdi] $dir
    set fh [open [file join $dir model.inc] w]
    puts $fh $card
    close $fh
    deck [file join $root $src] [file join $dir run.sp] \
        [list ".param vdd=[env SIGNOFF_VDD]" {*}$extra]
    ngspice $dir
    return $dir
}

# opt P KEY: the value of KEY in P, 0 where the fit left it out
proc mapli::model::opt {p key} {
    expr {[dict exists $p $key] ? [dict get $p $key] : 0}
}

proc mapli::model::settle {dir} {
    variable tol
    lassign [mapli::meas::read_vectors [file join $dir settle.txt] 1] t v
    set edges [mapli::meas::read_edges [file join $dir settle_edges.txt]]
    dict get [mapli::meas::settle_figures $t $v $edges $tol] settle_us
}

# card P: the .model card of the fitted parameters (dict P).
proc mapli::model::card {p} {
    set s ".model mapli_dac_fit mapli_dac"
    dict for {k v} $p { append s " $k=[format %.6g $v]" }
    return $s
}

# sine_deck DIR CARD: the model's sine deck (code bits as PWL sources at the update rate
# F0 N / M), written into DIR/run.sp.
proc mapli::model::sine_deck {dir} {
    variable sine_m; variable sine_n; variable sine_f0; variable sine_lead
    set vdd [env SIGNOFF_VDD]
    set codes [mapli::thd::codes $sine_m $sine_n]
    set tc [expr {double($sine_m) / ($sine_f0 * $sine_n)}]
    set edge 1e-9
    set lines {}
    for {set b 0} {$b < 8} {incr b} {
        set prev [expr {([lindex $codes 0] >> $b) & 1}]
        set pwl [list 0 [expr {$prev * $vdd}]]
        for {set n 1} {$n < $sine_n} {incr n} {
            set bit [expr {([lindex $codes $n] >> $b) & 1}]
            if {$bit != $prev} {
                set t0 [expr {$sine_lead + $n * $tc}]
                lappend pwl [format %.12g $t0] [expr {$prev * $vdd}] \
                            [format %.12g [expr {$t0 + $edge}]] [expr {$bit * $vdd}]
                set prev $bit
            }
        }
        lappend lines "Vb$b DB$b 0 pwl(" "+ [join $pwl { }] )" "Rb$b DB$b D$b 50"
    }
    set tstop [expr {$sine_lead + $sine_n * $tc}]
    set fh [open [file join $dir bits.inc] w]
    puts $fh [join $lines \n]
    close $fh
    set fh [open [file join $dir tstop.txt] w]
    puts $fh [format %.12g $tstop]
    close $fh
    return $tstop
}

# recovery P TA VA: P with the recovery bump of each direction fitted to the amplifier's own
# steps TA, VA (amp.sp: up at 1 us, down at 4 us, end 7 us), in a direction where the model
# without the bump settles (at t_lin) before the amplifier does (at t_set): the bump's height
# is the amplifier's largest error over [t_lin, t_set], its width such that it falls from there
# to the tolerance by t_set, and its delay, by bisection, such that the model's step of
# model_amp_step.sp settles at t_set. Elsewhere there is no bump (a = 0).
proc mapli::model::recovery {p ta va} {
    variable tol
    set edges {{1e-6 4e-6 p} {4e-6 7e-6 n}}
    set d [on_model amp_step_0 benches/model/model_amp_step.sp [card $p]]
    lassign [mapli::meas::read_vectors [file join $d settle.txt] 1] tm vm
    set fit {}
    foreach e $edges {
        lassign $e te tn k
        set lin [dict get [mapli::meas::settle_step $tm $vm $te $tn $tol] settle]
        set target($k) [dict get [mapli::meas::settle_step $ta $va $te $tn $tol] settle]
        if {$target($k) <= $lin} continue
        lassign [mapli::fit::late_peak $ta $va $te [expr {$te + $lin}] [expr {$te + $target($k)}] $tn] \
            epk($k) tpk($k)
        if {abs($epk($k)) <= $tol} { error "recovery: the $k step's largest late error is within the tolerance" }
        dict set p a$k $epk($k)
        set lo($k) [expr {0.1 * $target($k)}]
        set hi($k) [expr {4.0 * $target($k)}]
        lappend fit $k
    }
    for {set it 1} {$it <= 30 && [llength $fit]} {incr it} {
        foreach k $fit {
            set td($k) [expr {0.5 * ($lo($k) + $hi($k))}]
            dict set p td$k $td($k)
            set dh [expr {min(0.49, ($target($k) - $tpk($k)) / $td($k))}]
            dict set p k$k [mapli::fit::bump_k_fall [expr {$tol / abs($epk($k))}] $dh]
        }
        set d [on_model amp_step_$it benches/model/model_amp_step.sp [card $p]]
        lassign [mapli::meas::read_vectors [file join $d settle.txt] 1] tm vm
        foreach e $edges {
            lassign $e te tn k
            if {$k ni $fit} continue
            # a bump still out of band at the end counts as late
            if {[catch {dict get [mapli::meas::settle_step $tm $vm $te $tn $tol] settle} s]} {
                set s 1e9
            }
            if {$s > $target($k)} { set hi($k) $td($k) } else { set lo($k) $td($k) }
        }
    }
    foreach k $fit {
        if {$hi($k) >= 4.0 * $target($k) * 0.999 || $lo($k) <= 0.1 * $target($k) * 1.001} {
            error "recovery: the delay of the $k bump ran to the end of its range"
        }
    }
    return $p
}

proc mapli::model::main {} {
    variable root
    variable sine_m; variable sine_n; variable sine_f0; variable sine_lead
    set sd [env SIGNOFF_DIR]
    set f {}

    # the model, compiled for this run
    if {[catch {exec openvaf [file join $root model mapli_dac.va] -o [file join $sd mapli_dac.osdi]} msg]} {
        if {![file isfile [file join $sd mapli_dac.osdi]]} { error "openvaf failed: $msg" }
    }

    # amplifier: loop gain (GBW, phase margin, phase crossover)
    set dir [transistor loop benches/model/loop.sp]
    lassign [mapli::meas::read_vectors [file join $dir loop.txt] 2] freq re im
    set lf [mapli::meas::loop_figures $freq $re $im]
    set fu [expr {[dict get $lf ugbw_mhz] * 1e6}]
    set pm [dict get $lf pm_deg]
    set a0 [expr {pow(10.0, [dict get $lf gain_db] / 20.0)}]
    set f180 [mapli::fit::phase_crossover $freq $re $im $fu]
    set gm [dict get $lf gain_margin_db]
    set pair [mapli::fit::loop_fit $a0 $fu $pm $f180 $gm]

    # amplifier in unity gain: output resistance, offset, slew rates
    set dir [transistor amp benches/model/amp.sp]
    set rows {}
    foreach r [mapli::meas::read_rows [file join $dir rout.txt] 4] {
        lassign $r i vout i2 vos
        lappend rows [list $i $vout $vos]
    }
    lassign [mapli::fit::rout_vos $rows] rout vos
    lassign [mapli::meas::read_vectors [file join $dir slew.txt] 1] t v
    lassign [mapli::fit::slew_rates $t $v 1e-6 4e-6 7e-6 20e-9] srp srn

    # tap impedance at codes 0, 128 and 255 (column 0 in rows 0, 8 and 15)
    foreach {code row col} {0 0 0 128 8 0 255 15 0} {
        set dir [transistor tap_$code benches/model/tap.sp "row=$row col=$col"]
        lassign [mapli::meas::read_vectors [file join $dir tap.txt] 2] fz zr zi
        lassign [mapli::fit::tap_rc $fz $zr $zi] rz($code) cz($code)
        set op [mapli::meas::read_rows [file join $dir tap_op.txt] 2]
        lassign [lindex $op 0] vspan istr
        if {!($istr > 0)} { error "tap_$code: string current $istr A is not positive" }
        set rs($code) [expr {$vspan / $istr}]
    }
    lassign [mapli::fit::tap_fit $rz(0) $rz(128)] rtap0 rtapk

    set p [dict create rstr $rs(128) rtap0 $rtap0 rtapk $rtapk ctap $cz(128) \
        a0 $a0 fp1 [dict get $pair fp1] srp $srp srn $srn \
        fn [dict get $pair fn] zeta [dict get $pair zeta] fz [dict get $pair fz] rout $rout vos $vos]
    # the DAC step on the model without its recovery (for the record), then the damping
    # stage's recovery, from the amplifier's own steps (amp.sp)
    set ts_plain [settle [on_model model_step_plain benches/model/model_step.sp [card $p]]]
    lassign [mapli::meas::read_vectors [file join $sd amp slew.txt] 1] ta va
    set p [recovery $p $ta $va]
    set card [card $p]
    set fh [open [file join $sd model.inc] w]
    puts $fh $card
    close $fh

    # one full-scale step on transistors, and on the model
    set ts_t [settle [transistor step benches/model/step.sp]]
    set ts_m [settle [on_model model_step benches/model/model_step.sp $card]]

    # the model's 10 kHz full-scale sine
    set dir [file join $sd model_sine]
    file mkdir $dir
    set tstop [sine_deck $dir]
    set tstep [expr {double($sine_m) / ($sine_f0 * $sine_n) / 20.0}]
    on_model model_sine benches/model/model_sine.sp $card \
        [list ".param tstop=[format %.12g $tstop] tstep=[format %.6g $tstep]"]
    lassign [mapli::meas::read_vectors [file join $dir sine.txt] 1] t v
    set thd [mapli::thd::thd_dbc $t $v $sine_lead $sine_f0 $sine_m]

    dict create settle_error_pct [expr {abs($ts_m - $ts_t) / $ts_t * 100.0}] thd_dbc $thd \
        settle_model_us $ts_m settle_transistor_us $ts_t settle_model_plain_us $ts_plain \
        fit_gbw_mhz [expr {$fu / 1e6}] fit_pm_deg $pm fit_f180_mhz [expr {$f180 / 1e6}] \
        fit_a0_db [dict get $lf gain_db] fit_fp1_hz [dict get $pair fp1] \
        fit_fn_mhz [expr {[dict get $pair fn] / 1e6}] fit_zeta [dict get $pair zeta] \
        fit_fz_mhz [expr {[dict get $pair fz] / 1e6}] fit_gm_db $gm fit_model_gm_db [dict get $pair gm] \
        fit_srp_v_us [expr {$srp / 1e6}] fit_srn_v_us [expr {$srn / 1e6}] \
        fit_rout_ohm $rout fit_vos_mv [expr {$vos * 1e3}] fit_rstr_kohm [expr {$rs(128) / 1e3}] \
        fit_rtap0_kohm [expr {$rtap0 / 1e3}] fit_rtapk_ohm $rtapk fit_ctap_pf [expr {$cz(128) * 1e12}] \
        fit_ap_mv [expr {[opt $p ap] * 1e3}] fit_tdp_us [expr {[opt $p tdp] * 1e6}] \
        fit_kp [opt $p kp] fit_an_mv [expr {[opt $p an] * 1e3}] \
        fit_tdn_us [expr {[opt $p tdn] * 1e6}] fit_kn [opt $p kn]
}

mapli::meas::run model { mapli::model::main }
