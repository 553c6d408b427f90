# ----------------------------------------------------------------------
# trim.tcl  production trim tester on a simulated die
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable target_ua       [expr {2500.0 / 32}]
    variable reset_magnitude 3
    variable reset_slope     4
    variable supply          1.80
    variable tester_volts    0.9
    variable temperature     27

    # Readings outside this window mean a bias that did not start or a
    # shorted pin, and stop the trim rather than pick an end code.
    variable lowest_ua       [expr {$target_ua / 4}]
    variable highest_ua      [expr {$target_ua * 4}]

    variable dies {
        tt          {process tt  res nom   cap nom   rescap res_typical__cap_typical}
        ss          {process ss  res high  cap high  rescap res_high__cap_high}
        ff          {process ff  res low   cap low   rescap res_low__cap_low}
        ss_lowpoly  {process ss  res low   cap low   rescap res_low__cap_low}
        ff_highpoly {process ff  res high  cap high  rescap res_high__cap_high}
    }
    variable cells {bunta_core bunta_follower bunta_cmfb bunta_bias bunta_tail}
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

proc trim::die_settings {die} {
    variable dies
    if {![dict exists $dies $die]} {
        error "unknown die '$die', choose one of [join [dict keys $dies] {, }]"
    }
    return [dict get $dies $die]
}

proc trim::header {die} {
    global env
    set settings [die_settings $die]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $combined]} {
        error "kit folder '$combined' is missing"
    }
    set continuous [file join $combined continuous]
    set process [dict get $settings process]
    set rescap  [dict get $settings rescap]

    set lines {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
    }
    set files [list \
        [file join $continuous parameters_fet_$process.spice] \
        [file join $continuous parameters_res_[dict get $settings res].spice] \
        [file join $continuous parameters_cap_[dict get $settings cap].spice]]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files [file join $continuous models_$part.spice]
    }
    lappend files \
        [file join $combined corners $process.spice] \
        [file join $combined corners $process specialized_cells.spice] \
        [file join $combined rescap $rescap.spice] \
        [file join $combined rescap ${rescap}__lin.spice]
    foreach path $files {
        if {![file isfile $path]} {
            error "kit file '$path' is missing"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

proc trim::code_volts {code bit} {
    variable supply
    return [expr {(($code >> $bit) & 1) ? $supply : 0.0}]
}

proc trim::deck {die magnitude slope} {
    variable root
    variable cells
    variable supply
    variable tester_volts
    variable temperature

    set lines [list \
        "bunta trim reading, die $die, magnitude code $magnitude, slope code $slope" \
        [header $die] \
        ".temp $temperature" \
        ".param vdd=$supply" \
        ""]
    # The die is the schematic netlist with the core's wires estimated, as
    # the schematic configuration simulates it.
    set paths {}
    foreach cell [concat $cells bunta] {
        lappend paths [file join $root spice $cell.spice]
    }
    lappend paths [file join $root spice wires schematic.spice]
    foreach path $paths {
        if {![file isfile $path]} {
            error "circuit file '$path' is missing"
        }
        lappend lines ".include $path"
    }

    lappend lines \
        "" \
        "* [string repeat - 70]" \
        "* Tester fixture" \
        "* [string repeat - 70]" \
        "" \
        "xdut     inp inn outp outn mag0 mag1 mag2 slope0 slope1 slope2 pd ibtest vdd 0 bunta" \
        "" \
        "vsupply  vdd     0       dc $supply" \
        "vtester  ibtest  0       dc $tester_volts" \
        "vpd      pd      0       dc 0" \
        "" \
        "cinp     inp     0       1p" \
        "cinn     inn     0       1p" \
        "coutp    outp    0       100f" \
        "coutn    outn    0       100f" \
        ""
    foreach {pin code} [list mag $magnitude slope $slope] {
        for {set bit 0} {$bit < 3} {incr bit} {
            set volts [code_volts $code $bit]
            lappend lines \
                [format "%-8s %-15s 0       dc %s" v$pin$bit ${pin}${bit}_drive $volts] \
                [format "%-8s %-15s %-7s 1k" r$pin$bit ${pin}${bit}_drive $pin$bit]
        }
    }

    # The chip sinks the replica current, so it leaves the tester
    # source at its positive node and i(vtester) is negative.
    lappend lines \
        "" \
        ".control" \
        "op" \
        "let reading_ua = -1e6 * i(vtester)" \
        "print reading_ua" \
        ".endc" \
        ".end" \
        ""
    return [join $lines \n]
}

# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

proc trim::prepare_folder {folder} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set numdgt=10"
    close $channel
}

# ngspice can exit 0 after an error, and a failed operating point
# silently turns into a transient one, so the log is searched too.
proc trim::simulate {folder name text} {
    set deck [file join $folder $name.sp]
    set log  [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # ngspice reads .spiceinit from its working folder.
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] >& [file tail $log]} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck ($message), see $log"
    }

    set channel [open $log r]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|transient op started|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice reported '[string trim $line]' on $deck, see $log"
        }
    }
    return $log
}

proc trim::reading {die folder magnitude slope} {
    variable lowest_ua
    variable highest_ua
    set log [simulate $folder reading_m${magnitude}_s$slope [deck $die $magnitude $slope]]
    set value [dict get [measure::log_figures $log reading_ua] reading_ua]
    if {$value < $lowest_ua || $value > $highest_ua} {
        error [format "ibtest reads %.3f uA at magnitude code %d, slope code %d,\
            outside %.2f to %.2f uA" $value $magnitude $slope $lowest_ua $highest_ua]
    }
    return $value
}

# ----------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------

# The reader is a command prefix that takes a magnitude and a slope code
# and returns the ibtest reading in uA.
proc trim::trim {reader table} {
    variable target_ua
    variable reset_magnitude
    variable reset_slope

    set r0 [{*}$reader $reset_magnitude $reset_slope]

    set readings {}
    for {set code 0} {$code < 8} {incr code} {
        lappend readings [{*}$reader $code $reset_slope]
    }
    if {[catch {measure::magnitude_reach $readings $target_ua} magnitude]} {
        error [format "%s (R0 = %.3f uA), so the die is refused" $magnitude $r0]
    }
    set slope [measure::table_code $table $r0]

    return [dict create \
        r0_ua      $r0 \
        readings   $readings \
        mag_code   $magnitude \
        slope_code $slope \
        reading_ua [{*}$reader $magnitude $slope]]
}

proc trim::usage {} {
    return "usage: tclsh tcl/trim.tcl DIE ?-table FILE? (DIE is tt, ss, ff, ss_lowpoly or ff_highpoly)"
}

proc trim::main {arguments} {
    variable root

    set table_path [file join $root benches slope_table.inc]
    switch [llength $arguments] {
        1 {}
        3 {
            if {[lindex $arguments 1] ne "-table"} {
                error [usage]
            }
            set table_path [file normalize [lindex $arguments 2]]
        }
        default {
            error [usage]
        }
    }
    set die [lindex $arguments 0]
    die_settings $die

    set table [measure::read_slope_table $table_path]
    set folder [file join $root build trim $die]
    prepare_folder $folder
    if {[catch {trim [list trim::reading $die $folder] $table} result options]} {
        return -options $options "die $die: $result"
    }

    foreach value [dict get $result readings] code {0 1 2 3 4 5 6 7} {
        puts [format "reading_ua_mag%d = %.4f" $code $value]
    }
    puts [format "r0_ua      = %.4f" [dict get $result r0_ua]]
    puts [format "mag_code   = %d"   [dict get $result mag_code]]
    puts [format "slope_code = %d"   [dict get $result slope_code]]
    puts [format "reading_ua = %.4f" [dict get $result reading_ua]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
