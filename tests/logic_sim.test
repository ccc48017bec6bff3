# Tests of scripts/logic_sim.tcl (the logic bench's result reading)
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts logic_sim.tcl]
# files made here stay in a folder of their own, never in the project
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_sim_test.[pid]]
file mkdir $tmp
configure -tmpdir $tmp

proc case {name} {
    return [file join $::cases logic_sim_$name.txt]
}
proc figures {r} {
    lmap name {view failures codes_checked unknown_outputs} {
        expr {[dict exists $r $name] ? [dict get $r $name] : "-"}
    }
}

# ---- reading one view's output ----------------------------------------------------------------

test read-pass "a clean run: no failure, 256 codes, no unknown bit" -body {
    figures [::logic_sim::read_result [case pass]]
} -result {rtl 0 256 0}

test read-fail "a run of a register with a synchronous reset: 21 failures, 160 unknown bits" -body {
    set r [::logic_sim::read_result [case sync_reset]]
    list {*}[figures $r] [llength [dict get $r details]]
} -result {rtl 21 256 160 26}

test read-gate "a gate-level output with fewer codes and a partly unknown output" -body {
    figures [::logic_sim::read_result [case gate_short]]
} -result {gate 2 255 5}

test read-missing "a missing file fails" -body {
    ::logic_sim::read_result [file join $cases logic_sim_none.txt]
} -returnCodes error -match glob -result "missing bench output*"

test read-empty "an empty file fails" -body {
    ::logic_sim::read_result [case empty]
} -returnCodes error -match glob -result "*empty bench output"

test read-truncated "an output cut off in the middle of the run fails" -body {
    ::logic_sim::read_result [case truncated]
} -returnCodes error -match glob -result "*no end line*"

test read-no-end "figures without the end line fail" -body {
    ::logic_sim::read_result [case no_end]
} -returnCodes error -match glob -result "*no end line*"

test read-cut-line "an output cut in the middle of a line fails" -body {
    ::logic_sim::read_result [case cut_line]
} -returnCodes error -match glob -result "*line 3: unparsed line \"codes_chec\""

test read-garbled "a figure that is not a count fails" -body {
    ::logic_sim::read_result [case garbled]
} -returnCodes error -match glob -result "*line 3: not a count: \"25six\""

test read-stray "a line of no known form fails" -body {
    ::logic_sim::read_result [case stray]
} -returnCodes error -match glob -result "*line 2: unparsed line*"

test read-no-view "an output that does not open with its view fails" -body {
    ::logic_sim::read_result [case no_view]
} -returnCodes error -match glob -result "*line 1: expected \"view rtl\" or \"view gate\"*"

test read-twice "a figure printed twice fails" -body {
    ::logic_sim::read_result [case twice]
} -returnCodes error -match glob -result "*line 4: failures printed twice"

test read-no-figure "a missing figure fails" -body {
    ::logic_sim::read_result [case no_figure]
} -returnCodes error -match glob -result "*no unknown_outputs line"

test read-after-end "text after the end line fails" -body {
    ::logic_sim::read_result [case after_end]
} -returnCodes error -match glob -result "*text after the end line*"

test read-fail-count "fail lines that do not add up to the failures figure fail" -body {
    ::logic_sim::read_result [case fail_count]
} -returnCodes error -match glob -result "*21 fail lines against failures = 20"

test read-bits-count "unknown bits that do not add up to the figure fail" -body {
    ::logic_sim::read_result [case bits_count]
} -returnCodes error -match glob -result "*160 bits against unknown_outputs = 128"

# ---- both views together ----------------------------------------------------------------------

set pass [::logic_sim::read_result [case pass]]
set reset [::logic_sim::read_result [case sync_reset]]
set short [::logic_sim::read_result [case gate_short]]

test combine-sum "failures and unknown bits of the views add up" -body {
    set c [::logic_sim::combine [list $reset $short]]
    dict get $c failures
} -result 23

test combine-orders "the fewest codes checked, in either order" -body {
    set a [::logic_sim::combine [list $pass $short]]
    set b [::logic_sim::combine [list $short $pass]]
    list [dict get $a codes_checked] [dict get $b codes_checked] \
        [dict get $a failures] [dict get $b failures] \
        [dict get $a unknown_outputs] [dict get $b unknown_outputs]
} -result {255 255 2 2 5 5}

test combine-none "no result fails" -body {
    ::logic_sim::combine {}
} -returnCodes error -result "no bench result"

# ---- the script: stand-ins for iverilog and vvp (tests/cases/logic_sim_bin) ------------------

set netlist [makeFile "module mapli_logic; endmodule\n" fake_netlist.v]
set cells [makeDirectory fake_cells]
makeFile "" [file join $cells sg13g2_stdcell.v]
makeFile "" [file join $cells sg13g2_udp.v]
set fakebin [file join $cases logic_sim_bin]

# Runs the script in its own tclsh with PATH and the FAKE_ variables; returns exit status,
# stdout and stderr.
proc script {path vars {extra {}}} {
    set dir [makeDirectory fake_run]
    file delete -force {*}[glob -nocomplain -directory $dir *]
    set names {PATH SIGNOFF_DIR FAKE_IVERILOG_FAIL FAKE_RTL FAKE_GATE FAKE_VVP_RC}
    set saved {}
    foreach v $names {
        if {[info exists ::env($v)]} { dict set saved $v $::env($v) }
        unset -nocomplain ::env($v)
    }
    set ::env(PATH) $path
    set ::env(SIGNOFF_DIR) $dir
    dict for {v value} $vars { set ::env($v) $value }
    set err [makeFile "" stderr.txt]
    set rc [catch {exec [info nameofexecutable] [file join $::root scripts logic_sim.tcl] \
                       --netlist $::netlist --cells $::cells {*}$extra 2> $err} out]
    foreach v $names { unset -nocomplain ::env($v) }
    dict for {v value} $saved { set ::env($v) $value }
    set f [open $err]; set e [read $f]; close $f
    return [list $rc $out $e]
}
set fakepath "$fakebin:/bin:/usr/bin"

test script-figures "the figures of both views, in signoff's form" -body {
    lindex [script $fakepath [list FAKE_RTL [case sync_reset] FAKE_GATE [case gate_short]]] 1
} -result "logic_sim: rtl view: 21 failed checks, 256 codes checked, 160 unknown output bits
logic_sim: gate view: 2 failed checks, 255 codes checked, 5 unknown output bits
failures = 23
codes_checked = 255
unknown_outputs = 165"

test script-pass "a clean run of both views" -body {
    set r [script $fakepath [list FAKE_RTL [case pass] FAKE_GATE [case pass_gate]]]
    list [lindex $r 0] [lrange [split [lindex $r 1] \n] 2 end]
} -result {0 {{failures = 0} {codes_checked = 256} {unknown_outputs = 0}}}

test script-no-tool "no iverilog on the path: exit 1, no figure" -body {
    set r [script [makeDirectory fake_emptybin] {}]
    list [lindex $r 0] [string match "*= *" [lindex $r 1]] [string match "*missing tool: iverilog*" [lindex $r 2]]
} -result {1 0 1}

test script-compile "a failed compilation: exit 1, no figure" -body {
    set r [script $fakepath [list FAKE_IVERILOG_FAIL 1 FAKE_RTL [case pass] FAKE_GATE [case pass_gate]]]
    list [lindex $r 0] [string match "*= *" [lindex $r 1]] [string match "*rtl view did not compile*" [lindex $r 2]]
} -result {1 0 1}

test script-no-output "a bench that wrote nothing: exit 1, no figure" -body {
    set r [script $fakepath {}]
    list [lindex $r 0] [string match "*= *" [lindex $r 1]] [string match "*missing bench output*rtl.txt*" [lindex $r 2]]
} -result {1 0 1}

test script-gate-truncated "a gate-level run that stopped before its end: exit 1, no figure" -body {
    set r [script $fakepath [list FAKE_RTL [case pass] FAKE_GATE [case truncated]]]
    list [lindex $r 0] [string match "*= *" [lindex $r 1]] [string match "*no end line*" [lindex $r 2]]
} -result {1 0 1}

test script-sim-status "a simulator that exits non-zero after a complete output: exit 1" -body {
    set r [script $fakepath [list FAKE_RTL [case pass] FAKE_GATE [case pass_gate] FAKE_VVP_RC 1]]
    list [lindex $r 0] [string match "*= *" [lindex $r 1]] [string match "*simulation failed*" [lindex $r 2]]
} -result {1 0 1}

test script-wrong-view "an RTL run whose output names the gate view: exit 1" -body {
    set r [script $fakepath [list FAKE_RTL [case pass_gate] FAKE_GATE [case pass_gate]]]
    list [lindex $r 0] [string match "*not the rtl view*" [lindex $r 2]]
} -result {1 1}

test script-no-netlist "no synthesised netlist: exit 1, no figure" -body {
    set r [script $fakepath [list FAKE_RTL [case pass] FAKE_GATE [case pass_gate]] \
               [list --netlist [file join [temporaryDirectory] none.v]]]
    list [lindex $r 0] [string match "*= *" [lindex $r 1]] [string match "*missing netlist*" [lindex $r 2]]
} -result {1 0 1}

cleanupTests
file delete -force $tmp
