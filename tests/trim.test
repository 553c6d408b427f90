# ----------------------------------------------------------------------
# trim.test  production trim tester
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $cases tmp trim_[pid]]
set script  [file join $root tcl trim.tcl]
source $script
file mkdir $scratch

proc run_tester {arguments} {
    set failed [catch {exec [info nameofexecutable] $::script {*}$arguments} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Included kit files, in order, relative to the combined folder.
proc header_files {die} {
    set files {}
    foreach line [split [trim::header $die] \n] {
        if {[regexp {^\.include (.*)$} $line -> path]} {
            set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
            lappend files [string range $path [string length $combined/] end]
        }
    }
    return $files
}

# Lists compare element by element, whatever their line breaks.
customMatch list {apply {{expected actual} {expr {[lrange $expected 0 end] eq [lrange $actual 0 end]}}}}

set kit_parameters [list \
    ".param MC_MM_SWITCH=0" \
    ".param MC_PR_SWITCH=0" \
    ".param corner_factor=1" \
    ".param process_mc_factor=1" \
    ".param mismatch_factor=1"]

# ----------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------

test trim-1.1 {an unknown die nokit stops with a message} -body {
    run_tester nokit
} -result {1 {trim: unknown die 'nokit', choose one of tt, ss, ff}}

test trim-1.2 {an unknown die xx stops with a message} -body {
    run_tester xx
} -result {1 {trim: unknown die 'xx', choose one of tt, ss, ff}}

test trim-1.3 {no die or a stray option stops with the usage} -body {
    list [run_tester {}] [run_tester {tt -tables x.inc}]
} -match glob -result {{1 {trim: usage: *}} {1 {trim: usage: *}}}

test trim-1.4 {a missing slope table stops the trim before any simulation} -body {
    run_tester [list tt -table [file join $scratch no_such_table.inc]]
} -match glob -result {1 {trim: slope table * is missing}}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

test trim-2.1 {every die header starts with the kit's parameters} -body {
    list [lrange [split [trim::header tt] \n] 0 4] [lrange [split [trim::header ss] \n] 0 4] \
        [lrange [split [trim::header ff] \n] 0 4]
} -result [list $kit_parameters $kit_parameters $kit_parameters]

test trim-2.2 {tt die header, typical devices with nominal poly and MIM} -body {
    header_files tt
} -match list -result {
    continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice
    continuous/models_diodes.spice continuous/models_resistors.spice
    continuous/models_capacitors.spice corners/tt.spice
    corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
    rescap/res_typical__cap_typical__lin.spice}

test trim-2.3 {ss die header, slow devices with high poly and MIM} -body {
    header_files ss
} -match list -result {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice
    continuous/parameters_cap_high.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice
    continuous/models_diodes.spice continuous/models_resistors.spice
    continuous/models_capacitors.spice corners/ss.spice
    corners/ss/specialized_cells.spice rescap/res_high__cap_high.spice
    rescap/res_high__cap_high__lin.spice}

test trim-2.4 {ff die header, fast devices with low poly and MIM} -body {
    header_files ff
} -match list -result {continuous/parameters_fet_ff.spice continuous/parameters_res_low.spice
    continuous/parameters_cap_low.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice
    continuous/models_diodes.spice continuous/models_resistors.spice
    continuous/models_capacitors.spice corners/ff.spice
    corners/ff/specialized_cells.spice rescap/res_low__cap_low.spice
    rescap/res_low__cap_low__lin.spice}

test trim-2.5 {code pins carry the code bits, bit 0 on pin 0} -setup {
    set saved $trim::root
    set trim::root [file join $cases stub_die]
} -body {
    set levels {}
    foreach line [split [trim::deck tt 6 1] \n] {
        if {[regexp {^v(mag|slope)([0-2])\s+\S+\s+0\s+dc\s+(\S+)$} $line -> pin bit volts]} {
            lappend levels $pin$bit $volts
        }
    }
    set levels
} -cleanup {
    set trim::root $saved
} -result {mag0 0.0 mag1 1.8 mag2 1.8 slope0 1.8 slope1 0.0 slope2 0.0}

test trim-2.6 {the deck runs at 27 C and 1.80 V with the tester at 0.9 V} -setup {
    set saved $trim::root
    set trim::root [file join $cases stub_die]
} -body {
    set deck [split [trim::deck ss 3 4] \n]
    list [lsearch -inline -regexp $deck {^\.temp}] \
        [lsearch -inline -regexp $deck {^vsupply}] \
        [lsearch -inline -regexp $deck {^vtester}] \
        [lsearch -inline -regexp $deck {^let reading_ua}]
} -cleanup {
    set trim::root $saved
} -result {{.temp 27} {vsupply  vdd     0       dc 1.80} {vtester  ibtest  0       dc 0.9} {let reading_ua = -1e6 * i(vtester)}}

test trim-2.7 {a missing circuit file stops the deck} -setup {
    set saved $trim::root
    set trim::root $scratch
} -body {
    trim::deck tt 3 4
} -cleanup {
    set trim::root $saved
} -returnCodes error -match glob -result {circuit file '*bunta_core.spice' is missing}

# ----------------------------------------------------------------------
# Trim order on synthetic dies
# ----------------------------------------------------------------------

# A die whose reading is scale x (7 + mag)/10 and moves by tilt per
# slope step away from code 4. Every call is logged.
proc synthetic_reading {scale tilt magnitude slope} {
    lappend ::calls [list $magnitude $slope]
    return [expr {$scale * (7 + $magnitude) / 10.0 * (1.0 + $tilt * ($slope - 4))}]
}

# Readings that fall with the code, as a tail with its bits reversed.
proc falling_reading {scale magnitude slope} {
    lappend ::calls [list $magnitude $slope]
    return [expr {$scale * (14 - $magnitude) / 10.0 * (1.0 + 0.03 * ($slope - 4))}]
}

set table {{71.52 5} {78.04 4} {84.91 3}}

test trim-3.1 {R0 at reset codes, magnitude sweep at slope code 4, then the picks} -setup {
    set calls {}
} -body {
    set result [trim::trim {synthetic_reading 74.0 0.05} $table]
    list $calls [dict get $result r0_ua] [dict get $result mag_code] \
        [dict get $result slope_code] [format %.3f [dict get $result reading_ua]]
} -result {{{3 4} {0 4} {1 4} {2 4} {3 4} {4 4} {5 4} {6 4} {7 4} {4 5}} 74.0 4 5 85.470}

test trim-3.2 {a die reading high picks a lower code and the high table row} -setup {
    set calls {}
} -body {
    set result [trim::trim {synthetic_reading 86.0 0.05} $table]
    list [dict get $result r0_ua] [dict get $result mag_code] [dict get $result slope_code] \
        [format %.3f [dict get $result reading_ua]] [lindex $calls end]
} -result {86.0 2 3 73.530 {2 3}}

test trim-3.3 {readings that fall with the code pick the nearest code} -setup {
    set calls {}
} -body {
    set result [trim::trim {falling_reading 74.0} $table]
    list [dict get $result r0_ua] [dict get $result mag_code] [dict get $result slope_code]
} -result {81.4 3 4}

# ----------------------------------------------------------------------
# Known-answer runs through ngspice
# ----------------------------------------------------------------------

# The stand-in die in tests/cases/stub_die sinks 7.4 uA x (7 + mag) at
# slope code 4, with 3 % per slope step.
proc stub_die {name sink} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder spice]
    foreach path [glob [file join $::cases stub_die spice *.spice]] {
        file copy $path [file join $folder spice]
    }
    if {$sink ne ""} {
        set path [file join $folder spice bunta.spice]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        regsub {bsink ibtest vss i = 7.4e-6} $text "bsink ibtest vss i = $sink" text
        write_text $path $text
    }
    return $folder
}

test trim-4.1 {stand-in die through ngspice gives its known codes and readings} -setup {
    set saved $trim::root
    set trim::root [file join $cases stub_die]
    set folder [file join $scratch run_good]
    trim::prepare_folder $folder
} -body {
    set result [trim::trim [list trim::reading tt $folder] $table]
    list [format %.3f [dict get $result r0_ua]] [dict get $result mag_code] \
        [dict get $result slope_code] [format %.3f [dict get $result reading_ua]] \
        [file exists [file join $folder .spiceinit]]
} -cleanup {
    set trim::root $saved
} -result {74.000 4 5 83.842 1}

test trim-4.2 {a die whose replica sources current stops the trim} -setup {
    set saved $trim::root
    set trim::root [stub_die reversed -7.4e-6]
    set folder [file join $scratch run_reversed]
    trim::prepare_folder $folder
} -body {
    trim::trim [list trim::reading tt $folder] $table
} -cleanup {
    set trim::root $saved
} -returnCodes error -match glob -result {ibtest reads -74.000 uA at magnitude code 3, slope code 4, outside 19.53 to 312.50 uA}

test trim-4.3 {a die whose bias is dead stops the trim} -setup {
    set saved $trim::root
    set trim::root [stub_die dead 1e-12]
    set folder [file join $scratch run_dead]
    trim::prepare_folder $folder
} -body {
    trim::trim [list trim::reading tt $folder] $table
} -cleanup {
    set trim::root $saved
} -returnCodes error -match glob -result {ibtest reads 0.000 uA at magnitude code 3, slope code 4, outside *}

test trim-4.4 {an ngspice error stops the trim} -setup {
    set saved $trim::root
    set trim::root [stub_die broken {7.4e-6 * v(no_such_node, }]
    set folder [file join $scratch run_broken]
    trim::prepare_folder $folder
} -body {
    trim::trim [list trim::reading tt $folder] $table
} -cleanup {
    set trim::root $saved
} -returnCodes error -match regexp -result {^ngspice (failed|reported) }

# ----------------------------------------------------------------------
# Tester against the in-deck trim
# ----------------------------------------------------------------------

# The scratch folder is removed at the end of this file, so a failed
# run quotes the end of its output in the message.
proc last_lines {path count} {
    if {![file isfile $path]} {
        return "(no output in $path)"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

test trim-5.1 {the in-deck trim and make trim DIE=tt give the same codes at tt} -body {
    if {[catch {exec [info nameofexecutable] $script tt 2>@1} tester]} {
        error "tclsh tcl/trim.tcl tt failed, so the in-deck trim is not compared\n$tester"
    }
    set tester_codes [dict values [measure::text_figures $tester {mag_code slope_code} "trim.tcl tt"]]

    set start [clock seconds]
    set here [pwd]
    cd $root
    set failed [catch {
        exec signoff sim signoff/bunta.toml ac --corner tt >& [file join $scratch ac.signoff]
    } message]
    cd $here
    if {$failed} {
        error "signoff sim ac --corner tt failed ($message), so the in-deck trim is not\
            compared\n[last_lines [file join $scratch ac.signoff] 20]"
    }
    set log [file join $root build signoff bunta.sim.ac spec ac tt run.log]
    if {![file isfile $log] || [file mtime $log] < $start} {
        error "ac log '$log' is missing or older than this run"
    }
    set deck_codes [dict values [measure::log_figures $log {mag_code slope_code}]]

    if {$tester_codes ne $deck_codes} {
        error "trim.tcl gives mag_code and slope_code $tester_codes, the ac deck $deck_codes"
    }
    set tester_codes
} -match regexp -result {^[0-7]\.0 [0-7]\.0$}

file delete -force $scratch
cleanupTests
