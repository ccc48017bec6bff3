# Tests of scripts/mismatch_inl.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts mismatch_inl.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase mapli_mminl_test_[pid]]
file delete -force $tmp
file mkdir $tmp

set cell [file join $root cells mapli_taps.sp]
# a made-up rhigh model with sheet mismatch alone: a unit's sigma is smm_rsh / sqrt(W L) exactly
set fake [file join $root tests cases mismatch_kit]
set kitdir [expr {[info exists env(PDK_ROOT)] ?
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models] : [file join $tmp nokit]}]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc fails {body} { expr {[catch {uplevel 1 $body}] == 1} }
proc failure {body} {
    if {[catch {uplevel 1 $body} e] == 1} { return $e }
    return ""
}
proc slurp {path} { set fh [open $path r]; set t [read $fh]; close $fh; return $t }
proc put {name text} {
    set path [file join $::tmp $name]
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}
# copy of the cell with MAP applied (string map)
proc cell_with {name map} { put $name [string map $map [slurp $::cell]] }
# copy of a models folder DIR as NAME with MAP applied to FILE
proc kit_with {name dir file map} {
    foreach f {resistors_mod_mismatch.lib cornerRES.lib} {
        set text [slurp [file join $dir $f]]
        if {$f eq $file} { set text [string map $map $text] }
        put [file join $name $f] $text
    }
    file join $::tmp $name
}

# equal units with unit J scaled by 1 + D
proc string_with {j d} {
    set rs [lrepeat 256 1.0]
    lset rs $j [expr {1.0 + $d}]
    return $rs
}

# ---- INL of a given string --------------------------------------------------------------

test inl-1 {equal units give 0 at every code} -body {
    set x [mapli::mminl::inl [lrepeat 256 193.7]]
    list [llength $x] [expr {[lindex [mapli::mminl::worst $x] 0] < 1e-12}]
} -result {256 1}

test inl-2 {unit 40 +1 %: INL -40 d/(255+d) at code 40, 214 d/(255+d) at code 41, the worst} -body {
    set x [mapli::mminl::inl [string_with 40 0.01]]
    lassign [mapli::mminl::worst $x] w at
    list [near [lindex $x 40] [expr {-0.40 / 255.01}] 1e-12] \
        [near [lindex $x 41] [expr {2.14 / 255.01}] 1e-12] [near $w 0.0083918 1e-7] $at \
        [near [lindex $x 0] 0 1e-12] [near [lindex $x 255] 0 1e-12]
} -result {1 1 1 41 1 1}

test inl-3 {unit 200 +1 %: the worst is now below the step, at code 200} -body {
    set x [mapli::mminl::inl [string_with 200 0.01]]
    lassign [mapli::mminl::worst $x] w at
    list [near $w [expr {2.00 / 255.01}] 1e-12] $at [near [lindex $x 201] [expr {0.54 / 255.01}] 1e-12]
} -result {1 200 1}

test inl-4 {unit 40 -2 % gives twice the INL of opposite sign} -body {
    set x [mapli::mminl::inl [string_with 40 -0.02]]
    near [lindex $x 41] [expr {-0.02 * 214 / 254.98}] 1e-12
} -result 1

test inl-5 {the top unit (VREFH side of tap 255) is outside the endpoint line: 0} -body {
    set x [mapli::mminl::inl [string_with 255 0.05]]
    expr {[lindex [mapli::mminl::worst $x] 0] < 1e-12}
} -result 1

test inl-6 {a string of the wrong length, a zero or garbled unit fails} -body {
    list [fails {mapli::mminl::inl [lrepeat 255 1.0]}] \
        [fails {mapli::mminl::inl [string_with 7 -1.0]}] \
        [fails {mapli::mminl::inl [lreplace [lrepeat 256 1.0] 9 9 1.0x]}]
} -result {1 1 1}

test worst-1 {worst |INL| picked in both orders, negative included} -body {
    list [mapli::mminl::worst {0 0.1 -0.3 0.2 0}] [mapli::mminl::worst {0 0.2 0.3 -0.1 0}] \
        [mapli::mminl::worst {0 -0.2 0.1 0.25 0}]
} -result {{0.3 2} {0.3 2} {0.25 3}}

test summary-1 {per-sample worst: max, mean, sigma, mean + 3 sigma, count over the limit} -body {
    set a [mapli::mminl::summary {0.2 0.6 0.4 0.5} {0.1 -0.1 0.2 -0.2} 0.5]
    set b [mapli::mminl::summary {0.5 0.4 0.6 0.2} {-0.2 0.2 -0.1 0.1} 0.5]
    set sd [expr {sqrt((0.225 ** 2 + 0.175 ** 2 + 0.025 ** 2 + 0.075 ** 2) / 3.0)}]
    set sm [expr {sqrt(0.1 / 3.0)}]
    foreach d [list $a $b] {
        lappend out [dict get $d worst_inl_lsb] [near [dict get $d worst_mean_lsb] 0.425 1e-12] \
            [near [dict get $d worst_sigma_lsb] $sd 1e-12] \
            [near [dict get $d worst_mean_3sigma_lsb] [expr {0.425 + 3 * $sd}] 1e-12] \
            [near [dict get $d mid_inl_sigma_lsb] $sm 1e-12] [dict get $d samples_over_limit]
    }
    set out
} -result {0.6 1 1 1 1 1 0.6 1 1 1 1 1}

# ---- the cell --------------------------------------------------------------------------------

test cell-1 {the drawn unit read from the cell: w = 10 um, l = 1.3 um} -body {
    lassign [mapli::mminl::unit_geometry $cell] w l
    list [near $w 10e-6 1e-15] [near $l 1.3e-6 1e-15]
} -result {1 1}

test cell-2 {a garbled size, a missing, repeated, resized or misconnected unit fails} -body {
    list \
        [failure {mapli::mminl::unit_geometry [cell_with c1.sp {"XR7 T7 T8 VSS rhigh w=10u" "XR7 T7 T8 VSS rhigh w=10x"}]}] \
        [failure {mapli::mminl::unit_geometry [cell_with c2.sp {"XR9 T9 T10 VSS rhigh w=10u l=1.3u" ""}]}] \
        [failure {mapli::mminl::unit_geometry [cell_with c3.sp {"XR9 T9 T10" "XR8 T9 T10"}]}] \
        [failure {mapli::mminl::unit_geometry [cell_with c4.sp {"XR100 T100 T101 VSS rhigh w=10u l=1.3u" "XR100 T100 T101 VSS rhigh w=10u l=1.4u"}]}] \
        [failure {mapli::mminl::unit_geometry [cell_with c5.sp {"XR50 T50 T51" "XR50 T51 T50"}]}] \
        [failure {mapli::mminl::unit_geometry [cell_with c6.sp {"XR3 T3 T4 VSS rhigh w=10u l=1.3u" "XR3 T3 T4 VSS rhigh l=1.3u w=10u"}]}] \
        [failure {mapli::mminl::unit_geometry [file join $tmp no_cell.sp]}]
} -match glob -result {{*: w: not a number: '10x'} {*: unit XR9 missing} {*unit XR8 out of range or repeated} {*XR100 is w l = *the units differ} {*XR50 runs T51 to T50*} {*not a unit 'XRk *} {*: missing file}}

# ---- the kit ---------------------------------------------------------------------------------

test kit-1 {the kit's rhigh mismatch figures and nominal parameters} -body {
    set k [mapli::mminl::kit_params $kitdir]
    lmap n {smm_rsh smm_w smm_l xw dw rzspec rsh dfinf dp} { dict get $k $n }
} -result {5.0 0.01 0.01 -0.04 4e-8 8e-5 1360.0 0.0001 1000.0}

test kit-2 {the drawn unit's sigma from the kit: sheet, length and width terms, heads unvaried} -body {
    lassign [mapli::mminl::unit_geometry $cell] w l
    set u [mapli::mminl::unit_model [mapli::mminl::kit_params $kitdir] $w $l]
    # W = 10 - 0.04 um drawn for mismatch, 9.92 um effective; L = 1.3 um; heads 2 x 80 / 10 Ohm
    set s_rsh [expr {0.05 / sqrt(9.96 * 1.3)}]
    set s_l [expr {0.01 / sqrt(9.96) / 1.3}]
    set s_w [expr {0.01 / sqrt(1.3) / 9.92}]
    set body [expr {1360 * 1.3 / 9.92 * (1 - 1e-4 * sqrt(1000))}]
    set want [expr {sqrt($s_rsh ** 2 + $s_l ** 2 + $s_w ** 2) * $body / ($body + 16.0)}]
    list [near [dict get $u unit_sigma] $want 1e-9] [near $want 0.012967 2e-6] \
        [near [dict get $u heads] 16.0 1e-9] [near [expr {[dict get $u body] + 16.0}] 193.66 0.01]
} -result {1 1 1 1}

test kit-3 {the made-up kit: sigma = 4 % / sqrt(10 um x 1 um) with no heads} -body {
    set c [cell_with c10.sp {l=1.3u l=1u}]
    lassign [mapli::mminl::unit_geometry $c] w l
    set u [mapli::mminl::unit_model [mapli::mminl::kit_params $fake] $w $l]
    list [near [dict get $u unit_sigma] [expr {0.04 / sqrt(10.0)}] 1e-12] [dict get $u body] \
        [dict get $u heads]
} -result {1 100.0 0.0}

test kit-4 {a kit parameter missing, set twice, or not in the expected form fails} -body {
    set mf resistors_mod_mismatch.lib
    list \
        [failure {mapli::mminl::kit_params [kit_with k1 $fake $mf {"+smm_rsh=4" ""}]}] \
        [failure {mapli::mminl::kit_params [kit_with k2 $fake cornerRES.lib {".param rsh_rhigh = 1000" ""}]}] \
        [failure {mapli::mminl::kit_params [kit_with k3 $fake $mf {"+smm_l=0 " "+smm_l=0 smm_l=1 "}]}] \
        [failure {mapli::mminl::kit_params [kit_with k4 $fake $mf {"+smm_w=0 " "+smm_w=0.0.1 "}]}] \
        [failure {mapli::mminl::kit_params [kit_with k5 $fake $mf {"+weff=w-0e-6" "+weff=w*0.99"}]}] \
        [failure {mapli::mminl::kit_params [kit_with k6 $fake $mf {"+xw=0" "+xw=0\n+sw_mmgeo=1"}]}] \
        [failure {mapli::mminl::kit_params [kit_with k7 $fake $mf {".subckt rhigh" ".subckt rhigh2"}]}] \
        [failure {mapli::mminl::kit_params [file join $tmp nokit]}]
} -match glob -result {{*no parameter smm_rsh} {*no parameter rsh_rhigh} {*smm_l set 2 times} {*not a finite number*} {*weff is not 'w-DW'*} {*sw_mmgeo is set*} {*no block from*} {*missing file}}

test kit-5 {the real kit with its smm_rsh line taken out fails} -body {
    failure {mapli::mminl::kit_params [kit_with k8 $kitdir resistors_mod_mismatch.lib \
        {"+smm_rsh=5  ; relative standard deviation for rsh \[%\]" ""}]}
} -match glob -result {*no parameter smm_rsh}

# ---- the Monte Carlo -------------------------------------------------------------------------

test run-1 {same seed, same figures; another seed, others} -body {
    set a [mapli::mminl::run $cell $kitdir 50 11]
    set b [mapli::mminl::run $cell $kitdir 50 11]
    set c [mapli::mminl::run $cell $kitdir 50 12]
    list [expr {$a eq $b}] [expr {[dict get $a worst_inl_lsb] != [dict get $c worst_inl_lsb]}]
} -result {1 1}

test run-2 {mid-code INL sigma = unit sigma x sqrt(128 x 127 / 255), within 10 % (600 samples)} -body {
    set c [cell_with c11.sp {l=1.3u l=1u}]
    set d [mapli::mminl::run $c $fake 600 5]
    set want [expr {0.04 / sqrt(10.0) * sqrt(128 * 127 / 255.0)}]
    list [near [dict get $d mid_inl_sigma_lsb] $want [expr {0.1 * $want}]] \
        [near [dict get $d unit_sigma_pct] 1.26491 1e-5] [dict get $d samples]
} -result {1 1 600}

test run-3 {samples over the limit counted: a unit sigma four times larger, limits 0 and 1e9} -body {
    set c [cell_with c12.sp {l=1.3u l=1u}]
    set k [kit_with k9 $fake resistors_mod_mismatch.lib {"+smm_rsh=4" "+smm_rsh=16"}]
    set d [mapli::mminl::run $c $k 100 5]
    set n [dict get $d samples_over_limit]
    list [expr {$n > 50 && $n < 100}] [expr {[dict get $d worst_mean_lsb] > 0.5}] \
        [dict get [mapli::mminl::run $c $k 100 5 0.0] samples_over_limit] \
        [dict get [mapli::mminl::run $c $k 100 5 1e9] samples_over_limit] \
        [dict get [mapli::mminl::run $c $fake 100 5] samples_over_limit]
} -result {1 1 100 0 0}

test run-4 {too few samples or a garbled seed fails} -body {
    list [fails {mapli::mminl::run $cell $kitdir 1 5}] [fails {mapli::mminl::run $cell $kitdir 10 5x}]
} -result {1 1}

test main-1 {the script writes its result file and prints it} -body {
    set out [file join $tmp res result.txt]
    set text [exec [info nameofexecutable] [file join $root scripts mismatch_inl.tcl] \
                  -samples 20 -seed 3 -out $out]
    list [expr {[string trim [slurp $out]] eq [string trim $text]}] \
        [regexp -line {^worst_mean_3sigma_lsb = [0-9.]+$} $text] [regexp -line {^samples = 20$} $text]
} -result {1 1 1}

test main-2 {without PDK_ROOT, or with an unknown option, the script fails} -body {
    set save $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set a [catch {exec [info nameofexecutable] [file join $root scripts mismatch_inl.tcl] \
                      -samples 20 -out [file join $tmp r2.txt]}]
    set env(PDK_ROOT) $save
    set b [catch {exec [info nameofexecutable] [file join $root scripts mismatch_inl.tcl] -sample 20}]
    list $a $b [file exists [file join $tmp r2.txt]]
} -result {1 1 0}

file delete -force $tmp
cleanupTests
