#!/usr/bin/env tclsh
# gen_prbs.tcl: types out benches/dac_prbs.sp and benches/dac_prbs.codes

set seed  20261225
set t0    0.2e-6
set hold  3e-6

lassign [expr {[llength $argv] == 2 ? $argv : {benches/dac_prbs.sp benches/dac_prbs.codes}}] \
    deck_file codes_file
if {[llength $argv] != 0 && [llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/gen_prbs.tcl \[DECK CODES\]"
    exit 1
}

# ---- the sequence ---------------------------------------------------------------------------

# a 31-bit linear congruential generator (glibc's constants): the sequence changes only with seed
set state $seed
proc rnd {n} {
    # next value of the generator, reduced to 0 .. n-1 from its upper bits
    global state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {($state >> 8) % $n}]
}
proc perm {n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l $i }
    for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
        set j [rnd [expr {$i + 1}]]
        set t [lindex $l $i]; lset l $i [lindex $l $j]; lset l $j $t
    }
    return $l
}
# column line of code k (the decoder's serpentine), and the code at row r, column line c
proc colline {k} { expr {($k >> 4) % 2 ? 15 - ($k & 15) : ($k & 15)} }
proc code_at {r c} { expr {16 * $r + ($r % 2 ? 15 - $c : $c)} }

# Four rounds of 16 codes, the rows a permutation of 0..15 and the column lines another, so that
# every row is entered and left and every column line entered, both ways along the serpentine.
# Start from the reset code 0 (row 0, column line 0); a round's permutation is drawn again until
# its first row and first column line differ from the last code's.
set codes {}
set last 0
for {set round 0} {$round < 4} {incr round} {
    while 1 {
        set rows [perm 16]
        set cols [perm 16]
        if {[lindex $rows 0] != ($last >> 4) && [lindex $cols 0] != [colline $last]} break
    }
    foreach r $rows c $cols {
        set last [code_at $r $c]
        lappend codes $last
    }
}
# the serpentine joins, one LSB across rows 0/1, 14/15 and 7/8, both ways
lappend codes 15 16 15 240 239 240 127 128 127

# ---- coverage check: nothing is written if any part is missing ------------------------------

set prev 0
foreach k $codes {
    if {$k == $prev} { puts stderr "gen_prbs: code $k repeats"; exit 1 }
    set rp [expr {$prev >> 4}]; set rk [expr {$k >> 4}]
    if {$rp != $rk} {
        set entered($rk) 1
        set left($rp) 1
        set dir([expr {$rk > $rp ? "up" : "down"}]) 1
        set par([expr {$rp % 2}][expr {$rk % 2}]) 1
        if {[colline $prev] == [colline $k] && abs($k - $prev) == 1} {
            set join([expr {$k > $prev ? "up" : "down"}]) 1
        }
    }
    if {[colline $prev] != [colline $k]} { set colin([colline $k]) 1 }
    set prev $k
}
set missing {}
for {set i 0} {$i < 16} {incr i} {
    if {![info exists entered($i)]} { lappend missing "row $i entered" }
    if {![info exists left($i)]} { lappend missing "row $i left" }
    if {![info exists colin($i)]} { lappend missing "column line $i entered" }
}
foreach d {up down} {
    if {![info exists dir($d)]} { lappend missing "a row step $d" }
    if {![info exists join($d)]} { lappend missing "a serpentine join $d" }
}
foreach p {01 10} {
    if {![info exists par($p)]} { lappend missing "a row step from parity [string index $p 0]" }
}
if {[llength $missing]} {
    puts stderr "gen_prbs: sequence misses: [join $missing {, }]"
    exit 1
}

# ---- the deck -------------------------------------------------------------------------------

set n [llength $codes]
set tend [expr {$t0 + $n * $hold}]
proc us {t} { return [format %.4fu [expr {$t * 1e6}]] }

# PWL of a logic level: LIST of {time level} changes, 1 ns edges. Each edge is written as ten
# 0.1 ns steps of the same ramp, so that ngspice steps through it in at most 0.1 ns: with one
# 1 ns segment, Newton iterates in the standard cells ran away at the edges and a run could stop
# (doc/failures.rst 53)
proc pwl {changes} {
    set s "0 0"
    set v 0
    foreach {t lv} $changes {
        if {$lv == $v} continue
        append s " [us $t] [expr {$v ? {{vdd}} : 0}]"
        for {set k 1} {$k < 10} {incr k} {
            append s " [us [expr {$t + $k * 1e-10}]] {[expr {$lv ? $k : 10 - $k}]*vdd/10}"
        }
        append s " [us [expr {$t + 1e-9}]] [expr {$lv ? {{vdd}} : 0}]"
        set v $lv
    }
    return "pwl($s)"
}

# as dac_func: code i loaded by the CLK rise at t0 + i hold, D set up 100 ns and LD 50 ns before
# it, LD low 100 ns after; a second CLK pulse with LD low mid-hold checks that the register holds
set clk {}
set ld {}
for {set i 0} {$i < $n} {incr i} {
    set te [expr {$t0 + $i * $hold}]
    set tm [expr {$te + $hold / 2}]
    lappend clk $te 1 [expr {$te + 10e-9}] 0 $tm 1 [expr {$tm + 10e-9}] 0
    lappend ld [expr {$te - 50e-9}] 1 [expr {$te + 100e-9}] 0
}
for {set b 0} {$b < 8} {incr b} {
    set dv($b) {}
    for {set i 0} {$i < $n} {incr i} {
        lappend dv($b) [expr {$t0 + $i * $hold - 100e-9}] [expr {([lindex $codes $i] >> $b) & 1}]
    }
}

set L {}
lappend L "dac_prbs: a pseudo-random code sequence through the whole DAC"
lappend L "* Generated by scripts/gen_prbs.tcl (seed $seed); do not edit, rerun the script."
lappend L ".include cells/mapli_dac.sp"
lappend L "* integration and options of every whole-DAC transient"
lappend L ".include benches/tran_options.sp"
lappend L "* Supplies at {vdd}; references are ideal sources through 50 Ohm (their pin voltages are the"
lappend L "* ideal end points); logic inputs and the clock are PWL sources through 50 Ohm with 1 ns edges."
lappend L "* Each edge is ten 0.1 ns steps of one ramp, so that ngspice steps through it in at most 0.1 ns."
lappend L "Vdd VDD 0 {vdd}"
lappend L "Vddd VDDD 0 {vdd}"
lappend L "Vrh VRH0 0 0.45"
lappend L "Rrh VRH0 VREFH 50"
lappend L "Vrl VRL0 0 0.15"
lappend L "Rrl VRL0 VREFL 50"
lappend L "Vrst RST0 0 pwl(0 0 50n 0 51n {vdd})"
lappend L "Rrst RST0 RST_N 50"
lappend L "Vclk CLK0 0 [pwl $clk]"
lappend L "Rclk CLK0 CLK 50"
lappend L "Vld LD0 0 [pwl $ld]"
lappend L "Rld LD0 LD 50"
for {set b 0} {$b < 8} {incr b} {
    lappend L "Vd$b DD$b 0 [pwl $dv($b)]"
    lappend L "Rd$b DD$b D$b 50"
}
lappend L "Xdut VDD VDDD 0 VREFH VREFL CLK RST_N LD D0 D1 D2 D3 D4 D5 D6 D7 OUT mapli_dac"
lappend L "CL OUT 0 100p"
lappend L "RL OUT 0 25k"
lappend L ".control"
lappend L "set num_threads=1"
lappend L "save v(OUT) v(VREFH) v(VREFL)"
lappend L "tran 1n [us $tend] 0 2n"
# sampled hold - 100 ns after each load edge; every measure has its own name, so a run that
# stopped early leaves one undefined (an error), never an old value
set first 1
for {set i 0} {$i < $n} {incr i} {
    set ts [us [expr {$t0 + ($i + 1) * $hold - 100e-9}]]
    lappend L "meas tran vo$i find v(OUT) at=$ts"
    lappend L "meas tran vh$i find v(VREFH) at=$ts"
    lappend L "meas tran vl$i find v(VREFL) at=$ts"
    lappend L "echo \"[lindex $codes $i] \$&vo$i \$&vh$i \$&vl$i\" [expr {$first ? {>} : {>>}}] prbs.txt"
    set first 0
}
lappend L ".endc"
lappend L ".end"

foreach f [list $deck_file $codes_file] { file mkdir [file dirname $f] }
set fh [open $deck_file w]
puts $fh [join $L \n]
close $fh
set fh [open $codes_file w]
puts $fh [join $codes \n]
close $fh
puts "gen_prbs: wrote $deck_file and $codes_file ($n codes, [us $tend]s)"
