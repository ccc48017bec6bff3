# post_startup.tcl: start-up time of mapli_bias

namespace eval ::startup {}

# A finite number, or an error naming what it was read from.
proc ::startup::number {text what} {
    if {![string is double -strict $text] || $text != $text || abs($text) == Inf} {
        error "$what: not a finite number: \"$text\""
    }
    return [expr {double($text)}]
}

# The single number in a file.
proc ::startup::read_number {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set f [open $path r]
    set text [string trim [read $f]]
    close $f
    if {$text eq ""} {
        error "empty file $path"
    }
    if {[llength [split $text]] != 1} {
        error "$path: expected one number, got \"$text\""
    }
    return [number $text $path]
}

# A waveform file of lines "time value": a flat list t0 v0 t1 v1 ... with time not
# decreasing. Blank lines are skipped; any other line that is not two numbers is an error.
proc ::startup::read_waveform {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set wave {}
    set n 0
    set tprev -Inf
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $n: expected \"time value\", got \"$line\""
        }
        set t [number [lindex $fields 0] "$path line $n"]
        set v [number [lindex $fields 1] "$path line $n"]
        if {$t < $tprev} {
            error "$path line $n: time goes back ($t after $tprev)"
        }
        set tprev $t
        lappend wave $t $v
    }
    if {[llength $wave] == 0} {
        error "empty file $path"
    }
    return $wave
}

# Start-up time in seconds: (last sample time at which |I - Iref| > tol * Iref) - tramp_end,
# floored at 0. Error if Iref is not positive, or if the last sample is still outside the band
# (the current never settles within the run).
proc ::startup::start_time {wave iref tramp_end {tol 0.02}} {
    if {$iref <= 0} {
        error "reference current $iref is not positive"
    }
    if {[llength $wave] < 2 || [llength $wave] % 2} {
        error "waveform needs time/value pairs"
    }
    set band [expr {$tol * $iref}]
    set tlast_out ""
    set last_in 0
    foreach {t i} $wave {
        if {abs($i - $iref) > $band} {
            set tlast_out $t
            set last_in 0
        } else {
            set last_in 1
        }
    }
    if {!$last_in} {
        set tend [lindex $wave end-1]
        set iend [lindex $wave end]
        error [format "current %.4g A at the end of the run (t = %.4g s) is not within %g %% of Iref %.4g A" \
                   $iend $tend [expr {100.0 * $tol}] $iref]
    }
    if {$tlast_out eq ""} {
        return 0.0
    }
    return [expr {max(0.0, $tlast_out - $tramp_end)}]
}

# The figures from a run folder, as a dict: start_us and iref_ua.
proc ::startup::figures {dir} {
    set iref [read_number [file join $dir startup_ref.txt]]
    set tramp_end [read_number [file join $dir startup_ramp.txt]]
    set wave [read_waveform [file join $dir startup.txt]]
    set ts [start_time $wave $iref $tramp_end]
    return [dict create start_us [expr {$ts * 1e6}] iref_ua [expr {$iref * 1e6}]]
}

if {[info script] eq $::argv0} {
    if {[catch {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set fig [::startup::figures $::env(SIGNOFF_DIR)]
    } msg]} {
        puts stderr "post_startup: ERROR: $msg"
        exit 1
    }
    puts [format "start_us = %.4f" [dict get $fig start_us]]
    puts [format "iref_ua = %.4f" [dict get $fig iref_ua]]
}
