# dac_inl bench: the code sweep in parts at once

set here [file dirname [file normalize [info script]]]
source [file join $here meas.tcl]

namespace eval mapli::inl {
    variable root [file dirname $::here]
    # the code ranges of benches/dac_inl.sp run at once, one ngspice (one thread) each; the
    # first also sweeps the buffer. At ss_cold ngspice falls back to gmin stepping at about
    # one code in three, some 45 s each (doc/failures.rst 54): one sweep of all 256 codes took
    # over 25 minutes, four parts 15 minutes.
    variable parts {{0 31} {32 63} {64 95} {96 127} {128 159} {160 191} {192 223} {224 255}}
}

proc mapli::inl::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

# deck DEST PARAMS: benches/dac_inl.sp with the signoff header and netlist after its title, its
# ".param" line replaced by ".param PARAMS" and its include of the top level made absolute.
proc mapli::inl::deck {dest params} {
    variable root
    set fh [open [file join $root benches dac_inl.sp]]
    set lines [split [read $fh] \n]
    close $fh
    set out [list [lindex $lines 0] ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    set np 0
    foreach l [lrange $lines 1 end] {
        if {[string match ".param *" $l]} { set l ".param $params"; incr np }
        if {$l eq ".include cells/mapli_dac.sp"} { set l ".include [file join $root cells mapli_dac.sp]" }
        lappend out $l
    }
    if {$np != 1} { error "benches/dac_inl.sp: expected one .param line, found $np" }
    set fh [open $dest w]
    puts $fh [join $out \n]
    close $fh
}

# log_errors LOG: the lines of an ngspice log that void its results (an error, an aborted or
# interrupted analysis); gmin stepping and its 'singular matrix' warnings are not among them.
proc mapli::inl::log_errors {log} {
    set bad {}
    foreach l [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|aborted|interrupted|Timestep too small} $l]} {
            lappend bad [string trim $l]
        }
    }
    return $bad
}

proc mapli::inl::main {} {
    variable parts
    set sd [env SIGNOFF_DIR]
    # start every part, then wait for each; each part's exit status goes to its rc file
    set i 0
    foreach r $parts {
        lassign $r lo hi
        set dir [file join $sd part$i]
        file delete -force $dir
        file mkdir $dir
        deck [file join $dir run.sp] "lo=$lo hi=$hi buf=[expr {$i == 0}]"
        exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1; echo $? > rc.new && mv rc.new rc} \
            sh $dir &
        incr i
    }
    # each part writes its rc file once its ngspice has ended (signoff's minutes bound the wait)
    set left [llength $parts]
    while {$left} {
        after 1000
        set left 0
        for {set i 0} {$i < [llength $parts]} {incr i} {
            if {![file exists [file join $sd part$i rc]]} { incr left }
        }
    }
    set files {}
    set gmin 0
    for {set i 0} {$i < [llength $parts]} {incr i} {
        set dir [file join $sd part$i]
        if {![file exists [file join $dir rc]]} { error "part $i: ngspice left no exit status" }
        set fh [open [file join $dir rc]]; set rc [string trim [read $fh]]; close $fh
        set fh [open [file join $dir run.log]]; set log [read $fh]; close $fh
        if {$rc ne "0"} { error "part $i: ngspice exited $rc" }
        set bad [log_errors $log]
        if {[llength $bad]} { error "part $i: [lindex $bad 0]" }
        incr gmin [regexp -all -line {^Note: Starting dynamic gmin stepping} $log]
        if {$i == 0} {
            if {![regexp -line {^amp_iin_pa = (\S+)} $log - iin]} { error "part 0: no amp_iin_pa" }
            file copy -force [file join $dir inl_buf.txt] [file join $sd inl_buf.txt]
        }
        lappend files [file join $dir inl_tap.txt]
    }
    set rows [mapli::meas::merge_taps $files]
    set fh [open [file join $sd inl_tap.txt] w]
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
    lassign [mapli::meas::read_vectors [file join $sd inl_buf.txt] 1] vin vout
    set inl [mapli::meas::compose_transfer $rows $vin $vout]
    set fh [open [file join $sd inl.txt] w]
    foreach r $inl { puts $fh [join $r " "] }
    close $fh
    dict merge [mapli::meas::inl_figures $inl] \
        [dict create amp_iin_pa [mapli::meas::num $iin amp_iin_pa] gmin_steppings $gmin]
}

mapli::meas::run dac_inl { mapli::inl::main }
