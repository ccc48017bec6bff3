# Tests of scripts/logic_flow.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
# report excerpts; whole run folders are put together from them in a temporary folder
set cases [file join $root tests cases logic_flow]
source [file join $root scripts logic_flow.tcl]

set tmpbase [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpbase mapli_logic_flow_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc case {name} { file join $::cases $name }

# fails BODY PATTERN: 1 if BODY raises an error whose message matches PATTERN.
proc fails {body pattern} {
    if {![catch {uplevel 1 $body} msg]} { return "no error" }
    expr {[string match $pattern $msg] ? 1 : "wrong error: $msg"}
}

# near A B: equal to 1e-9.
proc near {a b} { expr {abs($a - $b) < 1e-9} }

# work NAME ROUTE CORNERS FINAL SDC: a folder laid out as the flow leaves WORK_HOME, holding
# the named cases (an empty name leaves that report out); returns the folder.
proc work {name route corners final sdc} {
    set base [file join ihp-sg13g2 mapli_logic base]
    set w [file join $::tmp $name]
    foreach sub {logs reports results} { file mkdir [file join $w $sub $base] }
    foreach {case to} [list $route logs/5_2_route.json $corners reports/6_corner_slack.rpt \
                           $final logs/6_report.json $sdc results/6_final.sdc] {
        if {$case eq ""} { continue }
        set parts [split $to /]
        file copy -force [case $case] \
            [file join $w [lindex $parts 0] $base [lindex $parts 1]]
    }
    return $w
}

# ---- detailed routing's DRC count ---------------------------------------------------------------

test route-1.1 {the count after the last iteration, not an earlier one} -body {
    list [lf_route_violations [case route_drc3.json]] [lf_route_violations [case route_clean.json]]
} -result {3 0}

test route-1.2 {a metrics file without the total, with a text value, cut short, or missing fails} -body {
    list [fails {lf_route_violations [case route_no_total.json]} "*no detailedroute__route__drc_errors"] \
        [fails {lf_route_violations [case route_garbled.json]} "*not a number"] \
        [fails {lf_route_violations [case route_truncated.json]} "*route_truncated.json*"] \
        [fails {lf_route_violations [case route_none.json]} "missing report*"]
} -result {1 1 1 1}

# ---- worst slack over the corners ---------------------------------------------------------------

test slack-1.1 {slow listed first: setup worst at slow (its second group), hold worst at fast} -body {
    set s [lf_corner_slack [case corners_slow_first.rpt]]
    list [lf_worst $s max {slow fast}] [lf_worst $s min {slow fast}] \
        [dict get $s slow max] [dict get $s fast min]
} -result {7.8012 0.1491 7.8012 0.1491}

test slack-1.2 {fast listed first: setup worst at slow (second), hold worst at fast (first)} -body {
    set s [lf_corner_slack [case corners_fast_first.rpt]]
    list [lf_worst $s max {slow fast}] [lf_worst $s min {slow fast}] \
        [lf_worst $s max {fast slow}] [lf_worst $s min {fast slow}]
} -result {2.45 0.087 2.45 0.087}

test slack-1.3 {negative slack keeps its sign and is the worst} -body {
    set s [lf_corner_slack [case corners_negative.rpt]]
    list [lf_worst $s max {slow fast}] [lf_worst $s min {slow fast}]
} -result {-0.25 -0.04}

test slack-1.4 {a garbled slack, an error line in the report, or a missing report fails} -body {
    list [fails {lf_corner_slack [case corners_garbled.rpt]} "*:13: slack of clk: '0.4x42' is not a number"] \
        [fails {lf_corner_slack [case corners_error_line.rpt]} "*:9: unreadable line*"] \
        [fails {lf_corner_slack [case corners_none.rpt]} "missing report*"]
} -result {1 1 1}

test slack-1.5 {a corner's hold section missing or empty, or a corner left out, fails} -body {
    set a [lf_corner_slack [case corners_no_fast_hold.rpt]]
    set b [lf_corner_slack [case corners_empty_hold.rpt]]
    set c [lf_corner_slack [case corners_slow_only.rpt]]
    list [lf_worst $a max {slow fast}] [fails {lf_worst $a min {slow fast}} "no min slack at corner fast"] \
        [fails {lf_worst $b min {slow fast}} "no min slack at corner fast"] \
        [fails {lf_worst $c max {slow fast}} "no max slack at corner fast"]
} -result {7.8012 1 1 1}

# ---- clock period and derate from the SDC the flow wrote ----------------------------------------

test sdc-1.1 {the flow's SDC: 20 ns on CLK, 5 % early and late} -body {
    list [lf_period [case final.sdc] CLK] [near [lf_derate_pct [case final.sdc]] 5.0]
} -result {20.0 1}

test sdc-1.2 {the clock on CLK, not another port's; the smaller of early 3 % and late 8 %; a derate on one cell does not count} -body {
    list [lf_period [case uneven.sdc] CLK] [near [lf_derate_pct [case uneven.sdc]] 3.0]
} -result {12.5 1}

test sdc-1.3 {a later data-path derate overrides the design-wide late one} -body {
    near [lf_derate_pct [case late_low.sdc]] 2.0
} -result 1

test sdc-1.4 {nets not derated, or no derate at all, is 0 %} -body {
    list [near [lf_derate_pct [case cells_only.sdc]] 0.0] [near [lf_derate_pct [case no_derate.sdc]] 0.0]
} -result {1 1}

test sdc-1.5 {a garbled derate or period, no clock or two clocks on CLK, or no SDC fails} -body {
    list [fails {lf_derate_pct [case garbled_derate.sdc]} "*'1.O500' is not a number"] \
        [fails {lf_period [case garbled_period.sdc] CLK} "*'2O.0000' is not a number"] \
        [fails {lf_period [case no_clock.sdc] CLK} "*0 clocks on port CLK, not one"] \
        [fails {lf_period [case two_clocks.sdc] CLK} "*2 clocks on port CLK, not one"] \
        [fails {lf_derate_pct [case none.sdc]} "missing report*"]
} -result {1 1 1 1 1}

# ---- a whole run folder -------------------------------------------------------------------------

test figures-1.1 {the five figures of a run folder} -body {
    set f [lf_figures [work a route_clean.json corners_slow_first.rpt final_slow_first.json final.sdc]]
    list [dict get $f route_violations] [dict get $f setup_slack_ns] [dict get $f hold_slack_ns] \
        [dict get $f period_ns] [lf_format [dict get $f derate_pct]]
} -result {0 7.8012 0.1491 20.0 5}

test figures-1.2 {the other corner order, a DRC count and negative slack} -body {
    set f [lf_figures [work b route_drc3.json corners_fast_first.rpt final_fast_first.json uneven.sdc]]
    set g [lf_figures [work c route_clean.json corners_negative.rpt final_negative.json final.sdc]]
    list [dict get $f route_violations] [dict get $f setup_slack_ns] [dict get $f hold_slack_ns] \
        [dict get $f period_ns] [dict get $g setup_slack_ns] [dict get $g hold_slack_ns]
} -result {3 2.45 0.087 12.5 -0.25 -0.04}

test figures-1.3 {each report missing, or the flow's own worst slack not matching, fails} -body {
    set good {route_clean.json corners_slow_first.rpt final_slow_first.json final.sdc}
    set out {}
    foreach i {0 1 2 3} {
        lappend out [fails {lf_figures [work m$i {*}[lreplace $good $i $i {}]]} "missing report*"]
    }
    lappend out [fails {lf_figures [work d route_clean.json corners_slow_first.rpt final_hold_differs.json final.sdc]} \
                     "worst hold slack 0.1491 ns over slow and fast, but the flow's finish__timing__hold__ws is 0.4342"]
    lappend out [fails {lf_figures [work e route_clean.json corners_slow_first.rpt final_no_hold.json final.sdc]} \
                     "*no finish__timing__hold__ws"]
} -result {1 1 1 1 1 1}

test format-1.1 {figures printed to 0.1 ps with trailing zeros dropped} -body {
    list [lf_format 20.0] [lf_format 5.000000000000004] [lf_format 7.80123] [lf_format -0.25] \
        [lf_format -0.00001]
} -result {20 5 7.8012 -0.25 0}

# ---- the script itself --------------------------------------------------------------------------

# flow ENV: run scripts/logic_flow.tcl with the environment changed by ENV (name value ...,
# an empty value unsets); returns {exit_code stdout}.
proc flow {changes} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) [file join $::tmp run]
    foreach {k v} $changes {
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set rc [catch {exec [info nameofexecutable] [file join $::root scripts logic_flow.tcl] \
                       2>[file join $::tmp stderr.txt]} out opts]
    array unset ::env
    array set ::env $saved
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error $out }
        set code [lindex $ec 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    list $code $out
}

test script-1.1 {a flow that fails (no flow in FLOW_HOME) exits 1 and prints no figure} -body {
    file mkdir [file join $tmp noflow]
    flow [list FLOW_HOME [file join $tmp noflow]]
} -result {1 {}}

test script-1.2 {FLOW_HOME or PDK_ROOT unset exits 1 and prints no figure} -body {
    list [flow {FLOW_HOME {}}] [flow {PDK_ROOT {}}]
} -result {{1 {}} {1 {}}}

file delete -force $tmp
cleanupTests
