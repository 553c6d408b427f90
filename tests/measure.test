# ----------------------------------------------------------------------
# measure.test  figures, -3 dB include, code picks and slope table
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $cases tmp measure_[pid]]
source [file join $root tcl measure.tcl]
file mkdir $scratch

# Within a fraction of the expected value, or the reason why not.
proc near {value expected fraction} {
    if {abs($value - $expected) <= $fraction * abs($expected)} {
        return ok
    }
    return "$value, not $expected within [expr {100.0 * $fraction}] %"
}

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

# broken runs, each one line away from the good log
set good_log [read_text [file join $cases ngspice_ac.txt]]
write_text [file join $scratch ngspice_ac_missing.log] \
    [string map {"bw_mhz = 136.681\n" "" "zt_dbohm = 59.99976862\n" "" "peaking_db = 0.0493548\n" "" "mid = -2.313771e-04\n" ""} $good_log]
write_text [file join $scratch ngspice_ac_nan.log] [string map {"bw_mhz = 136.681" "bw_mhz = nan"} $good_log]
write_text [file join $scratch ngspice_ac_garbled.log] [string map {"bw_mhz = 136.681" "bw_mhz = 1.2.3"} $good_log]

# ----------------------------------------------------------------------
# ngspice figures
# ----------------------------------------------------------------------

test measure-1.1 {meas, echo and print lines read from a log} -body {
    set figures [measure::log_figures [file join $cases ngspice_ac.txt] {bw_mhz f3db zt_dbohm mid}]
    list [dict get $figures bw_mhz] [dict get $figures f3db] \
        [format %.6f [dict get $figures zt_dbohm]] [dict get $figures mid]
} -result {136.681 136680700.0 59.999769 -0.0002313771}

test measure-1.2 {a missing log fails} -body {
    measure::log_figures [file join $cases no_such_run.log] bw_mhz
} -returnCodes error -match glob -result {ngspice log * is missing}

test measure-1.3 {an empty log fails} -body {
    write_text [file join $scratch empty.log] ""
    measure::log_figures [file join $scratch empty.log] bw_mhz
} -returnCodes error -match glob -result {ngspice log * is empty}

test measure-1.4 {a log missing a figure fails} -body {
    measure::log_figures [file join $scratch ngspice_ac_missing.log] {f3db bw_mhz}
} -returnCodes error -match glob -result {figure 'bw_mhz' is missing from *}

test measure-1.5 {bw_mhz = nan fails} -body {
    measure::log_figures [file join $scratch ngspice_ac_nan.log] bw_mhz
} -returnCodes error -match glob -result {figure 'bw_mhz' in * is not a number: 'nan'}

test measure-1.6 {bw_mhz = 1.2.3 fails} -body {
    measure::log_figures [file join $scratch ngspice_ac_garbled.log] bw_mhz
} -returnCodes error -match glob -result {figure 'bw_mhz' in * is not a number: '1.2.3'}

test measure-1.7 {inf, an overflow and a hexadecimal value fail} -body {
    set messages {}
    foreach value {inf -Inf 1e999 0x10 {}} {
        lappend messages [catch {measure::text_figures "x = $value\n" x}]
    }
    set messages
} -result {1 1 1 1 1}

test measure-1.8 {a leading zero is decimal, not octal} -body {
    measure::text_figures "code = 010\nvalue = 08.5\n" {code value}
} -result {code 10.0 value 8.5}

test measure-1.9 {a figure printed twice with different values fails} -body {
    measure::text_figures "bw_mhz = 150\nbw_mhz = 120\n" bw_mhz
} -returnCodes error -match glob -result {figure 'bw_mhz' is printed with different values *}

test measure-1.10 {names match in any case, only requested figures are checked} -body {
    measure::text_figures "BW_MHZ = 1.5e2\nother = nan\n" bw_mhz
} -result {bw_mhz 150.0}

# ----------------------------------------------------------------------
# -3 dB include
# ----------------------------------------------------------------------
# Worked out in the comments of tests/cases/bandwidth_known.sp. The
# deck's linear interpolation between points 40 to the decade stays
# within 0.06 % of each, and half power on the single pole would read
# 0.24 % high.

set known_one_pole_mhz 99.773
set known_two_pole_mhz 128.46
set known_dip_mhz      20.767
set known_peaked_mhz   148.39
set tolerance          0.001

# decks and the number of sweeps each measures
set bandwidth_decks [list \
    ac.sp            1 \
    tempco.sp        2 \
    model/blocks.inc 1 \
    plots/bw_temp.sp 1 \
    blocks/core.sp   1]

# Runs a deck of tests/cases in its own folder with signoff's start-up
# lines, and returns the exit status and the log. ngspice reads the
# .spiceinit of its working folder before SPICE_USERINIT_DIR, so both
# point at that folder, and the compatibility note in the log shows
# that the file was read.
proc run_case {name} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH, so $name cannot run"
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
        ""} \n]
    set log [file join $folder $name.log]

    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file join $::cases $name.sp] >& $log}]
    cd $here
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved

    if {![file isfile $log]} {
        error "ngspice wrote no log for $name"
    }
    if {![string match "*Compatibility modes selected: hs a*" [read_text $log]]} {
        error "ngspice did not read [file join $folder .spiceinit]"
    }
    return [list $status $log]
}

# The known deck runs once and its log serves every case.
proc known_bandwidths {} {
    if {![info exists ::known_bandwidths]} {
        lassign [run_case bandwidth_known] status log
        if {$status != 0} {
            error "ngspice failed on bandwidth_known.sp, see $log"
        }
        set ::known_bandwidths [measure::log_figures $log \
            {one_pole_mhz two_pole_mhz dip_mhz peaked_mhz peaked_mid_db}]
    }
    return $::known_bandwidths
}

test measure-2.1 {every bandwidth of the benches is taken by bandwidth.inc} -body {
    set found {}
    foreach {deck uses} $bandwidth_decks {
        set text [read_text [file join $root benches $deck]]
        lappend found $deck [regexp -all -line {^\s*\.include\s+\S*bandwidth\.inc\s*$} $text]
    }
    set others {}
    foreach path [glob [file join $root benches *] [file join $root benches * *]] {
        if {[file isfile $path] && [file tail $path] ne "bandwidth.inc"
                && [regexp -line {^\s*meas\s+ac\s+\S+\s+when\s+zt\M} [read_text $path]]} {
            lappend others [file tail $path]
        }
    }
    list $found $others
} -result [list $bandwidth_decks {}]

test measure-2.2 {a single pole at 100 MHz gives its known edge, 3.00 dB down} -body {
    near [dict get [known_bandwidths] one_pole_mhz] $known_one_pole_mhz $tolerance
} -result ok

test measure-2.3 {two poles at 200 MHz give their known edge} -body {
    near [dict get [known_bandwidths] two_pole_mhz] $known_two_pole_mhz $tolerance
} -result ok

test measure-2.4 {a response that dips and recovers gives its first falling crossing} -body {
    # The rising crossing lies at 43.37 MHz and the last fall at 997.8 MHz.
    near [dict get [known_bandwidths] dip_mhz] $known_dip_mhz $tolerance
} -result ok

test measure-2.5 {a peaked response is measured from its 1 MHz reading, not its peak} -body {
    set figures [known_bandwidths]
    list [near [dict get $figures peaked_mhz] $known_peaked_mhz $tolerance] \
        [expr {abs([dict get $figures peaked_mid_db]) < 0.01}]
} -result {ok 1}

test measure-2.6 {a sweep with no -3 dB point stops the run} -body {
    lassign [run_case bandwidth_flat] status log
    set text [read_text $log]
    list $status [string match "*Error: the measure f3db failed, no -3 dB point*" $text] \
        [catch {measure::log_figures $log flat_mhz} message] $message
} -match glob -result {1 1 1 {figure 'flat_mhz' is missing from *}}

test measure-2.7 {a sweep that starts above 1 MHz stops the run} -body {
    lassign [run_case bandwidth_late] status log
    set text [read_text $log]
    list $status [string match "*Error: the measure zt_mid failed, no 1 MHz reading*" $text] \
        [catch {measure::log_figures $log late_mhz} message] $message
} -match glob -result {1 1 1 {figure 'late_mhz' is missing from *}}

# ----------------------------------------------------------------------
# Code picks
# ----------------------------------------------------------------------

# Readings of a die that reads 74.0 uA at code 3, in steps of 7.4 uA.
set rising  {51.8 59.2 66.6 74.0 81.4 88.8 96.2 103.6}
set falling [lreverse $rising]

test measure-3.1 {slope pick, rising slopes} -body {
    measure::slope_code {-0.30 -0.13 0.02 0.18 0.40 0.55 0.72 0.90}
} -result 2

test measure-3.2 {slope pick, falling slopes} -body {
    measure::slope_code {0.90 0.72 0.55 0.40 0.18 0.02 -0.13 -0.30}
} -result 5

test measure-3.3 {slope pick by magnitude, not signed value} -body {
    list [measure::slope_code {-0.62 -0.45 -0.29 -0.14 -0.05 0.04 0.22 0.34}] \
        [measure::slope_code {-0.62 -0.45 -0.29 -0.14 -0.04 0.05 0.22 0.34}]
} -result {5 4}

test measure-3.4 {table lookup picks the row of nearest R0} -body {
    set rows {{71.52 5} {78.04 4} {84.91 3}}
    list [measure::table_code $rows 74.0] [measure::table_code $rows 75.0] \
        [measure::table_code $rows 82.0] [measure::table_code $rows 60.0] \
        [measure::table_code $rows 99.0] [measure::table_code [lreverse $rows] 74.0]
} -result {5 4 3 5 3 5}

test measure-3.5 {table lookup, an exact tie goes to the lower R0} -body {
    measure::table_code {{70.0 5} {80.0 4}} 75.0
} -result 5

# The rising readings end at 103.6 uA and start at 51.8 uA, in steps of
# 7.4 uA, so a target is reached from 48.1 to 107.3 uA.
test measure-3.6 {reach, a target inside the readings gets the nearest code, either order} -body {
    list [measure::magnitude_reach $rising 78.125] [measure::magnitude_reach $falling 78.125] \
        [measure::magnitude_reach $rising 103.0] [measure::magnitude_reach $falling 52.0]
} -result {4 3 7 7}

test measure-3.7 {reach, a target within half a step beyond either end gets the end code} -body {
    list [measure::magnitude_reach $rising 107.2] [measure::magnitude_reach $rising 48.2] \
        [measure::magnitude_reach $falling 107.2] [measure::magnitude_reach $falling 48.2]
} -result {7 0 0 7}

test measure-3.8 {reach, a target more than half a step above the top fails, either order} -body {
    list [catch {measure::magnitude_reach $rising 107.4} rising_message] $rising_message \
        [catch {measure::magnitude_reach $falling 107.4} falling_message] $falling_message
} -result {1 {no magnitude code brings the reading within half a step of 107.400 uA,\
    the readings run from 51.800 to 103.600 uA} 1 {no magnitude code brings the reading\
    within half a step of 107.400 uA, the readings run from 51.800 to 103.600 uA}}

test measure-3.9 {reach, a target more than half a step below the bottom fails, either order} -body {
    list [catch {measure::magnitude_reach $rising 48.0}] [catch {measure::magnitude_reach $falling 48.0}]
} -result {1 1}

test measure-3.10 {reach, end steps are taken from the readings, not from a fixed ratio} -body {
    set uneven {60 62 70 78 86 94 102 130}
    list [measure::magnitude_reach $uneven 143.0] [catch {measure::magnitude_reach $uneven 145.0}] \
        [measure::magnitude_reach [lreverse $uneven] 59.2] \
        [catch {measure::magnitude_reach [lreverse $uneven] 58.9}]
} -result {7 1 7 1}

test measure-3.11 {reach needs eight numeric readings and a numeric target} -body {
    list [catch {measure::magnitude_reach {70 80 90} 78.125}] \
        [catch {measure::magnitude_reach {51.8 59.2 66.6 1e 81.4 88.8 96.2 103.6} 78.125}] \
        [catch {measure::magnitude_reach $rising {}}]
} -result {1 1 1}

test measure-3.12 {reach with unequal steps picks the nearest code, either order} -body {
    list [measure::magnitude_reach {40 52 61 69 76.9 83 95 101} 78.125] \
        [measure::magnitude_reach {101 95 83 79.1 76.9 69 61 52} 78.125]
} -result {4 3}

test measure-3.13 {reach, an exact tie goes to the lower code, either order} -body {
    list [measure::magnitude_reach {50 60 70 80 90 100 110 120} 75] \
        [measure::magnitude_reach {120 110 100 90 80 70 60 50} 75]
} -result {2 4}

# ----------------------------------------------------------------------
# Generator rule
# ----------------------------------------------------------------------

test measure-4.1 {good slopes give the code nearest zero} -body {
    list [measure::slope_table_code {-0.62 -0.45 -0.29 -0.14 -0.03 0.09 0.22 0.34}] \
        [measure::slope_table_code {0.34 0.22 0.09 -0.03 -0.14 -0.29 -0.45 -0.62}]
} -result {4 3}

test measure-4.2 {code 0 and code 7 slopes both negative fail} -body {
    measure::slope_table_code {-0.95 -0.83 -0.71 -0.60 -0.49 -0.38 -0.27 -0.16}
} -returnCodes error -match glob -result {slopes at codes 0 and 7 do not have opposite signs*}

test measure-4.3 {code 0 and code 7 slopes both positive fail} -body {
    measure::slope_table_code {0.16 0.27 0.38 0.49 0.60 0.71 0.83 0.95}
} -returnCodes error -match glob -result {slopes at codes 0 and 7 do not have opposite signs*}

test measure-4.4 {a zero slope at an end code fails} -body {
    list [catch {measure::slope_table_code {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7}}] \
        [catch {measure::slope_table_code {-0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0}}]
} -result {1 1}

test measure-4.5 {a pick of end code 7 fails} -body {
    measure::slope_table_code {-0.47 -0.40 -0.33 -0.26 -0.19 -0.12 -0.06 0.02}
} -returnCodes error -match glob -result {slope pick is end code 7*}

test measure-4.6 {a pick of end code 0 fails} -body {
    measure::slope_table_code {-0.01 0.10 0.22 0.35 0.47 0.60 0.72 0.85}
} -returnCodes error -match glob -result {slope pick is end code 0*}

test measure-4.7 {seven slopes or a garbled slope fail} -body {
    list [catch {measure::slope_table_code {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3}}] \
        [catch {measure::slope_table_code {-0.3 -0.2 -0.1 0.0 x 0.2 0.3 0.4}}]
} -result {1 1}

# ----------------------------------------------------------------------
# Slope table file
# ----------------------------------------------------------------------

set expected_table {* ----------------------------------------------------------------------
* slope_table.inc  slope code against the 27 C replica reading
* ----------------------------------------------------------------------
* Generated by tcl/slope_table.tcl (make slope-table) from the tempco
* bench at tt, ss_cold and ff_cold. Do not edit by hand.
.control
compose slope_table_r0_ua values 71.52 78.04 84.91
compose slope_table_code  values 5 4 4
.endc
}

test measure-5.1 {a table round-trips through write and read, sorted by R0} -body {
    set path [file join $scratch round_trip.inc]
    measure::write_slope_table $path {{78.04 4} {84.912 4} {71.5249 5}}
    list [expr {[read_text $path] eq $expected_table}] [measure::read_slope_table $path]
} -result {1 {{71.52 5} {78.04 4} {84.91 4}}}

test measure-5.2 {ngspice parses the written table into its two vectors} -body {
    set folder [file join $scratch ngspice_table]
    file mkdir $folder
    measure::write_slope_table [file join $folder slope_table.inc] {{78.04 4} {84.91 3} {71.52 5}}
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    write_text [file join $folder table.sp] [join {
        "slope table parse"
        ".include slope_table.inc"
        "r1 a 0 1k"
        "v1 a 0 1"
        ".control"
        "op"
        "let rows = length(slope_table_code)"
        "let second_r0 = slope_table_r0_ua[1]"
        "let second_code = slope_table_code[1]"
        "print rows second_r0 second_code"
        ".endc"
        ".end"
        ""} \n]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b table.sp >& table.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message"
    }
    set figures [measure::log_figures [file join $folder table.log] {rows second_r0 second_code}]
    list [dict get $figures rows] [dict get $figures second_r0] [dict get $figures second_code]
} -result {3.0 78.04 4.0}

proc garbled_table {name text} {
    set path [file join $::scratch $name.inc]
    write_text $path $text
    return [measure::read_slope_table $path]
}

test measure-5.3 {a missing table fails} -body {
    measure::read_slope_table [file join $scratch no_such_table.inc]
} -returnCodes error -match glob -result {slope table * is missing}

test measure-5.4 {a table without .endc fails} -body {
    garbled_table no_end [string map {.endc {}} $expected_table]
} -returnCodes error -match glob -result {slope table * has no complete .control block}

test measure-5.5 {a table whose vectors differ in length fails} -body {
    garbled_table short_codes [string map {{values 5 4 4} {values 5 4}} $expected_table]
} -returnCodes error -match glob -result {slope table * has 3 readings but 2 codes}

test measure-5.6 {a table holding code 9 fails} -body {
    garbled_table code_nine [string map {{values 5 4 4} {values 5 9 4}} $expected_table]
} -returnCodes error -match glob -result {slope code in * must be a code from 0 to 7, got '9'}

test measure-5.7 {a table holding a garbled R0 fails} -body {
    garbled_table garbled_r0 [string map {78.04 78.0.4} $expected_table]
} -returnCodes error -match glob -result {R0 in * is not a number: '78.0.4'}

test measure-5.8 {a table with R0 out of order fails} -body {
    garbled_table unsorted [string map {{71.52 78.04} {78.04 71.52}} $expected_table]
} -returnCodes error -match glob -result {slope table * R0 values are not positive and rising}

test measure-5.9 {a table with a stray line fails} -body {
    garbled_table stray [string map {.endc "let x = 1\n.endc"} $expected_table]
} -returnCodes error -match glob -result {slope table * line 9 is not understood: 'let x = 1'}

test measure-5.10 {a table missing its code vector fails} -body {
    garbled_table no_codes [string map {{compose slope_table_code  values 5 4 4} {}} $expected_table]
} -returnCodes error -match glob -result {slope table * has no slope_table_code}

test measure-5.11 {writing refuses a code of 8, no rows and a shared R0} -body {
    set path [file join $scratch refused.inc]
    list [catch {measure::write_slope_table $path {{78.04 8}}}] \
        [catch {measure::write_slope_table $path {}}] \
        [catch {measure::write_slope_table $path {{78.041 4} {78.039 5}}}] \
        [file exists $path]
} -result {1 1 1 0}

file delete -force $scratch
cleanupTests
