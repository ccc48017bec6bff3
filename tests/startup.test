# Tests of scripts/post_startup.tcl

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts post_startup.tcl]

# A waveform sampled every dt from 0 to tstop: a flat list "t i" of [apply fn t].
proc sampled {fn tstop dt} {
    set wave {}
    set n [expr {int(round($tstop / $dt))}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * $dt}]
        lappend wave $t [apply $fn $t]
    }
    return $wave
}

# Writes the three files of a run folder and returns the folder.
proc run_folder {name iref tramp wave} {
    set dir [makeDirectory $name]
    set f [open [file join $dir startup_ref.txt] w]; puts $f $iref; close $f
    set f [open [file join $dir startup_ramp.txt] w]; puts $f $tramp; close $f
    set f [open [file join $dir startup.txt] w]
    foreach {t i} $wave { puts $f [format " %.10e %.10e " $t $i] }
    close $f
    return $dir
}

set iref 2.5e-6
# rises from 0 after t0 = 1 us with tau = 1 us: within 2 % from t0 + tau*ln(50) = 4.912 us
set rise {{t} {expr {$t < 1e-6 ? 0.0 : 2.5e-6 * (1.0 - exp(-($t - 1e-6) / 1e-6))}}}
# starts 50 % high and decays with tau = 2 us: within 2 % from 2 us * ln(25) = 6.438 us
set fall {{t} {expr {2.5e-6 * (1.0 + 0.5 * exp(-$t / 2e-6))}}}

test start-rise "rising waveform: start time after a 1 us ramp end, 10 ns samples" -body {
    set ts [::startup::start_time [sampled $rise 40e-6 10e-9] $iref 1e-6]
    # expected 4.912 - 1.0 = 3.912 us, within one sample
    expr {abs($ts * 1e6 - 3.912) < 0.011}
} -result 1

test start-fall "waveform settling from above: the band is two-sided" -body {
    set ts [::startup::start_time [sampled $fall 40e-6 10e-9] $iref 0.5e-6]
    # expected 6.438 - 0.5 = 5.938 us
    expr {abs($ts * 1e6 - 5.938) < 0.011}
} -result 1

test start-ramp-order "the ramp end is subtracted, not added" -body {
    set wave [sampled $rise 40e-6 10e-9]
    set a [::startup::start_time $wave $iref 0.0]
    set b [::startup::start_time $wave $iref 2e-6]
    expr {abs(($a - $b) * 1e6 - 2.0) < 1e-9}
} -result 1

test start-floor "settled before the ramp ends: 0" -body {
    ::startup::start_time [sampled $rise 40e-6 10e-9] $iref 10e-6
} -result 0.0

test start-tolerance "the 2 % band, not 1 % or 4 %" -body {
    # 3 % high until 5 us, then exact: outside a 2 % band until 5 us
    set wave {0 0 1e-6 2.575e-6 5e-6 2.575e-6 5.01e-6 2.5e-6 20e-6 2.5e-6}
    list [expr {[::startup::start_time $wave $iref 0.0] == 5e-6}] \
        [::startup::start_time $wave $iref 0.0 0.04]
} -result {1 0.0}

test dead-loop "a waveform that stays at 1 nA against Iref 2.5 uA fails" -body {
    ::startup::start_time [sampled {{t} {expr {1e-9}}} 40e-6 10e-9] $iref 1e-6
} -returnCodes error -match glob -result "*not within 2 % of Iref*"

test late-excursion "a current that leaves the band at the last sample fails" -body {
    ::startup::start_time {0 0 1e-6 2.5e-6 2e-6 2.5e-6 3e-6 1e-6} $iref 0.0
} -returnCodes error -match glob -result "*not within*"

test bad-iref "a non-positive Iref fails" -body {
    ::startup::start_time {0 0 1e-6 2.5e-6} 0.0 0.0
} -returnCodes error -match glob -result "*not positive*"

test files-good "figures from a run folder" -body {
    set dir [run_folder good $iref 1e-6 [sampled $rise 40e-6 10e-9]]
    set fig [::startup::figures $dir]
    list [expr {abs([dict get $fig start_us] - 3.912) < 0.011}] [dict get $fig iref_ua]
} -result {1 2.5}

test files-missing "a missing file fails" -body {
    set dir [run_folder missing $iref 1e-6 [sampled $rise 40e-6 10e-9]]
    file delete [file join $dir startup.txt]
    ::startup::figures $dir
} -returnCodes error -match glob -result "missing file*startup.txt"

test files-missing-ref "a missing reference file fails" -body {
    set dir [run_folder missingref $iref 1e-6 [sampled $rise 40e-6 10e-9]]
    file delete [file join $dir startup_ref.txt]
    ::startup::figures $dir
} -returnCodes error -match glob -result "missing file*startup_ref.txt"

test files-empty "an empty waveform file fails" -body {
    set dir [run_folder empty $iref 1e-6 {}]
    ::startup::figures $dir
} -returnCodes error -match glob -result "empty file*"

test files-garbled "a garbled line fails" -body {
    set dir [run_folder garbled $iref 1e-6 [sampled $rise 10e-6 10e-9]]
    set f [open [file join $dir startup.txt] a]; puts $f "1.1e-05 2.5e-06 ERROR"; close $f
    ::startup::figures $dir
} -returnCodes error -match glob -result "*line 1002: expected*"

test files-garbled-number "a line with a non-number fails" -body {
    ::startup::read_waveform [makeFile "0 0\n1e-6 abc\n" nonnumber.txt]
} -returnCodes error -match glob -result "*line 2: not a finite number*"

test files-nan "a nan value fails" -body {
    ::startup::read_waveform [makeFile "0 0\n1e-6 nan\n" nan.txt]
} -returnCodes error -match glob -result "*not a finite number*"

test files-backwards "time going back fails" -body {
    ::startup::read_waveform [makeFile "0 0\n2e-6 1e-6\n1e-6 2e-6\n" back.txt]
} -returnCodes error -match glob -result "*time goes back*"

test files-ref-garbled "a reference file with two numbers fails" -body {
    ::startup::read_number [makeFile "1e-6 2e-6" ref2.txt]
} -returnCodes error -match glob -result "*expected one number*"

# The script as signoff runs it: figures on good files, exit 1 and no figure otherwise.
test main-good "script prints both figures" -body {
    set dir [run_folder maingood $iref 1e-6 [sampled $rise 40e-6 10e-9]]
    set out [exec env SIGNOFF_DIR=$dir [info nameofexecutable] [file join $root scripts post_startup.tcl]]
    regexp {^start_us = 3\.91\d+\niref_ua = 2\.5000$} $out
} -result 1

test main-dead "script exits 1 and prints no figure for a dead loop" -body {
    set dir [run_folder maindead $iref 1e-6 [sampled {{t} {expr {1e-9}}} 40e-6 10e-9]]
    set code [catch {exec env SIGNOFF_DIR=$dir [info nameofexecutable] \
                         [file join $root scripts post_startup.tcl] 2>@1} out]
    list $code [regexp {start_us|iref_ua =} $out]
} -result {1 0}

test main-nodir "script exits 1 without SIGNOFF_DIR" -body {
    catch {exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $root scripts post_startup.tcl] 2>@1}
} -result 1

# cleanupTests resets the counts, and tcltest exits 0 on failures: keep the verdict
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
