# mismatch_inl.tcl - the string's endpoint INL from rhigh mismatch

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] meas.tcl]

namespace eval mapli::mminl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable n_units 256
}

# spice_num S WHAT: a SPICE number with an optional scale suffix (10u, 1.3u, 2k, 1meg)
proc mapli::mminl::spice_num {s what} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
              $s - mant suf]} {
        error "$what: not a number: '$s'"
    }
    set scale [dict create "" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    expr {[mapli::meas::num $mant $what] * [dict get $scale [string tolower $suf]]}
}

# unit_geometry PATH: {w l} in metres of the string's rhigh units in the cell file; every unit
# XR0..XR255 once, in a chain from VREFL through T1..T255 to VREFH, all of one size
proc mapli::mminl::unit_geometry {path} {
    variable n_units
    if {![file isfile $path]} { error "$path: missing file" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![string match -nocase XR* $line]} continue
        set body [string trim [lindex [split $line ";"] 0]]
        if {![regexp {^XR([0-9]+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rhigh\s+w=(\S+)\s+l=(\S+)$} $body \
                  - k a b bn w l]} {
            error "$path:$n: not a unit 'XRk Tk Tk+1 VSS rhigh w=W l=L': '$line'"
        }
        set k [scan $k %d]
        if {$k >= $n_units || [info exists seen($k)]} {
            error "$path:$n: unit XR$k out of range or repeated"
        }
        set want_a [expr {$k == 0 ? "VREFL" : "T$k"}]
        set want_b [expr {$k == $n_units - 1 ? "VREFH" : "T[expr {$k + 1}]"}]
        if {$a ne $want_a || $b ne $want_b} {
            error "$path:$n: XR$k runs $a to $b, not $want_a to $want_b"
        }
        set seen($k) [list [spice_num $w "$path:$n: w"] [spice_num $l "$path:$n: l"]]
    }
    for {set k 0} {$k < $n_units} {incr k} {
        if {![info exists seen($k)]} { error "$path: unit XR$k missing" }
        if {$seen($k) ne $seen(0)} {
            error "$path: XR$k is w l = $seen($k), XR0 $seen(0): the units differ"
        }
    }
    lassign $seen(0) w l
    if {!($w > 0 && $l > 0)} { error "$path: unit size w = $w, l = $l" }
    return $seen(0)
}

# spice_params TEXT: every name=value of a netlist text (comments and continuation '+' dropped)
# as a dict name -> list of values, names as written
proc mapli::mminl::spice_params {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[string match {\**} [string trimleft $line]]} continue
        set line [lindex [split $line ";"] 0]
        regsub {^\s*\+} $line " " line
        regsub -all {\s*=\s*} $line = line
        foreach tok [regexp -all -inline {\S+} $line] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $tok - name val]} {
                dict lappend out $name $val
            }
        }
    }
    return $out
}

# block TEXT START END: the lines from the one matching START to the next matching END
proc mapli::mminl::block {text start end what} {
    set lines {}; set on 0
    foreach line [split $text \n] {
        if {!$on && [regexp -nocase $start $line]} { set on 1 }
        if {$on} {
            lappend lines $line
            if {[regexp -nocase $end $line]} { return [join $lines \n] }
        }
    }
    error "$what: no block from '$start' to '$end'"
}

proc mapli::mminl::one {params name what} {
    if {![dict exists $params $name]} { error "$what: no parameter $name" }
    set v [dict get $params $name]
    if {[llength $v] != 1} { error "$what: parameter $name set [llength $v] times" }
    lindex $v 0
}

proc mapli::mminl::read_file {path} {
    if {![file isfile $path]} { error "$path: missing file" }
    set fh [open $path r]; set text [read $fh]; close $fh
    return $text
}

# kit_params DIR: the rhigh figures of the kit's ngspice models in DIR, as a dict (lengths in um)
#   smm_rsh  local sheet-resistance sigma, % um: sigma(rsh)/rsh = smm_rsh / sqrt(W L) (area law)
#   smm_w    local width sigma, um^1.5:  sigma(W) = smm_w / sqrt(L)
#   smm_l    local length sigma, um^1.5: sigma(L) = smm_l / sqrt(W)
#   xw dw    the model's and the subcircuit's width offsets (weff = w - dw + xw)
#   rzspec   head resistance, Ohm m, rz = rzspec / w at each end, with no mismatch term
#   rsh      typical sheet resistance; dfinf dp the model's (1 - dfinf sqrt(dp)) body factor
proc mapli::mminl::kit_params {dir} {
    set mf [file join $dir resistors_mod_mismatch.lib]
    set cf [file join $dir cornerRES.lib]
    set sub [block [read_file $mf] {^\.subckt\s+rhigh\s} {^\.ends\s+rhigh} $mf]
    set p [spice_params $sub]
    set d [dict create]
    foreach name {smm_rsh smm_w smm_l xw rzspec dfinf dp} {
        dict set d $name [mapli::meas::num [one $p $name "$mf rhigh"] "$mf rhigh $name"]
    }
    # weff=w-DW and leff=(b+1)*l+... with b=0 (no bends): the device's W and L
    if {![regexp {^w-(.+)$} [one $p weff "$mf rhigh"] - dw]} {
        error "$mf rhigh: weff is not 'w-DW': '[one $p weff "$mf rhigh"]'"
    }
    dict set d dw [mapli::meas::num $dw "$mf rhigh weff"]
    if {![string match {(b+1)\*l+*} [one $p leff "$mf rhigh"]] || [one $p b "$mf rhigh"] ne "0"} {
        error "$mf rhigh: leff is not (b+1)*l+... with b=0"
    }
    # a nonzero xl or sw_mmgeo would change the mismatch geometry (r3_cmc: drawn W and L)
    foreach name {xl sw_mmgeo} {
        if {[dict exists $p $name] && [mapli::meas::num [one $p $name "$mf rhigh"] $name] != 0} {
            error "$mf rhigh: $name is set, which this script does not model"
        }
    }
    set rshname [one $p rsh "$mf rhigh"]
    set typ [block [read_file $cf] {^\.lib\s+res_typ_mismatch\s*$} {^\.endl} $cf]
    set q [spice_params $typ]
    dict set d rsh [mapli::meas::num [one $q $rshname "$cf res_typ_mismatch"] "$cf $rshname"]
    return $d
}

# unit_model KIT W L: nominal body and head resistances and the mismatch sigmas of one unit,
# as r3_cmc applies them (sw_mman = 1, m = 1, sw_mmgeo = 0: drawn W = w - dw and L of the
# device); unit_sigma is the linearised relative sigma of body + heads
proc mapli::mminl::unit_model {kit w l} {
    dict with kit {}
    set wd [expr {$w * 1e6 - $dw * 1e6}]
    set ld [expr {$l * 1e6}]
    set weff [expr {$wd + $xw}]
    if {!($weff > 0)} { error "rhigh: effective width $weff um" }
    set s_rsh [expr {0.01 * $smm_rsh / sqrt($wd * $ld)}]
    set s_w [expr {$smm_w / sqrt($ld)}]
    set s_l [expr {$smm_l / sqrt($wd)}]
    set body [expr {$rsh * $ld / $weff * (1.0 - $dfinf * sqrt($dp))}]
    set heads [expr {2.0 * $rzspec / $w}]
    set s_body [expr {sqrt($s_rsh ** 2 + ($s_l / $ld) ** 2 + ($s_w / $weff) ** 2)}]
    dict create ld $ld weff $weff rsh $rsh body $body heads $heads \
        s_rsh $s_rsh s_w $s_w s_l $s_l \
        unit_sigma [expr {$s_body * $body / ($body + $heads)}]
}

# gauss: a standard normal from rand() (Box-Muller, one of the pair)
proc mapli::mminl::gauss {} {
    expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}
}

# draw_units UM N: N unit resistances: rsh log-normal, W and L shifted, heads fixed
# (the kit's nsmm_* are gauss(1, 1, 1), a spread of one sigma about a common shift of one
# sigma, which the endpoint line removes with the rest of the common resistance)
proc mapli::mminl::draw_units {um n} {
    dict with um {}
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set r [expr {$body * exp($s_rsh * [gauss])}]
        set lf [expr {1.0 + $s_l * [gauss] / $ld}]
        set wf [expr {1.0 + $s_w * [gauss] / $weff}]
        lappend out [expr {$r * $lf / $wf + $heads}]
    }
    return $out
}

# inl RS: endpoint INL of codes 0..255 in LSB for unit resistances RS (unit i between taps i and
# i+1). Tap k = VREFL + (VREFH - VREFL) sum_{i<k} R_i / sum R_i; the buffer's offset and gain and
# the references drop out of the line through codes 0 and 255: INL_k = 255 S_k / S_255 - k
proc mapli::mminl::inl {rs} {
    variable n_units
    if {[llength $rs] != $n_units} { error "inl: [llength $rs] units, not $n_units" }
    set s 0.0
    set cum {}
    foreach r $rs {
        set r [mapli::meas::num $r "unit resistance"]
        if {!($r > 0)} { error "inl: unit resistance $r is not positive" }
        lappend cum $s
        set s [expr {$s + $r}]
    }
    set s255 [lindex $cum 255]
    set out {}
    for {set k 0} {$k < $n_units} {incr k} {
        lappend out [expr {255.0 * [lindex $cum $k] / $s255 - $k}]
    }
    return $out
}

# worst INL: {|INL| code} of the first code with the largest |INL|
proc mapli::mminl::worst {inl} {
    set w -1.0; set at -1
    set k 0
    foreach x $inl {
        if {abs($x) > $w} { set w [expr {abs($x)}]; set at $k }
        incr k
    }
    list $w $at
}

# summary WORSTS MIDS LIMIT: figures of the per-sample worst |INL| and the mid-code INL
proc mapli::mminl::summary {worsts mids limit} {
    set n [llength $worsts]
    if {$n < 2 || [llength $mids] != $n} { error "summary: need 2 or more samples of each" }
    set mean [expr {[tcl::mathop::+ {*}$worsts] / double($n)}]
    set ss 0.0; set over 0
    foreach x $worsts {
        set ss [expr {$ss + ($x - $mean) ** 2}]
        if {$x > $limit} { incr over }
    }
    set sd [expr {sqrt($ss / ($n - 1))}]
    set mm [expr {[tcl::mathop::+ {*}$mids] / double($n)}]
    set sm 0.0
    foreach x $mids { set sm [expr {$sm + ($x - $mm) ** 2}] }
    dict create samples $n worst_inl_lsb [tcl::mathfunc::max {*}$worsts] \
        worst_mean_lsb $mean worst_sigma_lsb $sd worst_mean_3sigma_lsb [expr {$mean + 3.0 * $sd}] \
        mid_inl_sigma_lsb [expr {sqrt($sm / ($n - 1))}] samples_over_limit $over
}

# run CELL MODELS SAMPLES SEED: the figures of SAMPLES strings drawn from SEED
proc mapli::mminl::run {cell models samples seed {limit 0.5}} {
    variable n_units
    if {![string is entier -strict $samples] || $samples < 2} { error "samples: '$samples'" }
    if {![string is entier -strict $seed] || $seed < 1} { error "seed: '$seed'" }
    lassign [unit_geometry $cell] w l
    set kit [kit_params $models]
    set um [unit_model $kit $w $l]
    expr {srand($seed)}
    set worsts {}; set mids {}
    for {set s 0} {$s < $samples} {incr s} {
        set x [inl [draw_units $um $n_units]]
        lappend worsts [lindex [worst $x] 0]
        lappend mids [lindex $x 128]
    }
    set d [summary $worsts $mids $limit]
    dict set d unit_sigma_pct [expr {100.0 * [dict get $um unit_sigma]}]
    dict set d unit_ohm [expr {[dict get $um body] + [dict get $um heads]}]
    dict set d head_ohm [dict get $um heads]
    dict set d w_um [expr {$w * 1e6}]
    dict set d l_um [expr {$l * 1e6}]
    dict set d smm_rsh [dict get $kit smm_rsh]
    dict set d smm_w [dict get $kit smm_w]
    dict set d smm_l [dict get $kit smm_l]
    dict set d seed $seed
    return $d
}

# report D: the result as text
proc mapli::mminl::report {d cell models} {
    dict with d {}
    set lines [list \
        "mismatch_inl: endpoint INL of the rhigh string from the kit's mismatch model (no simulation)" \
        "cell $cell: 256 units w = [format %g $w_um] um, l = [format %g $l_um] um" \
        "kit $models: rhigh smm_rsh = [format %g $smm_rsh] %um, smm_w = [format %g $smm_w] um^1.5, smm_l = [format %g $smm_l] um^1.5" \
        "seed $seed, $samples samples, limit 0.5 LSB" ]
    foreach {name fmt} {unit_ohm %.2f head_ohm %.2f unit_sigma_pct %.4f worst_inl_lsb %.4f
                        worst_mean_lsb %.4f worst_sigma_lsb %.4f worst_mean_3sigma_lsb %.4f
                        mid_inl_sigma_lsb %.4f samples_over_limit %d samples %d} {
        lappend lines [format "%s = $fmt" $name [set $name]]
    }
    join $lines \n
}

proc mapli::mminl::main {argv} {
    variable root
    set opts [dict create -samples 1000 -seed 20261225 \
                  -out [file join build mismatch_inl result.txt] \
                  -cell [file join $root cells mapli_taps.sp]]
    if {[llength $argv] % 2} { error "usage: mismatch_inl.tcl ?-samples S? ?-seed N? ?-out PATH? ?-cell PATH?" }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "unknown option $k" }
        dict set opts $k $v
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set cell [dict get $opts -cell]
    set d [run $cell $models [dict get $opts -samples] [dict get $opts -seed]]
    # the cell named from the project root when it lies inside it
    set shown $cell
    set full [file normalize $cell]
    if {[string first "$root/" $full] == 0} { set shown [string range $full [string length "$root/"] end] }
    set text [report $d $shown $models]
    set out [dict get $opts -out]
    file mkdir [file dirname $out]
    set fh [open $out w]; puts $fh $text; close $fh
    puts $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mapli::mminl::main $::argv} e]} {
        puts stderr "mismatch_inl.tcl: error: $e"
        exit 1
    }
}
