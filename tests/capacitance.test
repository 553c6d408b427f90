# ----------------------------------------------------------------------
# capacitance.test  port capacitance measure on known capacitors
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $cases tmp capacitance_[pid]]
set deck    [file join $cases capacitance_known.sp]
set include [file join $root benches capacitance.inc]
source [file join $root tcl measure.tcl]
file mkdir $scratch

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

# A variant of the known deck, written into the scratch folder with the
# include given by its full path. The changes are string map pairs.
proc variant {name changes} {
    set text [read_text $::deck]
    set text [string map [list ../../benches/capacitance.inc $::include] $text]
    set changed [string map $changes $text]
    if {$changes ne {} && $changed eq $text} {
        error "variant $name changes nothing in $::deck"
    }
    set path [file join $::scratch $name.sp]
    write_text $path $changed
    return $path
}

# Runs ngspice on a deck in the scratch folder and returns the exit
# status and the log. ngspice reads the .spiceinit of its working folder
# before SPICE_USERINIT_DIR, so both point at the scratch folder.
proc run_deck {path} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH, so $path cannot run"
    }
    write_text [file join $::scratch .spiceinit] [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
        ""} \n]
    set log [file rootname $path].log

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $::scratch
    set here [pwd]
    cd $::scratch
    set failed [catch {exec ngspice -b $path >& $log}]
    cd $here
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved

    if {![string match "*Compatibility modes selected: hs a*" [read_text $log]]} {
        error "ngspice did not read [file join $::scratch .spiceinit]"
    }
    return [list $failed $log]
}

proc figures {log} {
    return [measure::log_figures $log {cap_ap_ff cap_an_ff cap_bp_ff cap_bn_ff sym_a_ff sym_b_ff sym_max_ff}]
}

proc known_figures {figures} {
    set result {}
    foreach {name expected} {cap_ap_ff 100 cap_an_ff 130 cap_bp_ff 150 cap_bn_ff 100
                             sym_a_ff 30 sym_b_ff 50 sym_max_ff 50} {
        lappend result $name [near [dict get $figures $name] $expected 0.5]
    }
    return $result
}

set all_ok {cap_ap_ff ok cap_an_ff ok cap_bp_ff ok cap_bn_ff ok sym_a_ff ok sym_b_ff ok sym_max_ff ok}

# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------

test capacitance-1.1 {known capacitors give their values, pairs in the order a b} -body {
    lassign [run_deck [variant order_ab {}]] failed log
    list $failed [known_figures [figures $log]]
} -result [list 0 $all_ok]

test capacitance-1.2 {the same figures with the pairs in the order b a} -body {
    lassign [run_deck [variant order_ba {"( a b )" "( b a )"}]] failed log
    list $failed [known_figures [figures $log]]
} -result [list 0 $all_ok]

test capacitance-1.3 {a larger capacitor gives a larger figure, the difference follows} -body {
    lassign [run_deck [variant doubled {"can an 0 130f" "can an 0 260f"}]] failed log
    set figures [figures $log]
    list $failed [near [dict get $figures cap_an_ff] 260 0.5] \
        [near [dict get $figures sym_a_ff] 160 0.5] [near [dict get $figures sym_max_ff] 160 0.5]
} -result {0 ok ok ok}

# ----------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------

test capacitance-2.1 {a pair whose sources are missing fails and prints no maximum} -body {
    lassign [run_deck [variant missing {"( a b )" "( a b c )"}]] failed log
    set text [read_text $log]
    list $failed [string match "*Error: port cp shows no capacitance*" $text] \
        [regexp -line {^sym_max_ff} $text]
} -result {1 1 0}

test capacitance-2.2 {an ac run that fails stops the measure} -body {
    set loop "cbn bn 0 100f\nvloop_a loop 0 dc 1\nvloop_b loop 0 dc 2"
    lassign [run_deck [variant failed [list "cbn bn 0 100f" $loop]]] failed log
    set text [read_text $log]
    list $failed [string match "*Error: the ac run of port ap did not run*" $text] \
        [regexp -line {^cap_ap_ff} $text]
} -result {1 1 0}

test capacitance-2.3 {no list of pairs fails} -body {
    lassign [run_deck [variant unset {"set cap_pairs = ( a b )" ""}]] failed log
    list $failed [string match "*Error: cap_pairs is not set*" [read_text $log]]
} -result {1 1}

test capacitance-2.4 {a garbled figure in the log fails} -body {
    lassign [run_deck [variant garbled_source {}]] failed log
    set count [regsub -line {^(sym_max_ff = )\S+$} [read_text $log] {\1 5.0.1} garbled]
    if {$count != 1} {
        error "sym_max_ff is printed $count times, so it could not be garbled"
    }
    set path [file join $scratch garbled.log]
    write_text $path $garbled
    measure::log_figures $path sym_max_ff
} -returnCodes error -match glob -result {figure 'sym_max_ff' in * is not a number: '5.0.1'}

file delete -force $scratch
cleanupTests
