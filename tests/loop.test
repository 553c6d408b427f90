# ----------------------------------------------------------------------
# loop.test  Tian probes of the loop bench on a known loop
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $cases tmp loop_[pid]]
set deck    [file join $cases tian_known.sp]
source [file join $root tcl measure.tcl]
file mkdir $scratch

# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------
# Worked out by hand in the comments of tests/cases/tian_known.sp.

set known_t0_db     20.0
set known_fc_mhz    101.447
set known_pm_deg    59.373
set known_cm_t0_db  -33.979
set known_single_db -1.241

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected +- $tolerance"
}

# The deck runs once and its log serves every case. ngspice reads the
# .spiceinit of its working folder before SPICE_USERINIT_DIR, so both
# point at the scratch folder, and the compatibility note in the log
# shows that the file was read.
proc known_log {} {
    if {[info exists ::known_log]} {
        return $::known_log
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH, so $::deck cannot run"
    }
    write_text [file join $::scratch .spiceinit] [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
        ""} \n]
    set log [file join $::scratch tian_known.log]

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $::scratch
    set here [pwd]
    cd $::scratch
    set failed [catch {exec ngspice -b $::deck >& $log} message]
    cd $here
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved

    if {$failed} {
        error "ngspice failed on $::deck: $message"
    }
    if {![string match "*Compatibility modes selected: hs a*" [read_text $log]]} {
        error "ngspice did not read [file join $::scratch .spiceinit]"
    }
    set ::known_log $log
    return $log
}

# ----------------------------------------------------------------------
# Shared code
# ----------------------------------------------------------------------

test loop-1.1 {the loop bench and the known deck take their margins from tian.inc} -body {
    set uses {}
    foreach path [list [file join $root benches loop.sp] $deck] {
        set text [read_text $path]
        lappend uses [regexp -all -line {^\.include \S*benches/tian\.inc$} $text] \
            [regexp -all -line {^\s*define\s+tian\M} $text]
    }
    list $uses [regexp -all -line {^\s*define\s+tian\M} [read_text [file join $root benches tian.inc]]]
} -result {{3 0 3 0} 1}

# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------

test loop-2.1 {differential loop, antiphase probes, gives the known margin} -body {
    set figures [measure::log_figures [known_log] {t0_feedback_db fc_feedback_mhz pm_feedback_deg}]
    list [near [dict get $figures t0_feedback_db] $known_t0_db 0.1] \
        [near [dict get $figures fc_feedback_mhz] $known_fc_mhz [expr {0.02 * $known_fc_mhz}]] \
        [near [dict get $figures pm_feedback_deg] $known_pm_deg 1.0]
} -result {ok ok ok}

test loop-2.2 {common-mode loop, in-phase probes, gives the known gain and no crossing} -body {
    set figures [measure::log_figures [known_log] {t0_stage1_cm_db t_max_stage1_cm_db}]
    list [near [dict get $figures t0_stage1_cm_db] $known_cm_t0_db 0.1] \
        [near [dict get $figures t_max_stage1_cm_db] $known_cm_t0_db 0.1] \
        [catch {measure::log_figures [known_log] pm_stage1_cm_deg} message] $message
} -match glob -result {ok ok 1 {figure 'pm_stage1_cm_deg' is missing from *}}

# ----------------------------------------------------------------------
# One probe, the other loop closed (DR3)
# ----------------------------------------------------------------------

test loop-3.1 {one probe with the other loop closed misses the known loop gain} -body {
    set figures [measure::log_figures [known_log] {t0_single_db t_max_single_db}]
    set single [dict get $figures t0_single_db]
    list [near $single $known_single_db 0.05] \
        [expr {$known_t0_db - $single > 20.0}] \
        [expr {[dict get $figures t_max_single_db] < 0.0}] \
        [catch {measure::log_figures [known_log] pm_single_deg} message] $message
} -match glob -result {ok 1 1 1 {figure 'pm_single_deg' is missing from *}}

# ----------------------------------------------------------------------
# Garbled output
# ----------------------------------------------------------------------

test loop-4.1 {a garbled margin in the log fails} -body {
    set count [regsub -line {^(pm_feedback_deg = )\S+$} [read_text [known_log]] {\15.9.3} garbled]
    if {$count != 1} {
        error "pm_feedback_deg is printed $count times, so it could not be garbled"
    }
    set path [file join $scratch garbled.log]
    write_text $path $garbled
    measure::log_figures $path {fc_feedback_mhz pm_feedback_deg}
} -returnCodes error -match glob -result {figure 'pm_feedback_deg' in * is not a number: '5.9.3'}

file delete -force $scratch
cleanupTests
