# dac_func's typed-out lines

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

test gen-func-1 {the committed deck holds the lines that scripts/gen_func.tcl types out} -body {
    set want [exec [info nameofexecutable] [file join $root scripts gen_func.tcl]]
    set fh [open [file join $root benches dac_func.sp]]
    set deck [read $fh]
    close $fh
    set i [string first "Vclk CLK0" $deck]
    set j [string first "Rd7 DD7 D7 50" $deck]
    expr {$i >= 0 && $j > $i && [string range $deck $i [expr {$j + 12}]] eq $want}
} -result 1

# the level (0 or 1) of a pwl list {t v t v ...} (t with the suffix u, v 0 or vdd) at T us
proc level {pwl t} {
    set v 0
    foreach {x y} $pwl {
        if {[string trimright $x u] <= $t} { set v [expr {$y eq "0" ? 0 : 1}] }
    }
    return $v
}

test gen-func-2 {the D lines carry the codes 0 255 127 128 31 32 at the CLK edges, D7 the MSB} -body {
    set out [exec [info nameofexecutable] [file join $root scripts gen_func.tcl]]
    set codes {}
    foreach edge {0.2 4.2 8.2 12.2 16.2 20.2} {
        set code 0
        for {set b 0} {$b < 8} {incr b} {
            set line [lsearch -inline [split $out \n] "Vd$b DD$b 0 pwl(*"]
            set pwl [string range $line [expr {[string first ( $line] + 1}] end-1]
            incr code [expr {[level $pwl $edge] << $b}]
        }
        lappend codes $code
    }
    set codes
} -result {0 255 127 128 31 32}

cleanupTests
