# logic_sim: the logic bench in Icarus
package require Tcl 8.6

namespace eval ::logic_sim {
    variable figures {failures codes_checked unknown_outputs}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A non-negative integer, or an error naming where it was read.
proc ::logic_sim::count {text what} {
    if {![regexp {^[0-9]+$} $text]} {
        error "$what: not a count: \"$text\""
    }
    return [scan $text %d]
}

# The bench's result file (benches/logic_tb.sv) as a dict: view, failures, codes_checked,
# unknown_outputs, details (its fail and unknown lines). The file must open with "view NAME",
# hold each figure once, and end with "end"; the fail lines must add up to failures and the
# unknown lines' bits to unknown_outputs. Anything else is an error.
proc ::logic_sim::read_result {path} {
    variable figures
    if {![file isfile $path] || ![file readable $path]} {
        error "missing bench output $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        error "$path: empty bench output"
    }
    set result [dict create details {}]
    set nfail 0
    set nbits 0
    set ended 0
    set n 0
    foreach line $lines {
        incr n
        set where "$path line $n"
        if {$ended} {
            error "$where: text after the end line: \"$line\""
        }
        if {$n == 1} {
            if {![regexp {^view (rtl|gate)$} $line -> view]} {
                error "$where: expected \"view rtl\" or \"view gate\", got \"$line\""
            }
            dict set result view $view
            continue
        }
        if {[regexp {^fail \S} $line]} {
            incr nfail
            dict lappend result details $line
        } elseif {[regexp {^unknown ([0-9]+) bits at } $line -> bits]} {
            incr nbits [count $bits $where]
            dict lappend result details $line
        } elseif {[regexp {^([a-z_]+) = (.*)$} $line -> name value]} {
            if {$name ni $figures} {
                error "$where: unknown figure \"$name\""
            }
            if {[dict exists $result $name]} {
                error "$where: $name printed twice"
            }
            dict set result $name [count $value $where]
        } elseif {$line eq "end"} {
            set ended 1
        } else {
            error "$where: unparsed line \"$line\""
        }
    }
    if {!$ended} {
        error "$path: no end line: the bench did not reach its end"
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "$path: no $name line"
        }
    }
    if {$nfail != [dict get $result failures]} {
        error "$path: $nfail fail lines against failures = [dict get $result failures]"
    }
    if {$nbits != [dict get $result unknown_outputs]} {
        error "$path: unknown lines add up to $nbits bits against unknown_outputs =\
               [dict get $result unknown_outputs]"
    }
    if {[dict get $result codes_checked] > 256} {
        error "$path: codes_checked = [dict get $result codes_checked] of 256 codes"
    }
    return $result
}

# The figures over the views' results: failures and unknown outputs added, and the codes
# checked of the view that checked fewest.
proc ::logic_sim::combine {results} {
    if {![llength $results]} {
        error "no bench result"
    }
    set failures 0
    set unknown 0
    set codes ""
    foreach r $results {
        incr failures [dict get $r failures]
        incr unknown [dict get $r unknown_outputs]
        set c [dict get $r codes_checked]
        if {$codes eq "" || $c < $codes} {
            set codes $c
        }
    }
    return [dict create failures $failures codes_checked $codes unknown_outputs $unknown]
}

# Compiles and runs one view in dir; returns its result. Logs: VIEW_compile.log, VIEW_sim.log.
proc ::logic_sim::run_view {view dir sources defines} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    foreach src $sources {
        if {![file isfile $src]} {
            error "missing source $src"
        }
    }
    set vvp [file join $dir $view.vvp]
    set out [file join $dir $view.txt]
    set clog [file join $dir ${view}_compile.log]
    set slog [file join $dir ${view}_sim.log]
    # no stale result may stand in for this run's
    file delete -force $vvp $out
    if {[catch {exec iverilog -g2012 {*}$defines -s logic_tb -o $vvp {*}$sources >& $clog}]} {
        error "the $view view did not compile (see $clog)"
    }
    if {![file isfile $vvp]} {
        error "the $view view did not compile: no $vvp (see $clog)"
    }
    if {[catch {exec vvp -n $vvp +out=$out >& $slog}]} {
        error "the $view view's simulation failed (see $slog)"
    }
    set result [read_result $out]
    if {[dict get $result view] ne $view} {
        error "$out: the bench ran the [dict get $result view] view, not the $view view"
    }
    return $result
}

# Both views: the RTL, and the synthesised netlist with the kit's standard-cell models.
proc ::logic_sim::run {root dir netlist cells} {
    set bench [file join $root benches logic_tb.sv]
    set rtl [list [file join $root rtl mapli_decoder.sv] [file join $root rtl mapli_logic.sv]]
    if {![file isfile $netlist]} {
        error "missing netlist $netlist (make logic)"
    }
    set models [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
    file mkdir $dir
    set results {}
    lappend results [run_view rtl $dir [list $bench {*}$rtl] {}]
    lappend results [run_view gate $dir [list $bench $netlist {*}$models] {-DGATE}]
    return $results
}

proc ::logic_sim::main {argv} {
    variable root
    set usage "usage: tclsh scripts/logic_sim.tcl ?--netlist FILE? ?--cells DIR?"
    set netlist [file join $root build logic mapli_logic.v]
    set cells ""
    if {[llength $argv] % 2} {
        error $usage
    }
    foreach {opt value} $argv {
        switch -- $opt {
            --netlist { set netlist [file normalize $value] }
            --cells   { set cells [file normalize $value] }
            default   { error $usage }
        }
    }
    if {$cells eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build logic_sim]
    }
    set results [run $root $dir $netlist $cells]
    foreach r $results {
        set v [dict get $r view]
        puts [format "logic_sim: %s view: %d failed checks, %d codes checked, %d unknown output bits" \
                  $v [dict get $r failures] [dict get $r codes_checked] [dict get $r unknown_outputs]]
        # the first details to the log (stderr: they are no figures)
        foreach line [lrange [dict get $r details] 0 9] {
            puts stderr "logic_sim: $v: $line"
        }
    }
    return [combine $results]
}

if {[info script] eq $::argv0} {
    if {[catch {::logic_sim::main $::argv} fig]} {
        puts stderr "logic_sim: ERROR: $fig"
        exit 1
    }
    foreach name $::logic_sim::figures {
        puts "$name = [dict get $fig $name]"
    }
}
