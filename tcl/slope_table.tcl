# ----------------------------------------------------------------------
# slope_table.tcl  slope table from the tempco bench corners
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval slope_table {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss_cold ff_cold}
    variable figures {r0_ua slope50_code0 slope50_code1 slope50_code2 slope50_code3
                      slope50_code4 slope50_code5 slope50_code6 slope50_code7}
}

# ----------------------------------------------------------------------
# Die rows
# ----------------------------------------------------------------------

proc slope_table::die_row {log} {
    variable figures
    set values [measure::log_figures $log $figures]
    set slopes {}
    for {set code 0} {$code < 8} {incr code} {
        lappend slopes [dict get $values slope50_code$code]
    }
    return [list [dict get $values r0_ua] [measure::slope_table_code $slopes]]
}

# Logs is a list of corner and log path pairs. Every die is judged
# before anything is written, so one report names all that fail.
proc slope_table::generate {logs path} {
    set rows [dict create]
    set failures {}
    foreach {corner log} $logs {
        if {[catch {die_row $log} row]} {
            lappend failures "$corner: $row"
        } else {
            dict set rows $corner $row
        }
    }
    if {[llength $failures] > 0} {
        error "slope table not written\n  [join $failures "\n  "]"
    }
    measure::write_slope_table $path [dict values $rows]
    return $rows
}

# ----------------------------------------------------------------------
# Tempco runs
# ----------------------------------------------------------------------

# Each signoff run empties its folder, so the log is copied aside
# before the next corner starts. The schematic configuration is used,
# the netlist that make trim simulates, and signoff sim exits non-zero
# when any tempco row misses, so the run is judged by its own new log.
proc slope_table::simulate {corner folder} {
    variable root
    set log [file join $root build signoff bunta_schematic.sim.tempco spec tempco $corner run.log]
    set kept [file join $folder $corner.log]
    set output [file join $folder $corner.signoff]

    set start [clock seconds]
    set here [pwd]
    cd $root
    catch {
        exec signoff sim signoff/bunta_schematic.toml tempco --corner $corner --samples 0 >& $output
    }
    cd $here
    if {![file isfile $log] || [file mtime $log] < $start} {
        error "tempco log '$log' is missing or older than this run, see $output"
    }
    file copy -force $log $kept
    return $kept
}

proc slope_table::main {} {
    variable root
    variable corners

    set folder [file join $root build slope_table]
    file delete -force $folder
    file mkdir $folder

    set logs {}
    foreach corner $corners {
        lappend logs $corner [simulate $corner $folder]
    }
    set path [file join $root benches slope_table.inc]
    dict for {corner row} [generate $logs $path] {
        puts [format "%-8s r0_ua = %.4f  slope_code = %d" $corner {*}$row]
    }
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {slope_table::main} message]} {
        puts stderr "slope_table: $message"
        exit 1
    }
}
