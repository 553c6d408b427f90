# ----------------------------------------------------------------------
# eye.tcl  PRBS7 eye record of the model at its sensitivity
# ----------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval eye {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # locked corners with the drawn core, crossings from the schematics
    variable locked_config   signoff/bunta.toml
    variable locked_list     signoff/bunta.limits.toml
    variable crossing_config signoff/bunta_schematic.toml
    variable crossing_list   signoff/common/crossings.toml
    variable work_folder     build/eye

    variable drawing      build/gds/bunta_core.gds
    variable drawing_note build/gds/bunta_core.commit

    # the link of the sensitivity, as the model bench takes it
    variable responsivity $model::responsivity
    variable extinction   $model::extinction
    variable f3db_mhz     [expr {$model::receiver_hz / 1.0e6}]
    variable q_target     $model::q_target

    # Each level above the sensitivity has its own fixed seed. The search
    # runs share the seed of the sensitivity level, so that between them
    # only the light changes.
    variable levels       {0.0 1 3.0 2}
    variable search_seed  1
    variable search_steps 2
    variable search_close 0.005

    # 40 steps to the bit, 167 ps, against 160 before: at tt at the
    # sensitivity level, 2e4 bits of seed 1 gave a measured Q of 6.777
    # against 6.792, inside the spread of the record, in a third of the
    # time.
    variable bits         100000
    variable trace_bits   300
    variable steps_per_ui 40
    variable phase_steps  1
    variable jobs         4

    variable figure_names {sensitivity_dbm sigma_filtered_na zt_filtered_ohm}
    variable eye_names {
        step_ps phases q_measured mean1_v mean0_v sigma1_v sigma0_v
        eye_height_mv eye_width_ui bit_errors bit_errors_complete bits
        best_delay_ps
    }
}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# names of the [[corner]] tables of a TOML file, in their order
proc eye::corner_names {path} {
    set names {}
    set inside 0
    foreach line [split [measure::read_file $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
            set inside 0
        }
    }
    if {[llength $names] == 0} {
        error "no corners in '$path'"
    }
    return $names
}

# The corner of the highest sensitivity level is the worst one. On a tie
# the first listed wins.
proc eye::worst_corner {figures corners} {
    if {[llength $corners] == 0} {
        error "no corners to pick from"
    }
    set worst [lindex $corners 0]
    foreach corner $corners {
        if {![dict exists $figures $corner sensitivity_dbm]} {
            error "no sensitivity for $corner"
        }
        if {[dict get $figures $corner sensitivity_dbm] > [dict get $figures $worst sensitivity_dbm]} {
            set worst $corner
        }
    }
    return $worst
}

# ----------------------------------------------------------------------
# Drawing of the core
# ----------------------------------------------------------------------

proc eye::read_note {path} {
    set note [dict create]
    foreach line [split [measure::read_file $path] \n] {
        if {[regexp {^\s*(commit|layout_changed)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set note $name $value
        }
    }
    foreach name {commit layout_changed} {
        if {![dict exists $note $name]} {
            error "'$path' names no $name"
        }
    }
    return $note
}

# Returns why the drawing cannot be used, or nothing when it is as new as
# layout/. It is too old when the last commit that touched layout/ is not
# an ancestor of the commit it was drawn from, or when a file in layout/
# was changed after it was written.
proc eye::drawing_problem {root gds note_path} {
    if {![file isfile $gds] || [file size $gds] == 0} {
        return "there is no drawing in $gds"
    }
    if {![file isfile $note_path]} {
        return "$note_path does not say which commit $gds was drawn from"
    }
    set note [read_note $note_path]

    set folders [list [file join $root layout]]
    while {[llength $folders] > 0} {
        set folder  [lindex $folders 0]
        set folders [lrange $folders 1 end]
        lappend folders {*}[glob -nocomplain -directory $folder -types d *]
        foreach path [glob -nocomplain -directory $folder -types f *] {
            if {[file mtime $path] > [file mtime $gds]} {
                return "[file tail $path] in layout/ is newer than $gds"
            }
        }
    }

    if {[catch {exec git -C $root rev-parse --verify -q HEAD}]} {
        return ""
    }
    set drawn [dict get $note commit]
    if {![regexp {^[0-9a-f]{40}$} $drawn]} {
        return "$gds was drawn outside a git work tree"
    }
    set last [exec git -C $root log -1 --format=%H -- layout]
    if {$last ne "" && [catch {exec git -C $root merge-base --is-ancestor $last $drawn}]} {
        return "$gds was drawn from commit [string range $drawn 0 6], older than\
            the last change to layout/ in commit [string range $last 0 6]"
    }
    return ""
}

# ----------------------------------------------------------------------
# Model bench results
# ----------------------------------------------------------------------

proc eye::have_files {files} {
    foreach path $files {
        if {![file isfile $path] || [file size $path] == 0} {
            return 0
        }
    }
    return 1
}

proc eye::read_figures {folder what} {
    variable figure_names
    set params  [file join $folder bunta_params.svh]
    set figures_path [file join $folder model_figures.txt]
    if {![have_files [list $params $figures_path]]} {
        error "model results for $what are missing in $folder"
    }
    set figures [measure::text_figures [measure::read_file $figures_path] $figure_names $figures_path]
    dict set figures params [file normalize $params]
    return $figures
}

# signoff names the run folder after the corner, and after the supply
# and temperature where they are set apart from it.
proc eye::run_folder {out corner} {
    set found [glob -nocomplain -types d [file join $out spec model *]]
    if {[llength $found] != 1} {
        error "the model bench at $corner left [llength $found] run folders in $out"
    }
    return [lindex $found 0]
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

# Next level of the search, by a secant on log Q against dBm through the
# two runs whose Q lies nearest the target. points holds {dBm Q} pairs.
proc eye::next_level {points target} {
    if {[llength $points] < 2} {
        error "the search needs two runs, got [llength $points]"
    }
    set ranked {}
    foreach point $points {
        lassign $point dbm q
        if {!($q > 0.0)} {
            error "measured Q of $q at $dbm dBm"
        }
        lappend ranked [list [expr {abs(log($q / $target))}] $dbm $q]
    }
    set ranked [lsort -real -index 0 $ranked]
    lassign [lrange [lindex $ranked 0] 1 2] x0 q0
    lassign [lrange [lindex $ranked 1] 1 2] x1 q1
    if {$x0 == $x1} {
        error "the two nearest runs share the level $x0 dBm"
    }
    set slope [expr {(log($q1) - log($q0)) / ($x1 - $x0)}]
    if {!($slope > 0.0)} {
        error [format "measured Q does not rise with the light (%.4g at %.3f dBm, %.4g at %.3f dBm)" \
            $q0 $x0 $q1 $x1]
    }
    return [expr {$x0 + (log($target) - log($q0)) / $slope}]
}

# the run whose measured Q lies nearest the target
proc eye::nearest_run {points target} {
    set best ""
    foreach point $points {
        lassign $point dbm q
        set distance [expr {abs(log($q / $target))}]
        if {$best eq "" || $distance < $best_distance} {
            set best $point
            set best_distance $distance
        }
    }
    return $best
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

# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------
# Every run is a pipe, at most jobs at a time. A finished run hands its
# whole output to its callback, which may queue more runs. After a
# failure nothing new is started, and the runs under way are waited for.

namespace eval eye {
    variable queue   {}
    variable running 0
    variable failed  {}
    variable changed 0
}

proc eye::submit {key command callback {first 0}} {
    variable queue
    set job [list $key $command $callback]
    if {$first} {
        set queue [linsert $queue 0 $job]
    } else {
        lappend queue $job
    }
    pump
}

proc eye::pump {} {
    variable queue
    variable running
    variable jobs
    variable failed
    while {$running < $jobs && [llength $queue] > 0 && [llength $failed] == 0} {
        lassign [lindex $queue 0] key command callback
        set queue [lrange $queue 1 end]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list eye::collect $key $channel $callback ""]
        incr running
    }
}

proc eye::collect {key channel callback text} {
    variable running
    variable failed
    variable changed
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list eye::collect $key $channel $callback $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    if {$status} {
        lappend failed "$key: [string trim $message]"
    } elseif {[llength $failed] == 0 && [catch {{*}$callback $key $text} message]} {
        lappend failed "$key: $message"
    }
    incr changed
    pump
}

proc eye::wait_all {} {
    variable queue
    variable running
    variable failed
    while {$running > 0 || ([llength $queue] > 0 && [llength $failed] == 0)} {
        vwait ::eye::changed
    }
    if {[llength $failed] > 0} {
        error "runs failed: [join $failed {; }]"
    }
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
# state holds, for each corner, its figures and its group (locked or
# crossing), and for each corner with records its search points. rows
# holds one dict for every eye run.

namespace eval eye {
    variable state     {}
    variable rows      {}
    variable waiting   {}
    variable chosen    {}
}

proc eye::bench_run {group config corner} {
    variable root
    variable work_folder
    variable waiting
    set out [file join $root $work_folder bench $corner]
    dict set waiting $group [linsert [dict get $waiting $group] end $corner]
    submit $corner [list signoff sim $config model --corner $corner --out $out] \
        [list eye::bench_done $group $out]
}

proc eye::bench_done {group out corner text} {
    variable root
    variable work_folder
    variable state
    variable waiting
    file mkdir [file join $root $work_folder]
    measure::write_file [file join $root $work_folder bench $corner.log] $text
    set folder [run_folder $out $corner]
    dict set state $corner [dict merge [read_figures $folder "$corner"] [list group $group]]
    puts "eye: model bench done at $corner"

    set left [lsearch -all -inline -not -exact [dict get $waiting $group] $corner]
    dict set waiting $group $left
    if {[llength $left] == 0} {
        group_done $group
    }
}

# Once every corner of a group is in, its worst corner (and tt among the
# locked ones) gets its records.
proc eye::group_done {group} {
    variable state
    variable chosen
    set corners {}
    dict for {corner entry} $state {
        if {[dict get $entry group] eq $group} {
            lappend corners $corner
        }
    }
    set worst [worst_corner $state $corners]
    dict set chosen $group $worst
    if {$group eq "locked"} {
        start_records tt
        if {$worst ne "tt"} {
            start_records $worst
        }
    } else {
        start_records $worst
    }
}

proc eye::start_records {corner} {
    variable root
    variable work_folder
    variable state
    variable levels
    variable steps_per_ui
    variable phase_steps

    set params [dict get $state $corner params]
    set work   [file join $root $work_folder $corner]
    file delete -force $work
    file mkdir $work
    self_check $corner $params $work
    set image [file join $work eye_tb.vvp]
    compile $params $image eye_tb {section.sv eye_tb.sv bunta.sv reference_receiver.sv} \
        [list -P eye_tb.STEPS_PER_UI=$steps_per_ui -P eye_tb.PHASE_STEPS=$phase_steps]
    dict set state $corner image $image
    dict set state $corner points {}
    dict set state $corner steps 0

    set sensitivity [dict get $state $corner sensitivity_dbm]
    foreach {above seed} $levels {
        record_run $corner [expr {$sensitivity + $above}] $seed level \
            [expr {$corner eq "tt" && $above == 0.0}]
    }
}

proc eye::record_run {corner dbm seed purpose {trace 0}} {
    variable root
    variable work_folder
    variable state
    variable bits
    variable trace_bits

    lassign [currents $dbm] i1 i0
    set work [file join $root $work_folder $corner]
    set command [list vvp -n [dict get $state $corner image] +i1=[format %.6e $i1] \
                     +i0=[format %.6e $i0] +bits=$bits +seed=$seed]
    if {$trace} {
        lappend command +trace=[file join $work trace.txt] +tracebits=$trace_bits
    }
    set plan [list corner $corner dbm $dbm i1 $i1 i0 $i0 seed $seed purpose $purpose]
    submit "$corner [format %.3f $dbm]" $command [list eye::record_done $plan] 1
}

proc eye::record_done {plan key text} {
    variable root
    variable work_folder
    variable state
    variable rows
    variable eye_names
    variable q_target
    variable search_seed
    variable search_steps
    variable search_close

    set corner [dict get $plan corner]
    set work [file join $root $work_folder $corner]
    measure::write_file [file join $work "eye_[format %.3f [dict get $plan dbm]].log"] $text
    set row [dict merge $plan [measure::text_figures $text $eye_names "eye_tb at $key"]]
    foreach name {bits bit_errors bit_errors_complete phases} {
        dict set row $name [expr {int([dict get $row $name])}]
    }
    dict set row group [dict get $state $corner group]
    dict set row sensitivity_dbm [dict get $state $corner sensitivity_dbm]
    dict set row q_estimated [estimate [dict get $row i1] [dict get $row i0] \
                                  [dict get $state $corner sigma_filtered_na]]
    lappend rows $row
    puts [format "eye: %-22s %7.3f dBm  Q estimated %.2f  measured %.3f  errors %d" \
              $corner [dict get $row dbm] [dict get $row q_estimated] \
              [dict get $row q_measured] [dict get $row bit_errors]]

    # The search steps once both first levels are in, and after each of
    # its own runs until one lies close enough or the steps run out.
    set points [dict get $state $corner points]
    lappend points [list [dict get $row dbm] [dict get $row q_measured]]
    dict set state $corner points $points
    set steps [dict get $state $corner steps]
    if {[llength $points] < 2} {
        return
    }
    set nearest [nearest_run $points $q_target]
    if {$steps >= $search_steps || abs([lindex $nearest 1] / $q_target - 1.0) <= $search_close} {
        return
    }
    dict set state $corner steps [expr {$steps + 1}]
    record_run $corner [next_level $points $q_target] $search_seed search
}

# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

proc eye::format_level {dbm} {
    return [format %.2f $dbm]
}

# The record names the commit that its circuit and model came from, and
# says so when the work tree differed from it, and the commit that the
# drawn core came from.
proc eye::source_sentence {drawing} {
    variable root
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set text "This record was made on $date outside a git work tree."
    } else {
        set changed [exec git -C $root status --porcelain -- spice layout model benches tcl signoff]
        if {[string trim $changed] eq ""} {
            set text "This record was made on $date from the circuit and model of commit $commit."
        } else {
            set files {}
            foreach line [split [string trim $changed] \n] {
                lappend files [lindex $line end]
            }
            set text "This record was made on $date from commit $commit with these files changed or added: [join $files {, }]."
        }
    }
    if {$drawing eq ""} {
        return $text
    }
    set drawn [dict get $drawing commit]
    if {[regexp {^[0-9a-f]{40}$} $drawn]} {
        append text " The core was drawn from the layout of commit [string range $drawn 0 6]"
        if {[dict get $drawing layout_changed]} {
            append text ", with changes to layout/ that were not committed."
        } else {
            append text "."
        }
    } else {
        append text " The core was drawn outside a git work tree."
    }
    return $text
}

# 1e-05 as 1e-5
proc eye::exponent {value} {
    return [regsub {e([-+])0*([0-9])} [format %.0e $value] {e\1\2}]
}

proc eye::by_level {a b} {
    return [expr {[dict get $a dbm] < [dict get $b dbm] ? -1 : 1}]
}

proc eye::group_name {group} {
    return [expr {$group eq "locked" ? "drawn core" : "schematic"}]
}

proc eye::record {rows chosen state step_ps phases drawing} {
    variable f3db_mhz
    variable steps_per_ui
    variable bits
    variable q_target

    set worst_locked   [dict get $chosen locked]
    set worst_crossing [dict get $chosen crossing]
    set corners [list tt]
    if {$worst_locked ne "tt"} {
        lappend corners $worst_locked
        set which "at tt, at $worst_locked, the locked corner of the worst sensitivity,"
    } else {
        set which "at tt, which is also the locked corner of the worst sensitivity,"
    }
    lappend corners $worst_crossing
    append which " and at $worst_crossing, the crossing of the worst sensitivity,"

    set lines {}
    lappend lines "<!-- Generated by `make eye` from tcl/eye.tcl. Do not edit; run `make eye` again. -->" ""
    lappend lines "## Eye at the sensitivity level" ""
    lappend lines [join [list \
        "A PRBS7 record at 150 Mb/s ran through the model and the fourth-order Bessel-Thomson reference receiver at $f3db_mhz MHz,\
with seeded noise of the model bench's densities,\
$which with the parameters and figures of the model bench at that corner." \
        "The locked corners were run with the drawn core extracted and the crossings from the schematics." \
        "Each corner was recorded at its sensitivity level and 3 dB above it,\
and then at the levels of a secant search in dB on the measured Q for Q = $q_target." \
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
It is not counted but inferred from the measured Q, through the Gaussian tail at which Q = $q_target gives 1e-12,\
and it holds only as far as the spread of the samples at the decision is Gaussian."] " "] ""

    lappend lines [source_sentence $drawing] ""

    # levels for the target Q
    lappend lines "The level at which the measured Q reaches $q_target is given below for each corner,\
with its loss against the sensitivity level of the σ estimate."
    lappend lines ""
    lappend lines "| Corner | Circuit | Sensitivity (dBm) | Level for Q = $q_target (dBm) | Loss (dB) | Measured Q there |"
    lappend lines "|---|---|---:|---:|---:|---:|"
    set losses {}
    foreach corner $corners {
        set points [dict get $state $corner points]
        lassign [nearest_run $points $q_target] level q
        set sensitivity [dict get $state $corner sensitivity_dbm]
        set loss [expr {$level - $sensitivity}]
        lappend losses [list $corner $loss $level]
        lappend lines [format "| %s | %s | %s | %s | %.2f | %.3f |" $corner \
            [group_name [dict get $state $corner group]] [format_level $sensitivity] \
            [format_level $level] $loss $q]
    }
    lappend lines ""
    set largest [lindex [lsort -real -decreasing -index 1 $losses] 0]
    set parts {}
    foreach entry $losses {
        lappend parts [format "%.2f dB at %s" [lindex $entry 1] [lindex $entry 0]]
    }
    lappend lines [format "The measured loss is %s and %s. A positive loss means that the σ estimate\
of the sensitivity is optimistic by that much. The estimate leaves out the intersymbol interference\
of the model and the reference receiver, which the measured Q holds.\
The largest loss, at %s, puts the level for Q = %s at %s dBm." \
        [join [lrange $parts 0 end-1] ", "] [lindex $parts end] [lindex $largest 0] $q_target \
        [format_level [lindex $largest 2]]] ""

    # every run
    lappend lines "Every run is listed below."
    lappend lines ""
    lappend lines "| Corner | Run | Level (dBm) | Estimated Q | Measured Q | Eye height (mV) | Eye width (UI) | Bit errors | Bits | Seed |"
    lappend lines "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"
    foreach corner $corners {
        set levels {}
        set search {}
        foreach row $rows {
            if {[dict get $row corner] ne $corner} {
                continue
            }
            if {[dict get $row purpose] eq "search"} {
                lappend search $row
            } else {
                lappend levels $row
            }
        }
        foreach row [concat [lsort -command eye::by_level $levels] $search] {
            dict with row {
                set errors $bit_errors
                if {!$bit_errors_complete} {
                    set errors "at least $bit_errors"
                }
                set run [expr {$purpose eq "search" ? "search" : [format "%+.0f dB" [expr {$dbm - $sensitivity_dbm}]]}]
                lappend lines [format "| %s | %s | %.3f | %.2f | %.3f | %.2f | %.3f | %s | %d | %d |" \
                    $corner $run $dbm $q_estimated $q_measured $eye_height_mv \
                    $eye_width_ui $errors $bits $seed]
            }
        }
    }
    lappend lines ""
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
    variable locked_config
    variable locked_list
    variable crossing_config
    variable crossing_list
    variable work_folder
    variable drawing
    variable drawing_note
    variable bits
    variable jobs
    variable state
    variable rows
    variable waiting
    variable chosen

    # -results DIR reads CORNER/bunta_params.svh and model_figures.txt
    # under DIR for every corner instead of running the model bench, and
    # fails where they are missing, for hand-written test figures. -out DIR
    # writes eye_record.md and eye.png there, not in doc.
    set results ""
    set out     [file join $root doc]
    foreach {option value} $arguments {
        switch -- $option {
            -results { set results [file normalize $value] }
            -out     { set out [file normalize $value] }
            -bits    { set bits [expr {int([measure::number $value "-bits"])}] }
            -jobs    { set jobs [expr {int([measure::number $value "-jobs"])}] }
            default  { error "unknown option '$option'" }
        }
    }
    if {[llength $arguments] % 2 != 0} {
        error "usage: tclsh tcl/eye.tcl ?-results DIR? ?-out DIR? ?-bits N? ?-jobs N?"
    }

    set groups [dict create \
        locked   [list $locked_config   [corner_names [file join $root $locked_list]]] \
        crossing [list $crossing_config [corner_names [file join $root $crossing_list]]]]
    set state   [dict create]
    set rows    {}
    set chosen  [dict create]
    set waiting [dict create locked {} crossing {}]

    # The model benches of the locked corners simulate the drawn core, which
    # must be as new as layout/.
    set note ""
    if {$results eq ""} {
        set gds [file join $root $drawing]
        set note_path [file join $root $drawing_note]
        set problem [drawing_problem $root $gds $note_path]
        if {$problem ne ""} {
            error "$problem; run make draw first"
        }
        set note [read_note $note_path]
    }

    set started [clock seconds]
    if {$results eq ""} {
        set count 0
        dict for {group entry} $groups {
            lassign $entry config corners
            foreach corner $corners {
                bench_run $group $config $corner
                incr count
            }
        }
        puts "eye: model bench at $count corners, then the records of $bits bits, $jobs runs at a time"
    } else {
        dict for {group entry} $groups {
            lassign $entry config corners
            foreach corner $corners {
                dict set state $corner [dict merge \
                    [read_figures [file join $results $corner] $corner] [list group $group]]
            }
        }
        dict for {group entry} $groups {
            group_done $group
        }
    }
    wait_all
    puts "eye: runs took [expr {[clock seconds] - $started}] s"

    file mkdir $out
    set first [lindex $rows 0]
    measure::write_file [file join $out eye_record.md] \
        [record $rows $chosen $state [dict get $first step_ps] [dict get $first phases] $note]
    set level [format_level [dict get $state tt sensitivity_dbm]]
    plot [file join $root $work_folder tt trace.txt] [file join $out eye.png] \
        "BUNTA model at tt, $level dBm, after the reference receiver"
    puts "eye: wrote [file join $out eye_record.md] and [file join $out eye.png]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {eye::main $argv} message]} {
        puts stderr "eye: $message"
        exit 1
    }
}
