# mapli_logic through the OpenROAD flow
package require json

set ::lf_root [file dirname [file dirname [file normalize [info script]]]]

# lf_number TEXT WHAT: TEXT as a double, or an error naming WHAT.
proc lf_number {text what} {
    if {![string is double -strict $text]} {
        error "$what: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# lf_read PATH: the text of PATH; a missing file is an error.
proc lf_read {path} {
    if {![file readable $path]} {
        error "missing report: $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# lf_metric PATH KEY: one value of a flow metrics file (logs/.../*.json).
proc lf_metric {path key} {
    set text [lf_read $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "$path: $metrics"
    }
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    return [lf_number [dict get $metrics $key] "$path $key"]
}

# lf_route_violations PATH: the DRC count after the last detailed-routing iteration.
proc lf_route_violations {path} {
    set n [lf_metric $path detailedroute__route__drc_errors]
    if {$n < 0 || $n != round($n)} {
        error "$path: DRC count $n is not a count"
    }
    return [expr {int($n)}]
}

# lf_corner_slack PATH: {corner {max S min S} ...} from the flow's corner report, each S the
# worst over the path groups. Every non-blank line must be one the report writes.
proc lf_corner_slack {path} {
    set result [dict create]
    set corner {}
    set delay {}
    set n 0
    foreach line [split [lf_read $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Group\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^Corner:\s+(\S+)$} $line -> corner]} {
            set delay {}
            continue
        }
        if {[regexp {^Path type:\s+(max|min)$} $line -> delay]} {
            if {$corner eq ""} { error "$path:$n: path type before any corner" }
            if {[dict exists $result $corner $delay]} {
                error "$path:$n: $corner $delay given twice"
            }
            dict set result $corner $delay {}
            continue
        }
        if {[regexp {^(\S+)\s+(\S+)$} $line -> group slack] && $delay ne ""} {
            set s [lf_number $slack "$path:$n: slack of $group"]
            set worst [dict get $result $corner $delay]
            if {$worst eq "" || $s < $worst} { dict set result $corner $delay $s }
            continue
        }
        error "$path:$n: unreadable line '$line'"
    }
    return $result
}

# lf_worst SLACK DELAY CORNERS: the worst slack of DELAY (max or min) over CORNERS, each of
# which must have at least one path group.
proc lf_worst {slack delay corners} {
    set worst {}
    foreach c $corners {
        if {![dict exists $slack $c $delay] || [dict get $slack $c $delay] eq ""} {
            error "no $delay slack at corner $c"
        }
        set s [dict get $slack $c $delay]
        if {$worst eq "" || $s < $worst} { set worst $s }
    }
    return $worst
}

# lf_sdc_commands TEXT NAME: the lines of an SDC that run command NAME.
proc lf_sdc_commands {text name} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[lindex [split $line] 0] eq $name} { lappend found $line }
    }
    return $found
}

# lf_period PATH PORT: the period of the one clock created on PORT in the SDC.
proc lf_period {path port} {
    set periods {}
    foreach line [lf_sdc_commands [lf_read $path] create_clock] {
        if {![regexp {\[get_ports\s+\{?([^\]\}\s]+)\}?\s*\]} $line -> p] || $p ne $port} {
            continue
        }
        if {![regexp -- {-period\s+(\S+)} $line -> text]} {
            error "$path: create_clock on $port without a period"
        }
        lappend periods [lf_number $text "$path: period"]
    }
    if {[llength $periods] != 1} {
        error "$path: [llength $periods] clocks on port $port, not one"
    }
    set t [lindex $periods 0]
    if {$t <= 0} { error "$path: period $t" }
    return $t
}

# lf_pick FLAGS CHOICES: those of CHOICES given in FLAGS, or all of them if none is.
proc lf_pick {flags choices} {
    set chosen {}
    foreach f $choices { if {$f in $flags} { lappend chosen $f } }
    return [expr {[llength $chosen] ? $chosen : $choices}]
}

# lf_derate_pct PATH: the smallest on-chip-variation derate, in %, over early and late, cell
# and net delays, clock and data paths, rising and falling: |factor - 1| in the direction that
# makes the check harder. Design-wide set_timing_derate lines only; later ones override
# earlier ones as in SDC; a delay never derated counts 0 %.
proc lf_derate_pct {path} {
    set factor [dict create]
    foreach line [lf_sdc_commands [lf_read $path] set_timing_derate] {
        if {[string first {[} $line] >= 0} { continue }
        set flags {}
        set values {}
        foreach word [lrange [split [regsub -all {\s+} $line " "]] 1 end] {
            if {[string match -* $word] && ![string is double -strict $word]} {
                if {$word ni {-early -late -cell_delay -net_delay -cell_check -clock -data -rise -fall}} {
                    error "$path: set_timing_derate flag $word"
                }
                lappend flags $word
            } else {
                lappend values [lf_number $word "$path: derate"]
            }
        }
        if {[llength $values] != 1} {
            error "$path: set_timing_derate with [llength $values] values: $line"
        }
        set els [lf_pick $flags {-early -late}]
        set kinds [lsearch -all -inline -regexp $flags {^-(cell|net)_delay$}]
        if {![llength $kinds] && "-cell_check" ni $flags} { set kinds {-cell_delay -net_delay} }
        set paths [lf_pick $flags {-clock -data}]
        set edges [lf_pick $flags {-rise -fall}]
        foreach el $els {
            foreach kind $kinds {
                foreach clk $paths {
                    foreach edge $edges {
                        dict set factor "$el $kind $clk $edge" [lindex $values 0]
                    }
                }
            }
        }
    }
    set pct {}
    foreach el {-early -late} {
        foreach kind {-cell_delay -net_delay} {
            foreach clk {-clock -data} {
                foreach edge {-rise -fall} {
                    set key "$el $kind $clk $edge"
                    set f [expr {[dict exists $factor $key] ? [dict get $factor $key] : 1.0}]
                    set p [expr {$el eq "-early" ? (1.0 - $f) * 100 : ($f - 1.0) * 100}]
                    if {$pct eq "" || $p < $pct} { set pct $p }
                }
            }
        }
    }
    return $pct
}

# lf_figures WORK: the five figures of a finished flow under WORK_HOME = WORK.
proc lf_figures {work} {
    set tail [file join ihp-sg13g2 mapli_logic base]
    set logs [file join $work logs $tail]
    set reports [file join $work reports $tail]
    set results [file join $work results $tail]

    set drc [lf_route_violations [file join $logs 5_2_route.json]]
    set slack [lf_corner_slack [file join $reports 6_corner_slack.rpt]]
    set setup [lf_worst $slack max {slow fast}]
    set hold [lf_worst $slack min {slow fast}]
    # the corner report must agree with the flow's own worst slack over all its corners
    set final [file join $logs 6_report.json]
    foreach {name value key} [list setup $setup finish__timing__setup__ws \
                                   hold $hold finish__timing__hold__ws] {
        set metric [lf_metric $final $key]
        if {abs($metric - $value) > 1e-3} {
            error "worst $name slack $value ns over slow and fast, but the flow's $key is $metric"
        }
    }
    set sdc [file join $results 6_final.sdc]
    return [dict create route_violations $drc setup_slack_ns $setup hold_slack_ns $hold \
                period_ns [lf_period $sdc CLK] derate_pct [lf_derate_pct $sdc]]
}

# lf_format X: X to 0.1 ps, trailing zeros dropped.
proc lf_format {x} {
    set s [format %.4f $x]
    set s [string trimright [string trimright $s 0] .]
    return [expr {$s eq "-0" ? "0" : $s}]
}

proc lf_main {} {
    foreach var {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($var)] || $::env($var) eq ""} { error "$var is not set" }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
    } else {
        set work [file join $::lf_root build logic_flow]
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    # the flow's make takes nothing from a calling make
    foreach var {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($var) }
    set start [clock seconds]
    if {[catch {exec make -C $::env(FLOW_HOME) \
                    DESIGN_CONFIG=[file join $::lf_root flow config.mk] \
                    WORK_HOME=$work finish >& $log} msg]} {
        set tail [lrange [split [string trimright [lf_read $log]] \n] end-15 end]
        error "the flow failed ($log):\n[join $tail \n]"
    }
    puts stderr "logic_flow: the flow took [expr {[clock seconds] - $start}] s, log $log"
    set figures [lf_figures $work]
    puts "route_violations = [dict get $figures route_violations]"
    foreach name {setup_slack_ns hold_slack_ns period_ns derate_pct} {
        puts "$name = [lf_format [dict get $figures $name]]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch lf_main msg]} {
        puts stderr "logic_flow: $msg"
        exit 1
    }
}
