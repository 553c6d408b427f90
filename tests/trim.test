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
} -result {1 {trim: unknown die 'nokit', choose one of tt, ss, ff, ss_lowpoly, ff_highpoly}}

test trim-1.2 {an unknown die xx stops with a message} -body {
    run_tester xx
} -result {1 {trim: unknown die 'xx', choose one of tt, ss, ff, ss_lowpoly, ff_highpoly}}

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
    set starts {}
    foreach die {tt ss ff ss_lowpoly ff_highpoly} {
        lappend starts [lrange [split [trim::header $die] \n] 0 4]
    }
    set starts
} -result [lrepeat 5 $kit_parameters]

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

test trim-2.8 {ss_lowpoly die header, slow devices with low poly and MIM} -body {
    header_files ss_lowpoly
} -match list -result {continuous/parameters_fet_ss.spice continuous/parameters_res_low.spice
    continuous/parameters_cap_low.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice
    continuous/models_diodes.spice continuous/models_resistors.spice
    continuous/models_capacitors.spice corners/ss.spice
    corners/ss/specialized_cells.spice rescap/res_low__cap_low.spice
    rescap/res_low__cap_low__lin.spice}

test trim-2.9 {ff_highpoly die header, fast devices with high poly and MIM} -body {
    header_files ff_highpoly
} -match list -result {continuous/parameters_fet_ff.spice continuous/parameters_res_high.spice
    continuous/parameters_cap_high.spice continuous/models_global.spice
    continuous/models_fet.spice continuous/models_bjt.spice
    continuous/models_diodes.spice continuous/models_resistors.spice
    continuous/models_capacitors.spice corners/ff.spice
    corners/ff/specialized_cells.spice rescap/res_high__cap_high.spice
    rescap/res_high__cap_high__lin.spice}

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

# Refusals stop after R0 and the eight readings, before the final one.
# Readings of scale 54.5 end at 76.3 uA with a last step of 5.45 uA, so
# 78.125 uA lies 1.825 uA beyond, inside half a step. Scale 53.0 ends at
# 74.2 uA and leaves 3.925 uA against a half step of 2.65 uA. At the low
# end, scale 119.0 starts 5.175 uA above the target with a half step of
# 5.95 uA, and scale 121.5 starts 6.925 uA above with 6.075 uA.
proc refusal {body} {
    set ::calls {}
    list [catch {trim::trim $body $::table} message] [llength $::calls] $message
}

test trim-3.4 {a die reading high at every code is refused, codes rising or falling} -body {
    list [refusal {synthetic_reading 150.0 0.0}] [refusal {falling_reading 150.0}]
} -match glob -result {{1 9 {no magnitude code brings the reading within half a step of 78.125 uA,\
    the readings run from 105.000 to 210.000 uA (R0 = 150.000 uA), so the die is refused}}\
    {1 9 {no magnitude code brings the reading within half a step of 78.125 uA,\
    the readings run from 105.000 to 210.000 uA (R0 = 165.000 uA), so the die is refused}}}

test trim-3.5 {a die reading low at every code is refused, codes rising or falling} -body {
    list [refusal {synthetic_reading 40.0 0.0}] [refusal {falling_reading 40.0}]
} -match glob -result {{1 9 {*from 28.000 to 56.000 uA (R0 = 40.000 uA), so the die is refused}}\
    {1 9 {*from 28.000 to 56.000 uA (R0 = 44.000 uA), so the die is refused}}}

test trim-3.6 {a target just inside half a step beyond the top reading gets the end code} -setup {
    set calls {}
} -body {
    list [dict get [trim::trim {synthetic_reading 54.5 0.0} $table] mag_code] \
        [dict get [trim::trim {falling_reading 54.5} $table] mag_code]
} -result {7 0}

test trim-3.7 {a target just beyond half a step past the top reading is refused} -body {
    list [lrange [refusal {synthetic_reading 53.0 0.0}] 0 1] [lrange [refusal {falling_reading 53.0}] 0 1]
} -result {{1 9} {1 9}}

test trim-3.8 {a target just inside half a step below the bottom reading gets the end code} -setup {
    set calls {}
} -body {
    list [dict get [trim::trim {synthetic_reading 119.0 0.0} $table] mag_code] \
        [dict get [trim::trim {falling_reading 119.0} $table] mag_code]
} -result {0 7}

test trim-3.9 {a target just beyond half a step below the bottom reading is refused} -body {
    list [lrange [refusal {synthetic_reading 121.5 0.0}] 0 1] [lrange [refusal {falling_reading 121.5}] 0 1]
} -result {{1 9} {1 9}}

# ----------------------------------------------------------------------
# Known-answer runs through ngspice
# ----------------------------------------------------------------------

# The stand-in die in tests/cases/stub_die sinks 12.5 uA x (4 + mag) at
# slope code 4, with 3 % per slope step.
proc stub_die {name sink} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder spice]
    foreach path [glob [file join $::cases stub_die spice *]] {
        file copy $path [file join $folder spice]
    }
    if {$sink ne ""} {
        set path [file join $folder spice bunta.spice]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        regsub {bsink ibtest vss i = 12.5e-6} $text "bsink ibtest vss i = $sink" text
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
} -result {87.500 2 3 72.750 1}

test trim-4.2 {a die whose replica sources current stops the trim} -setup {
    set saved $trim::root
    set trim::root [stub_die reversed -12.5e-6]
    set folder [file join $scratch run_reversed]
    trim::prepare_folder $folder
} -body {
    trim::trim [list trim::reading tt $folder] $table
} -cleanup {
    set trim::root $saved
} -returnCodes error -match glob -result {ibtest reads -87.500 uA at magnitude code 3, slope code 4, outside 19.53 to 312.50 uA}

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
    set trim::root [stub_die broken {12.5e-6 * v(no_such_node, }]
    set folder [file join $scratch run_broken]
    trim::prepare_folder $folder
} -body {
    trim::trim [list trim::reading tt $folder] $table
} -cleanup {
    set trim::root $saved
} -returnCodes error -match regexp -result {^ngspice (failed|reported) }

test trim-4.5 {a stand-in die above the span through ngspice is refused after the sweep} -setup {
    set saved $trim::root
    set trim::root [stub_die strong 25e-6]
    set folder [file join $scratch run_strong]
    trim::prepare_folder $folder
} -body {
    trim::trim [list trim::reading tt $folder] $table
} -cleanup {
    set trim::root $saved
} -returnCodes error -result {no magnitude code brings the reading within half a step of 78.125 uA,\
    the readings run from 100.000 to 275.000 uA (R0 = 175.000 uA), so the die is refused}

test trim-4.6 {a stand-in die below the span through ngspice is refused after the sweep} -setup {
    set saved $trim::root
    set trim::root [stub_die weak 5e-6]
    set folder [file join $scratch run_weak]
    trim::prepare_folder $folder
} -body {
    trim::trim [list trim::reading tt $folder] $table
} -cleanup {
    set trim::root $saved
} -returnCodes error -result {no magnitude code brings the reading within half a step of 78.125 uA,\
    the readings run from 20.000 to 55.000 uA (R0 = 35.000 uA), so the die is refused}

test trim-4.7 {make trim on a refused die names the die} -setup {
    set saved $trim::root
    set trim::root [stub_die named 25e-6]
    set table_path [file join $scratch named_table.inc]
    measure::write_slope_table $table_path $table
} -body {
    trim::main [list ss_lowpoly -table $table_path]
} -cleanup {
    set trim::root $saved
} -returnCodes error -match glob -result {die ss_lowpoly: no magnitude code brings the reading *, so the die is refused}

# ngspice output is replaced here by a log written by the test, so the
# reading is parsed from a known text.
proc canned_log {text} {
    set ::canned_text $text
    rename trim::simulate trim::simulate_saved
    proc trim::simulate {folder name deck} {
        set path [file join $folder $name.log]
        set channel [open $path w]
        puts -nonewline $channel $::canned_text
        close $channel
        return $path
    }
}

proc restore_simulate {} {
    rename trim::simulate {}
    rename trim::simulate_saved trim::simulate
}

test trim-4.8 {a garbled reading in the ngspice result fails} -setup {
    set saved $trim::root
    set trim::root [file join $cases stub_die]
    set folder [file join $scratch run_garbled]
    file mkdir $folder
    canned_log "Circuit: bunta trim reading\nreading_ua = 7.81.25\n"
} -body {
    trim::reading tt $folder 3 4
} -cleanup {
    restore_simulate
    set trim::root $saved
} -returnCodes error -match glob -result {figure 'reading_ua' in '*' is not a number: '7.81.25'}

test trim-4.9 {an ngspice result without the reading fails} -setup {
    set saved $trim::root
    set trim::root [file join $cases stub_die]
    set folder [file join $scratch run_missing]
    file mkdir $folder
    canned_log "Circuit: bunta trim reading\nNo. of Data Rows : 1\n"
} -body {
    trim::reading tt $folder 3 4
} -cleanup {
    restore_simulate
    set trim::root $saved
} -returnCodes error -match glob -result {figure 'reading_ua' is missing from '*'}

test trim-4.10 {an empty ngspice result fails} -setup {
    set saved $trim::root
    set trim::root [file join $cases stub_die]
    set folder [file join $scratch run_empty]
    file mkdir $folder
    canned_log ""
} -body {
    trim::reading tt $folder 3 4
} -cleanup {
    restore_simulate
    set trim::root $saved
} -returnCodes error -match glob -result {ngspice log '*' is empty}

# ----------------------------------------------------------------------
# In-deck trim on the stand-in die
# ----------------------------------------------------------------------

# The bench fixture, the trim include and a die whose replica sinks only
# while ibtest is above 0.45 V, run at 125 C and 1.62 V. The deck reads
# the pin, the temperature and the supply once the trim has restored the
# corner.
proc in_deck_trim {name sink} {
    set die [stub_die $name $sink]
    set folder [file join $::scratch run_$name]
    trim::prepare_folder $folder
    set table_path [file join $folder table.inc]
    measure::write_slope_table $table_path $::table
    set lines [list \
        "bunta in-deck trim on the stand-in die" \
        [trim::header tt] \
        ".temp 125" \
        ".param vdd=1.62" \
        ".include [file join $die spice bunta.spice]" \
        ".include [file join $::root benches fixture.inc]" \
        "xbunta inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 pd ibtest vdd 0 bunta" \
        ".include $table_path" \
        ".include [file join $::root benches trim.inc]" \
        ".control" \
        "op" \
        "let after_ua = abs(1e6*i(vibtest))" \
        "echo \"after_ibtest_v = \$&v(ibtest)\"" \
        "echo \"after_reading_ua = \$&after_ua\"" \
        "echo \"after_temp_c = \$&v(tprobe)\"" \
        "echo \"after_vdd = \$&v(vdd)\"" \
        ".endc" \
        ".end"]
    set log [trim::simulate $folder deck [join $lines \n]]
    set figures [measure::log_figures $log {r0_ua mag_code slope_code trim_reading_ua
        after_ibtest_v after_reading_ua after_temp_c after_vdd}]
    set result {}
    dict for {figure value} $figures {
        lappend result $figure [format %.3f $value]
    }
    return $result
}

test trim-6.1 {the in-deck trim reads with the tester at 0.9 V and leaves ibtest on vss at the corner} -body {
    in_deck_trim tester_only {12.5e-6 * u(v(ibtest) - 0.45)}
} -result {r0_ua 87.500 mag_code 2.000 slope_code 3.000 trim_reading_ua 72.750\
    after_ibtest_v 0.000 after_reading_ua 0.000 after_temp_c 125.000 after_vdd 1.620}

# ngspice stops with exit status 1 on the refusal, so the reason is read
# from the deck's own log.
proc refusal_line {name} {
    set path [file join $::scratch run_$name deck.log]
    if {![file isfile $path]} {
        return "(no log $path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Error: no magnitude code.*$} $text line]} {
        return "(no refusal in $path)"
    }
    return $line
}

test trim-6.2 {a die that sinks only with the pin on vss is refused by the in-deck trim} -body {
    list [catch {in_deck_trim pin_low {12.5e-6 * u(0.45 - v(ibtest))}}] [refusal_line pin_low]
} -match regexp -result {^1 \{Error: no magnitude code brings ibtest within half a step of 78\.125 uA, the readings run from -?0 to -?0 uA \(R0 = -?0 uA\)\}$}

# Both ends of the refusal window, as trim-3.6 to trim-3.9 give them to
# the Tcl tester. The stand-in sinks s x (4 + mag), so its readings run
# from 4 s to 11 s in steps of s. The target lies within half a step of
# the top reading while s is at least 6.7935 uA, and of the bottom one
# while s is at most 22.321 uA. Each case sits about half a microamp
# from its edge.
proc tester_sink {scale} {
    return "$scale * u(v(ibtest) - 0.45)"
}

test trim-6.3 {a stand-in die just inside half a step beyond its top reading gets code 7 in the deck} -body {
    dict get [in_deck_trim top_inside [tester_sink 6.85e-6]] mag_code
} -result 7.000

test trim-6.4 {a stand-in die just beyond half a step past its top reading is refused by the deck} -body {
    list [catch {in_deck_trim top_outside [tester_sink 6.75e-6]}] [refusal_line top_outside]
} -result {1 {Error: no magnitude code brings ibtest within half a step of 78.125 uA, the readings run from 27 to 74.25 uA (R0 = 47.25 uA)}}

test trim-6.5 {a stand-in die just inside half a step below its bottom reading gets code 0 in the deck} -body {
    dict get [in_deck_trim bottom_inside [tester_sink 22.2e-6]] mag_code
} -result 0.000

test trim-6.6 {a stand-in die just beyond half a step below its bottom reading is refused by the deck} -body {
    list [catch {in_deck_trim bottom_outside [tester_sink 22.45e-6]}] [refusal_line bottom_outside]
} -result {1 {Error: no magnitude code brings ibtest within half a step of 78.125 uA, the readings run from 89.8 to 246.95 uA (R0 = 157.15 uA)}}

# Readings that fall with the code, x (15 - mag) in place of (4 + mag),
# as a tail with its bits reversed: 15 x at code 0 down to 8 x at code 7.
proc falling_sink {scale} {
    set code {(v(mag0) + 2*v(mag1) + 4*v(mag2))/v(vdd)}
    return "$scale * u(v(ibtest) - 0.45) * (15 - $code) / (4 + $code)"
}

test trim-6.7 {readings that fall with the code pick the nearest code in the deck} -body {
    set figures [in_deck_trim falling [falling_sink 6e-6]]
    list [dict get $figures r0_ua] [dict get $figures mag_code] [dict get $figures slope_code] \
        [dict get $figures trim_reading_ua]
} -result {72.000 2.000 5.000 80.340}

test trim-6.8 {readings that fall with the code, just beyond half a step past the top one, are refused} -body {
    list [catch {in_deck_trim falling_outside [falling_sink 4.98e-6]}] [refusal_line falling_outside]
} -result {1 {Error: no magnitude code brings ibtest within half a step of 78.125 uA, the readings run from 39.84 to 74.7 uA (R0 = 59.76 uA)}}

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

# The tester runs once for each die. The trim is at 27 C and 1.80 V, so
# ss_hot and ss_cold read the same die. The schematic configuration holds
# the crossing corners, and only this file simulates into its ac folder
# ahead of the sign-off runs.
set tester_codes [dict create]

proc tester_codes {die} {
    if {![dict exists $::tester_codes $die]} {
        if {[catch {exec [info nameofexecutable] $::script $die 2>@1} output]} {
            error "tclsh tcl/trim.tcl $die failed, so the in-deck trim is not compared\n$output"
        }
        dict set ::tester_codes $die \
            [dict values [measure::text_figures $output {mag_code slope_code} "trim.tcl $die"]]
    }
    return [dict get $::tester_codes $die]
}

# signoff sim also exits non-zero when a row of the ac bench misses at
# that corner, which says nothing of the trim. So the run is judged by
# its own log, which must be new and hold both codes.
proc deck_codes {corner} {
    set start [clock seconds]
    set output [file join $::scratch ac_$corner.signoff]
    set here [pwd]
    cd $::root
    catch {exec signoff sim signoff/bunta_schematic.toml ac --corner $corner --samples 0 >& $output}
    cd $here
    set log [file join $::root build signoff bunta_schematic.sim.ac spec ac $corner run.log]
    if {![file isfile $log] || [file mtime $log] < $start} {
        error "ac log '$log' is missing or older than this run, so the in-deck trim is not\
            compared\n[last_lines $output 20]"
    }
    if {[catch {measure::log_figures $log {mag_code slope_code}} codes]} {
        error "$codes, so the in-deck trim is not compared\n[last_lines $output 20]"
    }
    return [dict values $codes]
}

proc compare_codes {die corner} {
    set tester [tester_codes $die]
    set deck [deck_codes $corner]
    if {$tester ne $deck} {
        error "trim.tcl $die gives mag_code and slope_code $tester, the ac deck at $corner $deck"
    }
    return $tester
}

test trim-5.1 {the in-deck trim and make trim DIE=tt give the same codes at tt} -body {
    compare_codes tt tt
} -match regexp -result {^[0-7]\.0 [0-7]\.0$}

test trim-5.2 {the in-deck trim and make trim DIE=ss give the same codes at ss_hot} -body {
    compare_codes ss ss_hot
} -match regexp -result {^[0-7]\.0 [0-7]\.0$}

test trim-5.3 {the in-deck trim and make trim DIE=ss give the same codes at ss_cold} -body {
    compare_codes ss ss_cold
} -match regexp -result {^[0-7]\.0 [0-7]\.0$}

test trim-5.4 {the in-deck trim and make trim DIE=ff give the same codes at ff_hot} -body {
    compare_codes ff ff_hot
} -match regexp -result {^[0-7]\.0 [0-7]\.0$}

test trim-5.5 {the in-deck trim and make trim DIE=ss_lowpoly give the same codes at ss_lowpoly_1v62_hot} -body {
    compare_codes ss_lowpoly ss_lowpoly_1v62_hot
} -match regexp -result {^[0-7]\.0 [0-7]\.0$}

test trim-5.6 {the in-deck trim and make trim DIE=ff_highpoly give the same codes at ff_highpoly_1v62_hot} -body {
    compare_codes ff_highpoly ff_highpoly_1v62_hot
} -match regexp -result {^[0-7]\.0 [0-7]\.0$}

file delete -force $scratch
cleanupTests
