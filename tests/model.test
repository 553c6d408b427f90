# ----------------------------------------------------------------------
# model.test  pole fits, noise split and tables of the model builder
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases]
set scratch [file join $cases tmp model_[pid]]
source [file join $root tcl model.tcl]
file mkdir $scratch

# The tables in tests/cases/model_blocks were written by
# benches/model/blocks.inc on the extracted core at tt.
set blocks [file join $cases model_blocks]

# ----------------------------------------------------------------------
# Synthetic responses
# ----------------------------------------------------------------------

proc log_grid {start stop per_decade} {
    set count [expr {int(round(log10($stop / double($start)) * $per_decade))}]
    set frequencies {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$start * 10.0 ** ($i / double($per_decade))}]
    }
    return $frequencies
}

proc two_pole {frequencies gain natural quality} {
    set response {}
    foreach f $frequencies {
        set x [expr {$f / $natural}]
        lappend response [model::cdiv [list $gain 0.0] [list [expr {1.0 - $x * $x}] [expr {$x / $quality}]]]
    }
    return $response
}

proc one_pole {frequencies gain pole} {
    set response {}
    foreach f $frequencies {
        lappend response [model::cdiv [list $gain 0.0] [list 1.0 [expr {$f / $pole}]]]
    }
    return $response
}

proc relative_error {value expected} {
    return [expr {abs($value / $expected - 1.0)}]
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

# a copy of the good tables with one file replaced
proc broken_folder {name file text} {
    global blocks scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach path [glob [file join $blocks *.txt]] {
        file copy -force $path $folder
    }
    if {$text eq "delete"} {
        file delete [file join $folder $file]
    } else {
        write_text [file join $folder $file] $text
    }
    return $folder
}

set grid [log_grid 1e6 1e9 40]

# ----------------------------------------------------------------------
# Pole fits
# ----------------------------------------------------------------------

test model-1.1 {two real poles return their gain, natural frequency and Q} -body {
    set fit [model::fit_two_pole $grid [two_pole $grid 2200.0 4.0e8 0.33]]
    list [expr {[relative_error [dict get $fit gain] 2200.0] < 1e-6}] \
         [expr {[relative_error [dict get $fit natural_hz] 4.0e8] < 1e-6}] \
         [expr {[relative_error [dict get $fit quality] 0.33] < 1e-6}]
} -result {1 1 1}

test model-1.2 {complex poles return their gain, natural frequency and Q} -body {
    set fit [model::fit_two_pole $grid [two_pole $grid 5.0e3 1.5e8 0.9]]
    list [expr {[relative_error [dict get $fit gain] 5.0e3] < 1e-6}] \
         [expr {[relative_error [dict get $fit natural_hz] 1.5e8] < 1e-6}] \
         [expr {[relative_error [dict get $fit quality] 0.9] < 1e-6}]
} -result {1 1 1}

test model-1.3 {a natural frequency twice as high is told apart} -body {
    set low  [model::fit_two_pole $grid [two_pole $grid 2200.0 2.0e8 0.5]]
    set high [model::fit_two_pole $grid [two_pole $grid 2200.0 4.0e8 0.5]]
    format %.3f [expr {[dict get $high natural_hz] / [dict get $low natural_hz]}]
} -result {2.000}

test model-1.4 {one pole returns its gain and corner} -body {
    set fit [model::fit_one_pole $grid [one_pole $grid 3.4 7.0e8]]
    list [expr {[relative_error [dict get $fit gain] 3.4] < 1e-6}] \
         [expr {[relative_error [dict get $fit pole_hz] 7.0e8] < 1e-6}]
} -result {1 1}

test model-1.5 {a rising response is not a low pass and fails} -body {
    set rising {}
    foreach f $grid {
        lappend rising [list 1.0 [expr {$f / 1e8}]]
    }
    model::fit_two_pole $grid $rising
} -returnCodes error -match glob -result {the two-pole fit is not a stable low pass*}

test model-1.6 {too few points fail} -body {
    model::fit_one_pole [lrange $grid 0 2] [one_pole [lrange $grid 0 2] 3.4 7.0e8]
} -returnCodes error -match glob -result {a pole fit needs at least 4 points*}

test model-1.7 {the stage-1 band stops 10 dB down} -body {
    set response [two_pole $grid 2200.0 4.0e8 0.33]
    lassign [model::stage1_band $grid $response] kept_f kept_h
    set last [model::cabs [lindex $kept_h end]]
    set before [model::cabs [lindex $kept_h end-1]]
    list [expr {$last < 2200.0 / sqrt(10.0)}] [expr {$before >= 2200.0 / sqrt(10.0)}]
} -result {1 1}

# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

test model-2.1 {white plus f^2 input noise returns both parts} -body {
    set frequencies [log_grid 1e4 1e10 20]
    set densities {}
    foreach f $frequencies {
        lappend densities [expr {sqrt((4.0e-12) ** 2 + (3.0e-21 * $f) ** 2)}]
    }
    set fit [model::fit_input_noise $frequencies $densities]
    list [expr {[relative_error [dict get $fit white] 4.0e-12] < 1e-6}] \
         [expr {[relative_error [dict get $fit slope] 3.0e-21] < 1e-6}]
} -result {1 1}

test model-2.2 {stage 2's own noise is what the output carries beyond g2} -body {
    set frequencies [log_grid 1e4 1e10 20]
    set output {}
    set g2 {}
    set gain {}
    foreach f $frequencies {
        set carried [expr {1e-8 / (1.0 + $f / 1e9)}]
        set stage2 [expr {3.4 / hypot(1.0, $f / 7e8)}]
        lappend g2 $carried
        lappend gain $stage2
        lappend output [expr {$stage2 * hypot($carried, 2.8e-9)}]
    }
    format %.4g [model::stage2_noise $frequencies $output $g2 $gain]
} -result {2.8e-09}

test model-2.3 {output noise below the carried g2 noise fails} -body {
    model::stage2_noise {1e7 1e8 1e9} {1e-8 1e-8 1e-8} {1e-8 1e-8 1e-8} {2.0 2.0 2.0}
} -returnCodes error -match glob -result {output noise at * is below the g2 noise*}

test model-2.4 {the reference receiver is 3 dB down at its corner} -body {
    list [format %.4f [model::receiver_power 0.0 112.5e6]] \
         [expr {abs([model::receiver_power 112.5e6 112.5e6] - 0.5) < 0.005}]
} -result {1.0000 1}

test model-2.5 {a flat density integrates to density^2 times the band} -body {
    set frequencies [log_grid 1e4 1e8 40]
    set densities [lrepeat [llength $frequencies] 2e-12]
    set power [model::integrate_power $frequencies $densities 1e4 1e8]
    expr {[relative_error $power [expr {4e-24 * (1e8 - 1e4)}]] < 2e-3}
} -result 1

test model-2.6 {a noise table short of the band fails} -body {
    set frequencies [log_grid 1e4 1e9 20]
    model::integrate_power $frequencies [lrepeat [llength $frequencies] 2e-12] 1e4 1e10
} -returnCodes error -match glob -result {the noise table runs from * short of *}

test model-2.7 {the sensitivity follows Q sigma (r+1)/(R (r-1))} -body {
    set r [expr {10.0 ** 0.6}]
    set watts [expr {7.03 * 50e-9 * ($r + 1.0) / (0.3 * ($r - 1.0))}]
    expr {abs([model::sensitivity_dbm 50e-9] - 10.0 * log10($watts / 1e-3)) < 1e-9}
} -result 1

# ----------------------------------------------------------------------
# Clipping, either side the smaller
# ----------------------------------------------------------------------

proc clip_rows {high low} {
    set rows {}
    for {set i -40} {$i <= 40} {incr i} {
        set current [expr {$i * 1e-5}]
        set output [expr {7000.0 * $current}]
        set output [expr {min($high, max(-$low, $output))}]
        lappend rows [list $current $output]
    }
    return $rows
}

test model-3.1 {the lower swing is taken when the high side is larger} -body {
    format %.3f [model::clip_level [clip_rows 0.90 0.85]]
} -result {0.850}

test model-3.2 {the lower swing is taken when the low side is larger} -body {
    format %.3f [model::clip_level [clip_rows 0.85 0.90]]
} -result {0.850}

test model-3.3 {a sweep still rising at its ends fails} -body {
    model::clip_level [clip_rows 5.0 5.0]
} -returnCodes error -match glob -result {the clipping sweep is still rising at its end*}

# saturated, then drooping by 10 mV every 10 uA
test model-3.4 {a sweep that droops past its peaks gives the smaller peak} -body {
    set rows {}
    for {set i -40} {$i <= 40} {incr i} {
        set current [expr {$i * 1e-5}]
        set output [expr {7000.0 * $current}]
        if {$output > 0.84} {
            set output [expr {0.84 - 1000.0 * ($current - 0.84 / 7000.0)}]
        } elseif {$output < -0.77} {
            set output [expr {-0.77 - 1000.0 * ($current + 0.77 / 7000.0)}]
        }
        lappend rows [list $current $output]
    }
    format %.3f [model::clip_level $rows]
} -result {0.770}

# ----------------------------------------------------------------------
# Tables from ngspice
# ----------------------------------------------------------------------

test model-4.1 {the tables at tt build a model close to the circuit} -body {
    set ::env(SIGNOFF_CORNER) tt
    set built [model::build $blocks]
    set params [dict get $built params]
    set circuit [dict get $built circuit]
    list [expr {abs([dict get $params ZT1_OHM] * [dict get $params AF] * [dict get $params A2] / [dict get $circuit zt_ohm] - 1.0) < 0.02}] \
         [expr {[dict get $params VCLIP_V] > 0.7 && [dict get $params VCLIP_V] < 1.0}] \
         [expr {[dict get $params IN_A] > 1e-12 && [dict get $params IN_A] < 1e-11}] \
         [expr {[dict get $circuit sigma_filtered_a] > 2e-8 && [dict get $circuit sigma_filtered_a] < 8e-8}]
} -result {1 1 1 1}

test model-4.2 {a missing table fails} -body {
    model::build [broken_folder missing model_noise_g2.txt delete]
} -returnCodes error -match glob -result {ngspice table * is missing}

test model-4.3 {a garbled number fails} -body {
    set text [string map {"1.00000000e+06" "1.0.0e+06"} [read_text [file join $blocks model_ac.txt]]]
    model::build [broken_folder garbled model_ac.txt $text]
} -returnCodes error -match glob -result {* is not a number: '1.0.0e+06'}

test model-4.4 {nan in a noise table fails} -body {
    set lines [split [read_text [file join $blocks model_noise_out.txt]] \n]
    lset lines 5 " 3.16227766e+04  nan "
    model::build [broken_folder nan model_noise_out.txt [join $lines \n]]
} -returnCodes error -match glob -result {* is not a number: 'nan'}

test model-4.5 {a truncated row fails} -body {
    set lines [split [read_text [file join $blocks model_ac.txt]] \n]
    lset lines 10 [join [lrange [regexp -all -inline {\S+} [lindex $lines 10]] 0 5]]
    model::build [broken_folder truncated model_ac.txt [join $lines \n]]
} -returnCodes error -match glob -result {* line 11 has 6 columns, expected 9}

test model-4.6 {an empty table fails} -body {
    model::build [broken_folder empty model_clip.txt ""]
} -returnCodes error -match glob -result {ngspice table * holds 0 rows}

test model-4.7 {a noise table cut short at 1 GHz fails} -body {
    set kept {}
    foreach line [split [read_text [file join $blocks model_noise_out.txt]] \n] {
        if {[string trim $line] ne "" && [lindex $line 0] <= 1.0001e9} {
            lappend kept $line
        }
    }
    set short [join $kept \n]
    set folder [broken_folder short model_noise_out.txt $short]
    write_text [file join $folder model_noise_g2.txt] [join [lrange [split [read_text [file join $blocks model_noise_g2.txt]] \n] 0 [expr {[llength $kept] - 1}]] \n]
    model::build $folder
} -returnCodes error -match glob -result {the noise table runs from * short of *}

# ----------------------------------------------------------------------
# Model response
# ----------------------------------------------------------------------

# impulse response of a sampled one-pole of 1 kohm at 100 MHz, whose
# 3.00 dB point lies at 99.76 MHz
test model-5.1 {the impulse response gives its gain and 3 dB point} -body {
    set step 10e-12
    set decay [expr {exp(-2.0 * acos(-1.0) * 1e8 * $step)}]
    set samples {}
    set y [expr {1e-6 * 1000.0 * (1.0 - $decay)}]
    for {set k 0} {$k < 20000} {incr k} {
        lappend samples $y
        set y [expr {$y * $decay}]
    }
    lassign [model::impulse_bandwidth $samples $step 1e-6] midband corner
    set expected [expr {1e8 * sqrt(10.0 ** 0.3 - 1.0)}]
    list [expr {[relative_error $midband 1000.0] < 1e-3}] [expr {[relative_error $corner $expected] < 1e-3}]
} -result {1 1}

# ----------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------

file delete -force $scratch
cleanupTests
