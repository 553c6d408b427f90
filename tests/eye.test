# ----------------------------------------------------------------------
# eye.test  eye record, its testbench and its level search
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $cases tmp eye_[pid]]
source [file join $root tcl eye.tcl]
file mkdir $scratch

proc relative_error {value expected} {
    return [expr {abs($value / $expected - 1.0)}]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Records on the hand-written parameters
# ----------------------------------------------------------------------
# tests/cases/eye_params.svh puts the model's poles far above the
# receiver and leaves only its white input noise. 40 steps to the bit
# keep the records short.

set eye_zt_ohm 10.0e3
set eye_in_a   1.0e-11
set eye_i1     4.8e-6
set eye_i0     1.2e-6

proc eye_record {name noise bits seed} {
    global cases scratch eye_i1 eye_i0
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    set params [file join $folder bunta_params.svh]
    file copy -force [file join $cases eye_params.svh] $params
    set image [file join $folder eye_tb.vvp]
    eye::compile $params $image eye_tb {section.sv eye_tb.sv bunta.sv reference_receiver.sv} \
        [list -P eye_tb.STEPS_PER_UI=40 -P eye_tb.PHASE_STEPS=1 -P eye_tb.NOISE=$noise]
    set output [exec vvp -n $image +i1=$eye_i1 +i0=$eye_i0 +bits=$bits +seed=$seed]
    return [measure::text_figures $output {q_measured mean1_v mean0_v sigma1_v sigma0_v
        eye_height_mv bit_errors bit_errors_complete} "eye_tb"]
}

# Input noise after the model's poles and the receiver, from the density
# and the noise bandwidth. The result is 108.4 nA, a noise bandwidth of
# 117.6 MHz.
proc worked_sigma_a {} {
    global eye_in_a
    set pi [expr {acos(-1.0)}]
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 240} {incr i} {
        set f  [expr {1.0e4 * 10.0 ** ($i / 40.0)}]
        set w  [expr {2.0 * $pi * $f}]
        set w1 [expr {2.0 * $pi * 4.0e9}]
        set stage1 [expr {$w1 * $w1 / hypot($w1 * $w1 - $w * $w, $w * $w1 / 0.5)}]
        set stage2 [expr {1.0 / hypot(1.0, $f / 8.0e9)}]
        lappend frequencies $f
        lappend densities [expr {$eye_in_a * $stage1 * $stage2}]
    }
    return [expr {sqrt([model::integrate_power $frequencies $densities 1.0e4 1.0e10 112.5e6])}]
}

test eye-1.1 {with the noise off the eye height is the OMA times Zt and no bit is wrong} -body {
    set eye [eye_record quiet 0 2000 1]
    set oma_v [expr {($eye_i1 - $eye_i0) * $eye_zt_ohm}]
    list [expr {[relative_error [expr {1e-3 * [dict get $eye eye_height_mv]}] $oma_v] < 0.02}] \
         [expr {[relative_error [expr {[dict get $eye mean1_v] - [dict get $eye mean0_v]}] $oma_v] < 0.02}] \
         [expr {int([dict get $eye bit_errors])}] [expr {int([dict get $eye bit_errors_complete])}]
} -result {1 1 0 1}

test eye-1.2 {one white noise density gives its worked sigma and Q, and the estimate agrees} -body {
    set eye [eye_record noisy 1 3000 1]
    set sigma_a [worked_sigma_a]
    set q_worked [expr {($eye_i1 - $eye_i0) / (2.0 * $sigma_a)}]
    set q_measured [dict get $eye q_measured]
    list [format %.1f [expr {1e9 * $sigma_a}]] \
         [expr {[relative_error [dict get $eye sigma1_v] [expr {$sigma_a * $eye_zt_ohm}]] < 0.05}] \
         [expr {[relative_error [dict get $eye sigma0_v] [expr {$sigma_a * $eye_zt_ohm}]] < 0.05}] \
         [expr {[relative_error $q_measured $q_worked] < 0.05}] \
         [expr {[relative_error [eye::estimate $eye_i1 $eye_i0 [expr {1e9 * $sigma_a}]] $q_measured] < 0.05}]
} -result {108.4 1 1 1 1}

# ----------------------------------------------------------------------
# Light levels and the estimate
# ----------------------------------------------------------------------

# -20 dBm is 3 uA at 0.3 A/W, split 3.981 to 1 by 6 dB of extinction.
test eye-2.1 {dBm gives the currents of a one and a zero} -body {
    list [lmap current [eye::currents -20.0] {format %.5e $current}] \
         [lmap current [eye::currents -30.0] {format %.5e $current}]
} -result {{4.79544e-06 1.20456e-06} {4.79544e-07 1.20456e-07}}

test eye-2.2 {the estimate is the OMA over twice the filtered sigma} -body {
    list [format %.3f [eye::estimate 4.8e-6 1.2e-6 100.0]] \
         [format %.3f [eye::estimate 7.290016e-7 1.831169e-7 38.822]]
} -result {18.000 7.031}

# ----------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------

set sensitivities [dict create \
    tt      {sensitivity_dbm -28.18} \
    ss_cold {sensitivity_dbm -29.03} \
    ff_hot  {sensitivity_dbm -27.25} \
    ff_cold {sensitivity_dbm -28.36}]

test eye-3.1 {the worst sensitivity is picked in either order} -body {
    list [eye::worst_corner $sensitivities {tt ss_cold ff_hot ff_cold}] \
         [eye::worst_corner $sensitivities {ff_cold ff_hot ss_cold tt}] \
         [eye::worst_corner $sensitivities {ff_hot tt}] \
         [eye::worst_corner $sensitivities {ss_cold tt}] \
         [eye::worst_corner $sensitivities {tt ss_cold}]
} -result {ff_hot ff_hot ff_hot tt tt}

test eye-3.2 {a corner with no sensitivity, or no corner, fails} -body {
    list [catch {eye::worst_corner $sensitivities {tt ss_hot}} missing] $missing \
         [catch {eye::worst_corner $sensitivities {}} none] $none
} -result {1 {no sensitivity for ss_hot} 1 {no corners to pick from}}

test eye-3.3 {corner names are read from the corner tables alone} -body {
    set path [file join $scratch corners.toml]
    write_text $path [join {
        {[[corner]]} {name    = "slow"} {vdd     = 1.62} {}
        {[[spec]]} {name   = "gain"} {}
        {[[corner]]} {process = "ff"} {name    = "fast"}
    } \n]
    eye::corner_names $path
} -result {slow fast}

# ----------------------------------------------------------------------
# Level search
# ----------------------------------------------------------------------

# Q in proportion to the light, 7.03 at -27.5 dBm
proc proportional_q {dbm} {
    return [expr {7.03 * 10.0 ** (($dbm + 27.5) / 10.0)}]
}

test eye-4.1 {a Q in proportion to the light is met in one secant step from either order} -body {
    set low  [list -28.0 [proportional_q -28.0]]
    set high [list -25.0 [proportional_q -25.0]]
    list [format %.4f [eye::next_level [list $low $high] 7.03]] \
         [format %.4f [eye::next_level [list $high $low] 7.03]]
} -result {-27.5000 -27.5000}

test eye-4.2 {the secant runs through the two runs nearest the target} -body {
    # The run at -20 dBm is far off and must be left out.
    set points [list {-20.0 40.0} {-27.0 6.8} {-26.8 7.2}]
    set slope [expr {(log(7.2) - log(6.8)) / 0.2}]
    set expected [expr {-27.0 + (log(7.03) - log(6.8)) / $slope}]
    list [expr {abs([eye::next_level $points 7.03] - $expected) < 1e-9}] \
         [eye::nearest_run $points 7.03] [eye::nearest_run [lreverse $points] 7.03]
} -result {1 {-26.8 7.2} {-26.8 7.2}}

test eye-4.3 {a Q that does not rise with the light stops the search} -body {
    list [catch {eye::next_level {{-28.0 7.0} {-25.0 6.5}} 7.03} falling] $falling \
         [catch {eye::next_level {{-28.0 7.0}} 7.03} single] $single
} -match glob -result {1 {measured Q does not rise with the light*} 1 {the search needs two runs, got 1}}

# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

# a command that prints its text and exits with status
proc script_command {name text status} {
    global scratch
    set script [file join $scratch $name.tcl]
    write_text $script "puts {$text}\nexit $status\n"
    return [list [info nameofexecutable] $script]
}

proc keep_output {key text} {
    lappend ::finished "$key [string trim $text]"
    if {$key eq "first"} {
        eye::submit later [script_command later "queued by first" 0] keep_output 1
    }
}

proc reset_jobs {} {
    set eye::queue   {}
    set eye::running 0
    set eye::failed  {}
    set eye::jobs    2
    set ::finished   {}
}

test eye-6.1 {runs go at most jobs at a time, and a callback may queue more} -body {
    reset_jobs
    foreach name {first second third} {
        eye::submit $name [script_command $name "$name done" 0] keep_output
    }
    set most 0
    while {$eye::running > 0 || [llength $eye::queue] > 0} {
        set most [expr {max($most, $eye::running)}]
        vwait ::eye::changed
    }
    eye::wait_all
    list $most [lsort $::finished]
} -result {2 {{first first done} {later queued by first} {second second done} {third third done}}}

test eye-6.2 {a failed run stops the queue and fails the wait} -body {
    reset_jobs
    set eye::jobs 1
    eye::submit broken [script_command broken "last words" 2] keep_output
    eye::submit never [script_command never "never run" 0] keep_output
    list [catch {eye::wait_all} message] [string match {runs failed: broken: *} $message] \
        $::finished [llength $eye::queue]
} -result {1 1 {} 1}

# ----------------------------------------------------------------------
# Drawing of the core
# ----------------------------------------------------------------------
# A scratch repository with a layout/ folder, a stand-in drawing and its
# note, as make draw writes them.

proc git_in {repository args} {
    exec -ignorestderr git -C $repository -c user.name=bunta -c user.email=bunta@localhost \
        -c commit.gpgsign=false {*}$args
}

proc commit_file {repository path text} {
    file mkdir [file dirname [file join $repository $path]]
    write_text [file join $repository $path] $text
    git_in $repository add $path
    git_in $repository commit -q -m "change $path"
    return [git_in $repository rev-parse HEAD]
}

proc stand_in_drawing {repository commit} {
    set gds [file join $repository build bunta_core.gds]
    file mkdir [file dirname $gds]
    write_text $gds "stand-in drawing\n"
    write_text [file join $repository build bunta_core.commit] \
        "commit         = $commit\nlayout_changed = 0\n"
    return $gds
}

# Every file is set back an hour, so that only the drawing's commit
# counts unless a test moves a time itself.
proc age_layout {repository} {
    set hour_ago [expr {[clock seconds] - 3600}]
    foreach path [glob -directory [file join $repository layout] *] {
        file mtime $path $hour_ago
    }
}

proc drawing_repository {name} {
    global scratch
    if {[auto_execok git] eq ""} {
        error "git is not on the PATH"
    }
    set repository [file join $scratch $name]
    file mkdir $repository
    git_in $repository init -q
    return $repository
}

test eye-5.1 {a drawing from the last change to layout/ or later is taken} -body {
    set repository [drawing_repository fresh]
    set drawn [commit_file $repository layout/core.tcl "set rf_length 14.6\n"]
    commit_file $repository spice/bunta.spice "* later change outside layout\n"
    age_layout $repository
    set gds [stand_in_drawing $repository $drawn]
    eye::drawing_problem $repository $gds [file join $repository build bunta_core.commit]
} -result {}

test eye-5.2 {a drawing from a commit older than the last change to layout/ is refused} -body {
    set repository [drawing_repository older_commit]
    set drawn [commit_file $repository layout/core.tcl "set rf_length 14.6\n"]
    commit_file $repository layout/core.tcl "set rf_length 29.2\n"
    age_layout $repository
    set gds [stand_in_drawing $repository $drawn]
    eye::drawing_problem $repository $gds [file join $repository build bunta_core.commit]
} -match glob -result {* was drawn from commit *, older than the last change to layout/ in commit *}

test eye-5.3 {a layout file changed after the drawing is refused} -body {
    set repository [drawing_repository newer_file]
    set drawn [commit_file $repository layout/core.tcl "set rf_length 14.6\n"]
    age_layout $repository
    set gds [stand_in_drawing $repository $drawn]
    file mtime $gds [expr {[clock seconds] - 1800}]
    write_text [file join $repository layout core.tcl] "set rf_length 29.2\n"
    eye::drawing_problem $repository $gds [file join $repository build bunta_core.commit]
} -match glob -result {core.tcl in layout/ is newer than *}

test eye-5.4 {a drawing with no note, or a note with no commit, is refused} -body {
    set repository [drawing_repository no_note]
    set drawn [commit_file $repository layout/core.tcl "set rf_length 14.6\n"]
    age_layout $repository
    set gds [stand_in_drawing $repository $drawn]
    set note [file join $repository build bunta_core.commit]
    set missing [eye::drawing_problem $repository $gds [file join $repository build no_such_note]]
    write_text $note "commit         = none\nlayout_changed = 0\n"
    list $missing [eye::drawing_problem $repository $gds $note]
} -match glob -result {{* does not say which commit * was drawn from} {* was drawn outside a git work tree}}

# ----------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------

file delete -force $scratch
cleanupTests
