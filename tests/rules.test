# Tests of scripts/rules.py

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts rules.py]
# layouts written by tests/cases/rule_cases.py: for each rule one that breaks it, one that keeps it
set cases [file join $root build rule_cases]
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]

# Runs rules.py on a GDS: {rc figures}; figures is a dict of "name = value" lines and the
# verdict. rc is the exit status, or "exec: message" when the interpreter did not start.
proc rules {gds args} {
    global py script
    set rc 0
    if {[catch {exec $py $script $gds {*}$args 2>@1} out opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { return [list "exec: $out" {}] }
        set rc [lindex $code 2]
    }
    set figs {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (.*)$} $line - k v]} { dict set figs $k $v }
        if {[regexp {^verdict: (.*)$} $line - v]} { dict set figs verdict $v }
    }
    return [list $rc $figs]
}

# Runs one generated case and compares: "ok" or what differed. A figure in um must be within
# 1.5 nm of the expected one (rules.py prints 1 nm); any other figure must match exactly.
proc case {name rc expect} {
    global cases
    set gds [file join $cases $name.gds]
    if {![file exists $gds]} { return "no case file $gds" }
    lassign [rules $gds] got figs
    set bad {}
    if {$got ne $rc} { lappend bad "exit $got, expected $rc" }
    dict for {k v} $expect {
        if {![dict exists $figs $k]} { lappend bad "$k missing"; continue }
        set g [dict get $figs $k]
        if {[string match *_um $k] && [string is double -strict $v]} {
            if {![string is double -strict $g] || abs($g - $v) > 0.0015} { lappend bad "$k = $g, expected $v" }
        } elseif {$g ne $v} {
            lappend bad "$k = $g, expected $v"
        }
    }
    return [expr {[llength $bad] ? [join $bad "; "] : "ok"}]
}

test python-klayout "PYTHON_EXE is set and imports klayout.db" -body {
    if {$py eq ""} { return "PYTHON_EXE is not set" }
    exec $py -c "import klayout.db as db; print(db.Layout().dbu)"
} -result 0.001

test cases-written "the generator writes the test layouts" -body {
    file delete -force $cases
    exec $py [file join $root tests cases rule_cases.py] $cases
    llength [glob -nocomplain -directory $cases *.gds]
} -result 68

# LU.b: worst distance of any N+ point from its nearest tie, and N+ areas with a part beyond 20 um
set lub {
    lub_19               0 "N+ reaching 19 um from a tie"       {lub_worst_um 19.000 lub_violating_areas 0 verdict pass}
    lub_21               1 "N+ reaching 21 um from a tie"       {lub_worst_um 21.000 lub_violating_areas 1 verdict {FAIL lub}}
    lub_diag_19p2        0 "diagonal, hypot(12, 15) = 19.209"   {lub_worst_um 19.209 lub_violating_areas 0}
    lub_diag_20p5        1 "diagonal, hypot(15, 14) = 20.518"   {lub_worst_um 20.518 lub_violating_areas 1}
    lub_two_19_21        1 "19 um right, 21 um left: worst 21"  {lub_worst_um 21.000 lub_violating_areas 1 lub_nplus_areas 2}
    lub_two_21_19        1 "21 um right, 19 um left: worst 21"  {lub_worst_um 21.000 lub_violating_areas 1 lub_nplus_areas 2}
    lub_long_one_end     1 "60 um N+ tied at one end"           {lub_worst_um 60.500 lub_violating_areas 1 lub_ties 1}
    lub_long_two_ends    1 "60 um N+ tied at both ends"         {lub_worst_um 30.500 lub_violating_areas 1 lub_ties 2}
    lub_long_ends_middle 0 "60 um N+ tied at ends and middle"   {lub_worst_um 15.104 lub_violating_areas 0 lub_ties 3}
    lub_ring_38          0 "N+ centred in a 38 um tie ring"     {lub_worst_um 19.000 lub_violating_areas 0}
    lub_ring_42          1 "N+ centred in a 42 um tie ring"     {lub_worst_um 21.000 lub_violating_areas 1}
    lub_nwell            0 "far N+ in an n-well is not counted" {lub_worst_um 19.000 lub_nplus_areas 1}
    lub_pwell_block      0 "far N+ under PWell block"           {lub_worst_um 19.000 lub_nplus_areas 1}
    lub_nsd_block        0 "far N+ under nSD block"             {lub_worst_um 19.000 lub_nplus_areas 1}
    lub_tie_in_nwell     1 "P+ in an n-well is no tie"          {lub_worst_um 25.000 lub_ties 1 lub_violating_areas 1}
}
foreach {name rc what expect} $lub {
    test $name "LU.b: $what" -body [list case $name $rc $expect] -result ok
}

# Wide-metal spacing: violations and smallest space beside a wide line
set metal {
    m1_e_0p21      1 "0.21 um beside a 0.5 um line"       {m1_e_violations 1 m1_e_min_space_um 0.210 verdict {FAIL m1_e}}
    m1_e_0p23      0 "0.23 um beside a 0.5 um line"       {m1_e_violations 0 m1_e_min_space_um 0.230 verdict pass}
    m1_e_w0p30     0 "0.21 um beside a 0.30 um line"      {m1_e_wide_areas 0 m1_e_min_space_um none verdict pass}
    m1_e_w0p31     1 "0.21 um beside a 0.31 um line"      {m1_e_wide_areas 1 m1_e_violations 1 m1_e_min_space_um 0.210}
    m1_e_run1p0    0 "0.21 um over a 1.0 um run"          {m1_e_violations 0 m1_e_min_space_um none verdict pass}
    m1_e_run1p1    1 "0.21 um over a 1.1 um run"          {m1_e_violations 1 m1_e_min_space_um 0.210 verdict {FAIL m1_e}}
    m1_e_two_21_23 1 "0.21 right, 0.23 left"              {m1_e_violations 1 m1_e_min_space_um 0.210}
    m1_e_two_23_21 1 "0.23 right, 0.21 left"              {m1_e_violations 1 m1_e_min_space_um 0.210}
    m1_f_0p59      1 "0.59 um beside a 12 um line"        {m1_f_violations 1 m1_f_min_space_um 0.590 m1_e_violations 0 verdict {FAIL m1_f}}
    m1_f_0p61      0 "0.61 um beside a 12 um line"        {m1_f_violations 0 m1_f_min_space_um 0.610 verdict pass}
    m1_f_run10     0 "0.59 um over a 10 um run"           {m1_f_violations 0 m1_f_min_space_um none verdict pass}
    tm2_4p9        1 "TopMetal2 4.9 um beside 6 um"       {tm2_br_violations 1 tm2_br_min_space_um 4.900 verdict {FAIL tm2_br}}
    tm2_5p1        0 "TopMetal2 5.1 um beside 6 um"       {tm2_br_violations 0 tm2_br_min_space_um 5.100 verdict pass}
    tm2_run50      0 "TopMetal2 4.9 um over a 50 um run"  {tm2_br_violations 0 tm2_br_min_space_um none verdict pass}
}
foreach n {2 3 4 5} {
    lappend metal m${n}_e_0p23 1 "Metal$n 0.23 um beside a 0.5 um line" \
        [list m${n}_e_violations 1 m${n}_e_min_space_um 0.230 verdict "FAIL m${n}_e"]
    lappend metal m${n}_e_0p25 0 "Metal$n 0.25 um beside a 0.5 um line" \
        [list m${n}_e_violations 0 m${n}_e_min_space_um 0.250 verdict pass]
}
foreach n {2 3 4 5} {
    lappend metal m${n}_f_0p59 1 "Metal$n 0.59 um beside a 12 um line" \
        [list m${n}_f_violations 1 m${n}_f_min_space_um 0.590 verdict "FAIL m${n}_f"]
    lappend metal m${n}_f_0p61 0 "Metal$n 0.61 um beside a 12 um line" \
        [list m${n}_f_violations 0 m${n}_f_min_space_um 0.610 verdict pass]
}
# both lines wide: the space between two wide lines, each near its limit
lappend metal m1_e_both_0p21 1 "0.21 um between two 0.5 um lines" \
    {m1_e_violations 1 m1_e_wide_wide_violations 1 m1_e_min_space_um 0.210 verdict {FAIL m1_e}}
lappend metal m1_e_both_0p23 0 "0.23 um between two 0.5 um lines" \
    {m1_e_violations 0 m1_e_wide_areas 2 m1_e_min_space_um 0.230 verdict pass}
foreach n {2 3 4 5} {
    lappend metal m${n}_e_both_0p23 1 "Metal$n 0.23 um between two 0.5 um lines" \
        [list m${n}_e_violations 1 m${n}_e_wide_wide_violations 1 m${n}_e_min_space_um 0.230 verdict "FAIL m${n}_e"]
    lappend metal m${n}_e_both_0p25 0 "Metal$n 0.25 um between two 0.5 um lines" \
        [list m${n}_e_violations 0 m${n}_e_wide_areas 2 m${n}_e_min_space_um 0.250 verdict pass]
}
foreach n {1 2 3 4 5} {
    lappend metal m${n}_f_both_0p59 1 "Metal$n 0.59 um between two 12 um lines" \
        [list m${n}_f_violations 1 m${n}_f_wide_wide_violations 1 m${n}_f_min_space_um 0.590 m${n}_e_violations 0 verdict "FAIL m${n}_f"]
    lappend metal m${n}_f_both_0p61 0 "Metal$n 0.61 um between two 12 um lines" \
        [list m${n}_f_violations 0 m${n}_f_wide_areas 2 m${n}_f_min_space_um 0.610 verdict pass]
}
lappend metal tm2_both_4p9 1 "TopMetal2 4.9 um between two 6 um lines" \
    {tm2_br_violations 1 tm2_br_wide_wide_violations 1 tm2_br_min_space_um 4.900 verdict {FAIL tm2_br}}
lappend metal tm2_both_5p1 0 "TopMetal2 5.1 um between two 6 um lines" \
    {tm2_br_violations 0 tm2_br_wide_areas 2 tm2_br_min_space_um 5.100 verdict pass}
foreach {name rc what expect} $metal {
    test $name "wide metal: $what" -body [list case $name $rc $expect] -result ok
}

# Inputs that cannot be measured: exit 2, never 0 or 1
test in-missing "a missing GDS cannot run" -body {
    lindex [rules [file join $cases no_such.gds]] 0
} -result 2

test in-zero "an empty (0 byte) file cannot run" -body {
    set f [file join $cases zero.gds]
    close [open $f w]
    lindex [rules $f] 0
} -result 2

test in-text "a text file named .gds cannot run" -body {
    set f [file join $cases text.gds]
    set h [open $f w]; puts $h "HEADER 600 BGNLIB TOP"; close $h
    lindex [rules $f] 0
} -result 2

test in-truncated "a GDS cut short cannot run" -body {
    set h [open [file join $cases lub_21.gds] rb]; set data [read $h]; close $h
    set f [file join $cases truncated.gds]
    set h [open $f wb]; puts -nonewline $h [string range $data 0 199]; close $h
    lindex [rules $f] 0
} -result 2

test in-empty-layout "a layout with no shape cannot run" -body {
    case empty 2 {}
} -result ok

test in-top-missing "a top cell not in the GDS cannot run" -body {
    lindex [rules [file join $cases lub_21.gds] NO_SUCH_CELL] 0
} -result 2

test in-top-named "the top cell named on the command line is measured" -body {
    lassign [rules [file join $cases lub_21.gds] TOP] rc figs
    list $rc [dict get $figs lub_worst_um]
} -result {1 21.000}

cleanupTests
