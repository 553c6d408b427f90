# ----------------------------------------------------------------------
# eye.tcl  PRBS7 eye record of the model at its sensitivity
# ----------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval eye {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable corners      {tt ss_cold ss_hot ff_cold ff_hot}
    variable bench_folder build/signoff/bunta.sim.model/spec/model
    variable work_folder  build/eye
    variable config       signoff/bunta.toml

    variable responsivity 0.3
    variable extinction   [expr {10.0 ** 0.6}]
    variable f3db_mhz     112.5

    # Every run has its own fixed seed, so the record repeats exactly.
    variable levels       {0.0 1 3.0 2}

    variable bits         100000
    variable trace_bits   300
    variable steps_per_ui 160
    variable phase_steps  2
    variable jobs         4
    variable tolerance    0.10

    variable figure_names {sensitivity_dbm sigma_filtered_na zt_filtered_ohm}
    variable eye_names {
        step_ps phases q_measured mean1_v mean0_v sigma1_v sigma0_v
        eye_height_mv eye_width_ui bit_errors bit_errors_complete bits
        best_delay_ps
    }
}

# ----------------------------------------------------------------------
# Model bench results
# ----------------------------------------------------------------------

proc eye::bench_files {folder corner} {
    set dir [file join $folder $corner]
    return [list [file join $dir bunta_params.svh] [file join $dir model_figures.txt]]
}

proc eye::have_files {files} {
    foreach path $files {
        if {![file isfile $path] || [file size $path] == 0} {
            return 0
        }
    }
    return 1
}

proc eye::results {folder corner may_run} {
    variable root
    variable config
    variable figure_names
    variable work_folder

    # The bench always runs afresh, so that no figure of an older circuit
    # can reach the record.
    set files [bench_files $folder $corner]
    if {$may_run} {
        foreach path $files {
            file delete $path
        }
        puts "eye: running the model bench at $corner"
        if {[catch {exec signoff sim $config model --corner $corner >@ stdout 2>@ stderr} message]} {
            error "model bench at $corner failed: $message"
        }
        if {![have_files $files]} {
            error "model bench at $corner wrote no [join $files { or }]"
        }

        # signoff empties the bench's folder before its next run
        set kept [file join $root $work_folder $corner model]
        file delete -force $kept
        file mkdir $kept
        foreach path $files {
            file copy $path $kept
        }
        set files [bench_files [file join $root $work_folder] [file join $corner model]]
    } elseif {![have_files $files]} {
        error "model results for $corner are missing: [join $files {, }]"
    }

    lassign $files params figures_path
    set channel [open $figures_path r]
    set text [read $channel]
    close $channel
    set figures [measure::text_figures $text $figure_names $figures_path]
    dict set figures params [file normalize $params]
    return $figures
}

# ----------------------------------------------------------------------
# Light levels
# ----------------------------------------------------------------------

# Average power in dBm to the photocurrents of a one and a zero at the
# extinction ratio.
proc eye::currents {dbm} {
    variable responsivity
    variable extinction
    set average [expr {$responsivity * 1.0e-3 * 10.0 ** ($dbm / 10.0)}]
    set r $extinction
    return [list [expr {2.0 * $average * $r / ($r + 1.0)}] [expr {2.0 * $average / ($r + 1.0)}]]
}

# The estimate sets the full OMA against the filtered noise, which at
# the sensitivity level gives its Q by construction.
proc eye::estimate {i1 i0 sigma_na} {
    return [expr {($i1 - $i0) / (2.0 * $sigma_na * 1.0e-9)}]
}

# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

# Icarus prints warnings on stderr, which exec takes as a failure.
proc eye::compile {params output top sources {defines {}}} {
    variable root
    set command [list iverilog -g2012 -I [file dirname $params] -s $top -o $output {*}$defines]
    foreach source $sources {
        lappend command [file join $root model $source]
    }
    if {[catch {exec {*}$command} message]} {
        error "iverilog failed on $top: $message"
    }
}

proc eye::self_check {corner params folder} {
    set image [file join $folder bunta_tb.vvp]
    compile $params $image bunta_tb {section.sv bunta_tb.sv bunta.sv}
    if {[catch {exec vvp -n $image} output]} {
        error "bunta_tb fails with the $corner parameters: $output"
    }
    if {![regexp -line {^PASS$} $output]} {
        error "bunta_tb printed no PASS with the $corner parameters: $output"
    }
}

# Runs are started as pipes, at most jobs at a time, and each one's
# output is kept whole for the figures.
proc eye::run_all {runs} {
    variable jobs
    variable output
    variable finished
    variable status

    array unset output
    array unset status
    set waiting  [dict keys $runs]
    set running  0
    set finished 0
    while {$finished < [dict size $runs]} {
        while {$running < $jobs && [llength $waiting] > 0} {
            set key     [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set channel [open "|[dict get $runs $key] 2>@1" r]
            fconfigure $channel -blocking 0
            set output($key) ""
            fileevent $channel readable [list eye::collect $key $channel]
            incr running
        }
        set before $finished
        vwait ::eye::finished
        incr running [expr {$before - $finished}]
    }

    set failed {}
    foreach key [dict keys $runs] {
        if {$status($key) ne ""} {
            lappend failed "$key: $status($key)"
        }
    }
    if {[llength $failed] > 0} {
        error "eye runs failed: [join $failed {; }]"
    }
    return [array get output]
}

proc eye::collect {key channel} {
    variable output
    variable finished
    variable status
    append output($key) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status($key) ""
        if {[catch {close $channel} message]} {
            set status($key) $message
        }
        incr finished
    }
}

# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

proc eye::format_level {dbm} {
    return [format %.2f $dbm]
}

proc eye::shortfall_sentence {row} {
    dict with row {
        set oma_v     [expr {($i1 - $i0) * $zt_filtered_ohm}]
        set opening_v [expr {$mean1_v - $mean0_v}]
        set noise_v   [expr {$sigma1_v + $sigma0_v}]
        set assumed_v [expr {2.0 * $sigma_filtered_na * 1.0e-9 * $zt_filtered_ohm}]
        set change    [expr {100.0 * ($q_measured / $q_estimated - 1.0)}]
        set opening   [expr {100.0 * $opening_v / $oma_v}]
        set noise     [expr {100.0 * $noise_v / $assumed_v}]

        set text [format "At %s and %s dBm the measured Q of %.2f is %.0f %% %s the estimate of %.2f." \
            $corner [format_level $dbm] $q_measured [expr {abs($change)}] \
            [expr {$change < 0 ? "below" : "above"}] $q_estimated]
        if {$opening < 99.0} {
            append text [format " The mean opening, %.2f mV, is %.0f %% of the OMA times the filtered\
midband transimpedance (%.2f mV), so intersymbol interference from the finite bandwidth of\
the model and the filter takes %.0f %% of it." \
                [expr {1.0e3 * $opening_v}] $opening [expr {1.0e3 * $oma_v}] [expr {100.0 - $opening}]]
        } else {
            append text [format " The mean opening, %.2f mV, is %.0f %% of the OMA times the filtered\
midband transimpedance (%.2f mV), so intersymbol interference does not account for it." \
                [expr {1.0e3 * $opening_v}] $opening [expr {1.0e3 * $oma_v}]]
        }
        append text [format " The noise σ1 + σ0 at the best phase is %.3f mV, %.0f %% of the %.3f mV\
that the estimate takes from the filtered σ of the model bench." \
            [expr {1.0e3 * $noise_v}] $noise [expr {1.0e3 * $assumed_v}]]
        return $text
    }
}

# The record names the commit that its circuit and model came from, and
# says so when the work tree differed from it.
proc eye::source_sentence {} {
    variable root
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "This record was made on $date outside a git work tree."
    }
    set changed [exec git -C $root status --porcelain -- spice layout model benches tcl signoff]
    if {[string trim $changed] eq ""} {
        return "This record was made on $date from the circuit and model of commit $commit."
    }
    set files {}
    foreach line [split [string trim $changed] \n] {
        lappend files [lindex $line end]
    }
    return "This record was made on $date from commit $commit with these files changed or added: [join $files {, }]."
}

# 1e-05 as 1e-5
proc eye::exponent {value} {
    return [regsub {e([-+])0*([0-9])} [format %.0e $value] {e\1\2}]
}

proc eye::record {rows worst step_ps phases} {
    variable tolerance
    variable f3db_mhz
    variable steps_per_ui
    variable bits

    if {$worst eq "tt"} {
        set which "at tt, which is also the corner of the worst sensitivity,"
    } else {
        set which "at tt and at $worst, the corner of the worst sensitivity,"
    }

    set lines {}
    lappend lines "<!-- Generated by `make eye` from tcl/eye.tcl. Do not edit; run `make eye` again. -->" ""
    lappend lines "## Eye at the sensitivity level" ""
    lappend lines [join [list \
        "A PRBS7 record at 150 Mb/s ran through the model and the fourth-order Bessel-Thomson reference receiver at $f3db_mhz MHz,\
with seeded noise of the model bench's densities,\
$which each at the sensitivity level and 3 dB above it, with the parameters and figures of the model bench at that corner." \
        "The model stepped at [format %.3f $step_ps] ps, $steps_per_ui steps to the bit,\
and the sampling point was scanned over $phases phases across two bits after the bit's start." \
        "The estimated Q is the OMA over twice the filtered input noise σ of the model bench,\
and the measured Q is (mean1 − mean0)/(σ1 + σ0) at the best phase." \
        "σ1 and σ0 are the deviations of all the ones and all the zeros at that phase,\
so they hold the intersymbol interference of the model and the filter as well as the noise." \
        "Eye height and width are taken there from the lowest one and the highest zero,\
and the bits are decided at the midpoint of the two means."] " "] ""

    lappend lines [join [list \
        "A record of $bits bits can show a bit error ratio down to about [exponent [expr {1.0 / $bits}]],\
one error in the record." \
        "The 1e-12 of the sensitivity lies far beyond that reach.\
It is not counted but inferred from the measured Q, through the Gaussian tail at which Q = 7.03 gives 1e-12,\
and it holds only as far as the spread of the samples at the decision is Gaussian."] " "] ""

    lappend lines [source_sentence] ""

    lappend lines "| Corner | Level (dBm) | Estimated Q | Measured Q | Eye height (mV) | Eye width (UI) | Bit errors | Bits | Seed |"
    lappend lines "|---|---:|---:|---:|---:|---:|---:|---:|---:|"
    foreach row $rows {
        dict with row {
            set errors $bit_errors
            if {!$bit_errors_complete} {
                set errors "at least $bit_errors"
            }
            lappend lines [format "| %s | %s | %.2f | %.2f | %.2f | %.3f | %s | %d | %d |" \
                $corner [format_level $dbm] $q_estimated $q_measured $eye_height_mv \
                $eye_width_ui $errors $bits $seed]
        }
    }
    lappend lines ""

    set notes {}
    foreach row $rows {
        if {abs([dict get $row q_measured] / [dict get $row q_estimated] - 1.0) > $tolerance} {
            lappend notes [shortfall_sentence $row]
        }
    }
    set largest 0.0
    foreach row $rows {
        set largest [expr {max($largest, abs([dict get $row q_measured] / [dict get $row q_estimated] - 1.0))}]
    }
    if {[llength $notes] > 0} {
        lappend lines [join $notes " "] ""
    } else {
        lappend lines [format "Every measured Q lies within %.1f %% of its estimate, inside the %.0f %% that the record allows." \
            [expr {100.0 * $largest}] [expr {100.0 * $tolerance}]] ""
    }
    lappend lines {![Eye at tt at the sensitivity level](eye.png)} ""
    return [join $lines \n]
}

proc eye::plot {trace png title} {
    set script [join [list \
        "set terminal png size 800,500" \
        "set output '$png'" \
        "set title '$title'" \
        "set xlabel 'Time (ns)'" \
        "set ylabel 'Filtered differential output (mV)'" \
        "set grid" \
        "set xrange \[0:*\]" \
        "unset key" \
        "plot '$trace' using (\$1 / 1000.0):(\$2 * 1000.0) with lines linecolor rgb '#1f4e79' linewidth 1"] \n]
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc eye::main {arguments} {
    variable root
    variable corners
    variable bench_folder
    variable work_folder
    variable levels
    variable bits
    variable trace_bits
    variable steps_per_ui
    variable phase_steps
    variable jobs
    variable eye_names

    # -results DIR reads CORNER/bunta_params.svh and model_figures.txt
    # under DIR instead of the model bench's folder, and fails where they
    # are missing rather than running the bench, for hand-written test
    # figures. -out DIR writes eye_record.md and eye.png there, not in doc.
    set folder  [file join $root $bench_folder]
    set out     [file join $root doc]
    set may_run 1
    foreach {option value} $arguments {
        switch -- $option {
            -results { set folder [file normalize $value]; set may_run 0 }
            -out     { set out [file normalize $value] }
            -bits    { set bits [expr {int([measure::number $value "-bits"])}] }
            -jobs    { set jobs [expr {int([measure::number $value "-jobs"])}] }
            default  { error "unknown option '$option'" }
        }
    }
    if {[llength $arguments] % 2 != 0} {
        error "usage: tclsh tcl/eye.tcl ?-results DIR? ?-out DIR? ?-bits N? ?-jobs N?"
    }

    # corner of the worst sensitivity
    set figures [dict create]
    foreach corner $corners {
        dict set figures $corner [results $folder $corner $may_run]
    }
    set worst tt
    foreach corner $corners {
        if {[dict get $figures $corner sensitivity_dbm] > [dict get $figures $worst sensitivity_dbm]} {
            set worst $corner
        }
    }
    set chosen [lsort -unique [list tt $worst]]
    set chosen [concat tt [lsearch -all -inline -not -exact $chosen tt]]

    # compile and self-check
    set runs [dict create]
    foreach corner $chosen {
        set params [dict get $figures $corner params]
        set work   [file join $root $work_folder $corner]
        file mkdir $work
        self_check $corner $params $work
        set image [file join $work eye_tb.vvp]
        compile $params $image eye_tb {section.sv eye_tb.sv bunta.sv reference_receiver.sv} \
            [list -P eye_tb.STEPS_PER_UI=$steps_per_ui -P eye_tb.PHASE_STEPS=$phase_steps]

        foreach {above seed} $levels {
            set dbm [expr {[dict get $figures $corner sensitivity_dbm] + $above}]
            lassign [currents $dbm] i1 i0
            set command [list vvp -n $image +i1=[format %.6e $i1] +i0=[format %.6e $i0] \
                             +bits=$bits +seed=$seed]
            if {$corner eq "tt" && $above == 0.0} {
                lappend command +trace=[file join $work trace.txt] +tracebits=$trace_bits
            }
            dict set runs "$corner $above" $command
            dict set plan "$corner $above" [list corner $corner dbm $dbm i1 $i1 i0 $i0 seed $seed]
        }
    }

    puts "eye: [dict size $runs] runs of $bits bits, $jobs at a time"
    set started [clock seconds]
    set outputs [run_all $runs]
    puts "eye: runs took [expr {[clock seconds] - $started}] s"

    # rows
    set rows {}
    foreach key [dict keys $runs] {
        set text [dict get $outputs $key]
        set work [file join $root $work_folder [lindex $key 0]]
        measure::write_file [file join $work "eye_[lindex $key 1].log"] $text
        set row [dict merge [dict get $plan $key] \
                     [measure::text_figures $text $eye_names "eye_tb at $key"]]
        foreach name {bits bit_errors bit_errors_complete phases} {
            dict set row $name [expr {int([dict get $row $name])}]
        }
        set corner [dict get $row corner]
        dict set row sigma_filtered_na [dict get $figures $corner sigma_filtered_na]
        dict set row zt_filtered_ohm   [dict get $figures $corner zt_filtered_ohm]
        dict set row q_estimated [estimate [dict get $row i1] [dict get $row i0] \
                                      [dict get $row sigma_filtered_na]]
        lappend rows $row
        puts [format "eye: %-8s %7.2f dBm  Q estimated %.2f  measured %.2f  errors %d" \
                  $corner [dict get $row dbm] [dict get $row q_estimated] \
                  [dict get $row q_measured] [dict get $row bit_errors]]
    }

    file mkdir $out
    set first [lindex $rows 0]
    measure::write_file [file join $out eye_record.md] \
        [record $rows $worst [dict get $first step_ps] [dict get $first phases]]
    plot [file join $root $work_folder tt trace.txt] [file join $out eye.png] \
        "BUNTA model at tt, [format_level [dict get $first dbm]] dBm, after the reference receiver"
    puts "eye: wrote [file join $out eye_record.md] and [file join $out eye.png]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {eye::main $argv} message]} {
        puts stderr "eye: $message"
        exit 1
    }
}
