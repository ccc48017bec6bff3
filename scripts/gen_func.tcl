# dac_func's clock, load and code lines

# codes, each loaded by a CLK edge at T0 + k PERIOD (us); D set up 100 ns and LD 50 ns before it
set codes {0 255 127 128 31 32}
set t0 0.2
set period 4.0

proc us {x} { return "[format %.10g $x]u" }

# edge T UP: the points of a 1 ns edge from T (us), rising if UP, as ten 0.1 ns steps of the
# same ramp, so that ngspice steps through it in at most 0.1 ns (doc/failures.rst 53)
proc edge {t up} {
    set p [list [us $t] [expr {$up ? 0 : "{vdd}"}]]
    for {set k 1} {$k < 10} {incr k} {
        lappend p [us [expr {$t + $k * 0.0001}]] "{[expr {$up ? $k : 10 - $k}]*vdd/10}"
    }
    lappend p [us [expr {$t + 0.001}]] [expr {$up ? "{vdd}" : 0}]
}

# pwl of a pulse train: for each start time s, rise at s, fall at s + W (1 ns edges)
proc pulses {starts w} {
    set p {0 0}
    foreach s $starts {
        lappend p {*}[edge $s 1] {*}[edge [expr {$s + $w}] 0]
    }
    return "pwl([join $p { }])"
}

set clk {}; set ld {}
for {set k 0} {$k < [llength $codes]} {incr k} {
    lappend clk [expr {$t0 + $k * $period}]
    lappend ld [expr {$t0 - 0.05 + $k * $period}]
}
set lines {}
lappend lines "Vclk CLK0 0 [pulses $clk 0.011]" "Rclk CLK0 CLK 50"
lappend lines "Vld LD0 0 [pulses $ld 0.15]" "Rld LD0 LD 50"
for {set b 0} {$b < 8} {incr b} {
    set p {0 0}
    set prev 0
    for {set k 1} {$k < [llength $codes]} {incr k} {
        set bit [expr {([lindex $codes $k] >> $b) & 1}]
        if {$bit == $prev} continue
        set t [expr {$t0 - 0.1 + $k * $period}]
        lappend p {*}[edge $t $bit]
        set prev $bit
    }
    lappend lines "Vd$b DD$b 0 pwl([join $p { }])" "Rd$b DD$b D$b 50"
}
puts [join $lines \n]
