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
# benches/model/blocks.inc on the extracted core at tt. The output level
# given with them is the ocm_v that the ac bench read there.
set blocks      [file join $cases model_blocks]
set blocks_ocm  0.44856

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

# 7.03 x 50 nA x 4.981 / (0.3 A/W x 2.981) is 1.958 uW.
test model-2.7 {50 nA of filtered noise gives a sensitivity of -27.08 dBm} -body {
    format %.3f [model::sensitivity_dbm 50e-9]
} -result {-27.082}

# From the delay-normalised poles -2.8962 +- j0.8672 and -2.1038 +- j2.6574,
# |H|^2 is 0.04565 at twice the corner and 3.603e-4 at four times.
test model-2.8 {the reference receiver falls 13.41 dB at twice its corner and 34.43 dB at four times} -body {
    list [format %.2f [expr {10.0 * log10([model::receiver_power 225.0e6 112.5e6])}]] \
         [format %.2f [expr {10.0 * log10([model::receiver_power 450.0e6 112.5e6])}]] \
         [format %.2f [expr {10.0 * log10([model::receiver_power 300.0e6 150.0e6])}]]
} -result {-13.41 -34.43 -13.41}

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
    set built [model::build $blocks $blocks_ocm]
    set params [dict get $built params]
    set circuit [dict get $built circuit]
    list [expr {abs([dict get $params ZT1_OHM] * [dict get $params AF] * [dict get $params A2] / [dict get $circuit zt_ohm] - 1.0) < 0.02}] \
         [expr {[dict get $params VCLIP_V] > 0.7 && [dict get $params VCLIP_V] < 1.0}] \
         [expr {[dict get $params IN_A] > 1e-12 && [dict get $params IN_A] < 1e-11}] \
         [expr {[dict get $circuit sigma_filtered_a] > 2e-8 && [dict get $circuit sigma_filtered_a] < 8e-8}] \
         [dict get $params VOCM_V]
} -result {1 1 1 1 0.44856}

test model-4.2 {a missing table fails} -body {
    model::build [broken_folder missing model_noise_g2.txt delete] $blocks_ocm
} -returnCodes error -match glob -result {ngspice table * is missing}

test model-4.3 {a garbled number fails} -body {
    set text [string map {"1.00000000e+06" "1.0.0e+06"} [read_text [file join $blocks model_ac.txt]]]
    model::build [broken_folder garbled model_ac.txt $text] $blocks_ocm
} -returnCodes error -match glob -result {* is not a number: '1.0.0e+06'}

test model-4.4 {nan in a noise table fails} -body {
    set lines [split [read_text [file join $blocks model_noise_out.txt]] \n]
    lset lines 5 " 3.16227766e+04  nan "
    model::build [broken_folder nan model_noise_out.txt [join $lines \n]] $blocks_ocm
} -returnCodes error -match glob -result {* is not a number: 'nan'}

test model-4.5 {a truncated row fails} -body {
    set lines [split [read_text [file join $blocks model_ac.txt]] \n]
    lset lines 10 [join [lrange [regexp -all -inline {\S+} [lindex $lines 10]] 0 5]]
    model::build [broken_folder truncated model_ac.txt [join $lines \n]] $blocks_ocm
} -returnCodes error -match glob -result {* line 11 has 6 columns, expected 9}

test model-4.6 {an empty table fails} -body {
    model::build [broken_folder empty model_clip.txt ""] $blocks_ocm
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
    model::build $folder $blocks_ocm
} -returnCodes error -match glob -result {the noise table runs from * short of *}

test model-4.8 {a garbled, zero or negative output level fails} -body {
    list [catch {model::build $blocks 0.4.5} garbled] $garbled \
        [catch {model::build $blocks 0} zero] $zero \
        [catch {model::build $blocks -0.45}]
} -result {1 {the output level is not a number: '0.4.5'} 1 {the output level of 0.0 V is not a level the model can hold} 1}

# ----------------------------------------------------------------------
# Model response
# ----------------------------------------------------------------------

# |H| of known responses, as command prefixes for model::edge_frequency
proc one_pole_magnitude {corner frequency} {
    return [expr {1.0 / hypot(1.0, $frequency / $corner)}]
}

proc peaked_magnitude {natural quality frequency} {
    set x [expr {$frequency / $natural}]
    return [expr {1.0 / hypot(1.0 - $x * $x, $x / $quality)}]
}

# A 1k series resistor into 1k, 10u and 2.8144p to ground, then a pole at
# 1 GHz, as in tests/cases/bandwidth_known.sp.
proc dip_magnitude {frequency} {
    set w [expr {2.0 * acos(-1.0) * $frequency}]
    set x [expr {$w * 10e-6 - 1.0 / ($w * 2.8144e-12)}]
    return [expr {hypot(1e3, $x) / hypot(2e3, $x) / hypot(1.0, $frequency / 1e9)}]
}

test model-5.1 {a single pole gives its edge 3.00 dB below the 1 MHz reading} -body {
    lassign [model::edge_frequency {one_pole_magnitude 1e8}] reference edge
    list [format %.6f $reference] [format %.2f [expr {$edge / 1e6}]]
} -result {0.999950 99.77}

test model-5.2 {a pole twice as high gives an edge twice as high} -body {
    set low  [lindex [model::edge_frequency {one_pole_magnitude 1e8}] 1]
    set high [lindex [model::edge_frequency {one_pole_magnitude 2e8}] 1]
    format %.3f [expr {$high / $low}]
} -result {2.000}

test model-5.3 {a response that dips and recovers gives its first falling crossing} -body {
    # The rising crossing lies at 43.37 MHz and the last fall at 997.8 MHz.
    format %.2f [expr {[lindex [model::edge_frequency dip_magnitude] 1] / 1e6}]
} -result {20.77}

test model-5.4 {a peaked response is measured from its 1 MHz reading, not its peak} -body {
    format %.1f [expr {[lindex [model::edge_frequency {peaked_magnitude 1e8 2.0}] 1] / 1e6}]
} -result {148.4}

test model-5.5 {a response that never falls 3 dB fails} -body {
    model::edge_frequency {one_pole_magnitude 1e11}
} -returnCodes error -match glob -result {the response never falls 3 dB below its 1 MHz reading*}

test model-5.6 {a response that reads zero at 1 MHz fails} -body {
    model::edge_frequency {peaked_magnitude 1e8 0.0}
} -returnCodes error -match glob -result {the response reads * at 1 MHz}

# impulse response of a sampled one-pole of 1 kohm at 100 MHz, whose
# edge lies at 99.77 MHz
test model-5.7 {the impulse response gives its gain and edge} -body {
    set step 10e-12
    set decay [expr {exp(-2.0 * acos(-1.0) * 1e8 * $step)}]
    set samples {}
    set y [expr {1e-6 * 1000.0 * (1.0 - $decay)}]
    for {set k 0} {$k < 20000} {incr k} {
        lappend samples $y
        set y [expr {$y * $decay}]
    }
    lassign [model::impulse_bandwidth $samples $step 1e-6] midband corner
    set expected [expr {1e8 * sqrt(10.0 ** 0.3 * (1.0 + 1e-4) - 1.0)}]
    list [expr {[relative_error $midband 1000.0] < 1e-3}] [expr {[relative_error $corner $expected] < 1e-3}]
} -result {1 1}

# ----------------------------------------------------------------------
# Parameters of the model
# ----------------------------------------------------------------------

set fitted_names {ZT1_OHM F1_HZ Q1 AF A2 F2_HZ VCLIP_V VOCM_V IN_A EN_V CIN_F EO2_V}

# Compiles a testbench of model/ or tests/cases/ against the model with
# the parameter file in folder, runs it, and returns the exit status and
# the output. A failed compile is an error, not a result.
proc run_model_bench {folder testbench} {
    global root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set image [file join $folder [file rootname [file tail $testbench]].vvp]
    if {[catch {exec iverilog -g2012 -I $folder -o $image \
                    [file join $root model section.sv] [file join $root model bunta.sv] $testbench} message]} {
        error "iverilog failed on $testbench: $message"
    }
    set status [catch {exec vvp -n $image} output]
    return [list $status $output]
}

# the hand-written parameter file with one parameter taken out
proc params_without {name} {
    global cases scratch
    set text [read_text [file join $cases model_params.svh]]
    set count [regsub "\\.$name\\s*\\(\[^)\]*\\),?\\s*" $text "" text]
    if {$count != 1} {
        error "$name appears $count times in model_params.svh"
    }
    # a comma left before the end of the macro
    regsub {,(\s*)$} [string trimright $text] {\1} text
    set folder [file join $scratch without_$name]
    file mkdir $folder
    write_text [file join $folder bunta_params.svh] "$text\n"
    return $folder
}

test model-6.1 {the model with no parameters stops with $fatal} -body {
    set folder [file join $scratch bare]
    file mkdir $folder
    lassign [run_model_bench $folder [file join $cases bare_model_tb.sv]] status output
    list $status [regexp -line {^FATAL: .*bunta: ZT1_OHM is 0;} $output] [string match "*outp =*" $output]
} -result {1 1 0}

test model-6.2 {the hand-written parameters pass the model's testbench} -body {
    set folder [file join $scratch complete]
    file mkdir $folder
    file copy -force [file join $cases model_params.svh] [file join $folder bunta_params.svh]
    lassign [run_model_bench $folder [file join $root model bunta_tb.sv]] status output
    list $status [regexp -line {^PASS$} $output]
} -result {0 1}

test model-6.3 {a parameter file missing any one fitted parameter stops with $fatal naming it} -body {
    set stopped {}
    foreach name $fitted_names {
        lassign [run_model_bench [params_without $name] [file join $root model bunta_tb.sv]] status output
        if {$status != 0 && [regexp -line "^FATAL: .*bunta: $name is 0;" $output]
                && ![regexp -line {^PASS$} $output]} {
            lappend stopped $name
        }
    }
    set stopped
} -result $fitted_names

# The corner's conditions as signoff sets them, for the tests below
proc with_conditions {corner vdd temp script} {
    set saved {}
    foreach {name value} [list SIGNOFF_CORNER $corner SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp] {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
            unset -nocomplain ::env($name)
        }
        foreach {name value} $saved {
            set ::env($name) $value
        }
    }
}

test model-6.4 {the parameter file names its corner, supply and temperature} -body {
    set path [file join $scratch conditions.svh]
    set params {}
    foreach name $fitted_names {
        lappend params $name 1.0
    }
    with_conditions ss_hot 1.62 125 {
        model::write_params $params $path
    }
    regexp -line -inline {^// Generated by .*$} [read_text $path]
} -result {{// Generated by tcl/model.tcl from the block simulations at ss_hot, 1.62 V, 125 C.}}

test model-6.5 {a run with no supply or temperature set fails} -body {
    list [catch {with_conditions tt "" 27 {model::conditions}} no_supply] $no_supply \
         [catch {with_conditions tt 1.8 "" {model::conditions}} no_temperature] $no_temperature \
         [with_conditions ff_cold 1.98 -40 {model::conditions}]
} -result {1 {SIGNOFF_VDD is not set; the model bench runs under signoff} 1 {SIGNOFF_TEMP is not set; the model bench runs under signoff} {ff_cold, 1.98 V, -40 C}}

# ----------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------

# a copy of a case deck in its own folder, less the lines that match
proc deck_copy {name {drop ""}} {
    global cases scratch
    set folder [file join $scratch deck_$name[expr {$drop eq "" ? "" : "_less"}]]
    file mkdir $folder
    set kept {}
    foreach line [split [read_text [file join $cases $name.sp]] \n] {
        if {$drop eq "" || ![regexp $drop $line]} {
            lappend kept $line
        }
    }
    write_text [file join $folder $name.sp] [join $kept \n]
    return [file join $folder $name.sp]
}

test model-7.1 {an operating point that falls back to a transient one is refused} -body {
    model::ngspice [deck_copy op_fallback]
} -returnCodes error -match glob -result {ngspice reported 'Note: Transient op started' on *op_fallback.sp, see *}

test model-7.2 {the same deck without the fall-back runs with signoff's start-up lines} -body {
    set text [model::ngspice [deck_copy op_fallback {^optran}]]
    list [string match "*Compatibility modes selected: hs a*" $text] \
        [format %.6f [dict get [measure::text_figures $text mid_v] mid_v]]
} -result {1 0.500000}

# a Tcl script run as a job, which prints its text and exits with status
proc script_job {name text status} {
    global scratch
    set folder [file join $scratch jobs]
    file mkdir $folder
    set script [file join $folder $name.tcl]
    write_text $script "puts {$text}\nexit $status\n"
    model::start_job $name $folder [file join $folder $name.log] [info nameofexecutable] $script
}

test model-7.3 {jobs side by side give their outputs, and a failed or erring one stops the wait} -body {
    script_job first "first = 1" 0
    script_job second "second = 2" 0
    script_job failing "last words" 3
    script_job erring "Error: no such node" 0
    set outputs [model::wait_jobs {second first}]
    list [string trim [dict get $outputs first]] [string trim [dict get $outputs second]] \
        [catch {model::wait_jobs failing} failing] $failing \
        [catch {model::wait_jobs erring} erring] $erring \
        [string trim [read_text [file join $scratch jobs first.log]]]
} -match glob -result {{first = 1} {second = 2} 1 {'*' failed, see *failing.log: last words} 1 {'*' reported: Error: no such node} {first = 1}}

# ----------------------------------------------------------------------
# Eye against the transistors
# ----------------------------------------------------------------------

set pattern [model::read_pattern [file join $root benches prbs7.inc]]

# The source's level at time t, linear between its points.
proc source_level {points t} {
    set last_t 0.0
    set last_v 0.0
    foreach {time level} $points {
        if {$time >= $t} {
            if {$time == $last_t} {
                return $level
            }
            return [expr {$last_v + ($level - $last_v) * ($t - $last_t) / ($time - $last_t)}]
        }
        set last_t $time
        set last_v $level
    }
    return $last_v
}

# A record every 50 ps of the source scaled by amplitude and delayed, plus
# a second copy one bit later scaled by tap, as one tap of intersymbol
# interference.
proc synthetic_record {pattern amplitude delay {tap 0.0} {stop ""}} {
    set points [dict get $pattern points]
    set bit [dict get $pattern bit_time]
    if {$stop eq ""} {
        set stop [dict get $pattern end_time]
    }
    set times {}
    set values {}
    set count [expr {int($stop / 50e-12)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 50e-12}]
        lappend times $t
        lappend values [expr {$amplitude * ([source_level $points [expr {$t - $delay}]]
                                           + $tap * [source_level $points [expr {$t - $delay - $bit}]])}]
    }
    return [list $times $values]
}

test model-8.1 {the prbs bench's pattern is read from its include} -body {
    dict with pattern {
        list [llength $sent] [tcl::mathop::+ {*}$sent] [format %.4f [expr {$bit_time * 1e9}]] \
            [format %.4f [expr {$record_start * 1e9}]] [lrange $points 0 1] \
            [expr {abs([lindex $points end-1] - $end_time) < 1e-12}]
    }
} -result {127 64 6.6667 63.3333 {0.0 0.0} 1}

# The ramps of 0.5 ns are centred on the bit boundaries, so the output
# rises through its mean (64/127 of the swing) 1.97 ps after the edge.
test model-8.2 {a clean record gives its swing as the eye and its delay} -body {
    lassign [synthetic_record $pattern 0.010 1.15e-9] times values
    set eye [model::bit_centre_eye $times $values $pattern]
    list [format %.6f [expr {1e3 * [dict get $eye eye_v]}]] \
        [format %.3f [expr {1e9 * [dict get $eye delay_s]}]] [dict get $eye errors]
} -result {10.000000 1.152 0}

test model-8.3 {twice the swing gives twice the eye} -body {
    lassign [synthetic_record $pattern 0.020 1.15e-9] times values
    format %.6f [expr {1e3 * [dict get [model::bit_centre_eye $times $values $pattern] eye_v]}]
} -result {20.000000}

test model-8.4 {a tap of 0.2 on the bit before closes the eye to 0.8 of the swing} -body {
    lassign [synthetic_record $pattern 0.010 1.15e-9 0.2] times values
    format %.6f [expr {1e3 * [dict get [model::bit_centre_eye $times $values $pattern] eye_v]}]
} -result {8.000000}

test model-8.5 {an inverted record fails} -body {
    lassign [synthetic_record $pattern -0.010 1.15e-9] times values
    model::bit_centre_eye $times $values $pattern
} -returnCodes error -result {the output is not below its mean at the first rising edge, so it is inverted or dead}

test model-8.6 {a record that stops short of the period or of its last decision fails} -body {
    set result {}
    lassign [synthetic_record $pattern 0.010 1.15e-9 0.0 900e-9] times values
    lappend result [catch {model::bit_centre_eye $times $values $pattern} message] $message
    lassign [synthetic_record $pattern 0.010 1.15e-9 0.0 905e-9] times values
    lappend result [catch {model::bit_centre_eye $times $values $pattern} message] $message
} -match glob -result {1 {the record covers * s of the 8.467e-07 s period} 1 {the record runs from 0 to 9.05e-07 s and has no sample at *}}

test model-8.7 {a record whose time does not rise, or of one point, fails} -body {
    list [catch {model::waveform {{0 0} {1e-9 0.1} {1e-9 0.2}} "a record"} repeated] $repeated \
        [catch {model::waveform {{0 0}} "a record"} single] $single
} -result {1 {a record does not rise in time at 1e-9 s} 1 {a record holds 1 points}}

test model-8.8 {a record file with a garbled value fails} -body {
    set path [file join $scratch garbled_record.txt]
    write_text $path " 0.0 0.0\n 5e-11 1.0e-3\n 1e-10 1,5e-3\n"
    model::read_table $path 2
} -returnCodes error -match glob -result {* is not a number: '1,5e-3'}

proc garbled_pattern {name old new} {
    global root scratch
    set path [file join $scratch $name.inc]
    set text [read_text [file join $root benches prbs7.inc]]
    if {[string first $old $text] < 0} {
        error "'$old' is not in prbs7.inc"
    }
    write_text $path [string map [list $old $new] $text]
    return [model::read_pattern $path]
}

test model-8.9 {a missing or garbled pattern fails} -body {
    list [catch {model::read_pattern [file join $scratch no_such_pattern.inc]}] \
        [catch {garbled_pattern short_sent "values 0 0 0 0 0 0 1" "values 0 0 0 0 0 1"} short] $short \
        [catch {garbled_pattern open_source "+ )" ""} open] $open \
        [catch {garbled_pattern no_bit_time "let prbs_bit_time" "let prbs_bit_period"} none] $none \
        [catch {garbled_pattern bad_point "1.641667e-08 0" "1.641667e-08 x"}]
} -match glob -result {1 1 {prbs_sent in * is not 127 bits of 0 and 1} 1 {* line 42 is not a point of the source: ''} 1 {pattern * has no prbs_bit_time} 1}

test model-8.10 {the worst eye error is found in either order} -body {
    list [format %.3f [model::eye_error {{10.5e-3 10e-3} {45e-3 50e-3}}]] \
        [format %.3f [model::eye_error {{45e-3 50e-3} {10.5e-3 10e-3}}]] \
        [format %.3f [model::eye_error {{10.7e-3 10e-3} {49e-3 50e-3}}]] \
        [format %.3f [model::eye_error {{49e-3 50e-3} {10.7e-3 10e-3}}]]
} -result {10.000 10.000 7.000 7.000}

test model-8.11 {a closed, missing or garbled eye fails} -body {
    list [catch {model::eye_error {{10e-3 0.0}}} closed] $closed \
        [catch {model::eye_error {}} none] $none \
        [catch {model::eye_error {{10e-3}}}] \
        [catch {model::eye_error {{10e-3 nan}}}]
} -result {1 {the transistors' eye is closed (0.0 V)} 1 {no eyes to compare} 1 1}

# The hand-written model has a midband transimpedance of
# ZT1*AF*A2 = 7503 ohm, so 8 uA gives 60.02 mV once settled, which its
# poles at 200 and 600 MHz reach well inside a bit of 6.67 ns.
test model-8.12 {the model's PRBS record opens an eye of its own gain} -body {
    set folder [file join $scratch prbs_record]
    file mkdir $folder
    file copy -force [file join $cases model_params.svh] [file join $folder bunta_params.svh]
    model::write_stimulus $pattern [file join $folder stimulus.txt]
    set binary [model::compile $folder prbs_tb]
    model::run_logged [file join $folder prbs_tb.log] vvp -n $binary \
        +stimulus=[file join $folder stimulus.txt] +peak=8e-6 +out=[file join $folder record.txt]
    lassign [model::waveform [model::read_table [file join $folder record.txt] 2] "the record"] times values
    set eye [dict get [model::bit_centre_eye $times $values $pattern] eye_v]
    format %.2f [expr {1e3 * $eye}]
} -result {60.02}

test model-8.13 {a garbled stimulus stops the model's record with $fatal} -body {
    set folder [file join $scratch prbs_garbled]
    file mkdir $folder
    file copy -force [file join $cases model_params.svh] [file join $folder bunta_params.svh]
    write_text [file join $folder stimulus.txt] "0.0 0.0\n1e-9 1.0\n2e-9 x\n"
    set binary [model::compile $folder prbs_tb]
    list [catch {model::run_logged [file join $folder prbs_tb.log] vvp -n $binary \
        +stimulus=[file join $folder stimulus.txt] +peak=8e-6 +out=[file join $folder record.txt]} message] \
        [string match "*unreadable line after point 2*" [read_text [file join $folder prbs_tb.log]]]
} -result {1 1}

# ----------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------

file delete -force $scratch
cleanupTests
