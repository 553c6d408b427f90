# ----------------------------------------------------------------------
# model.tcl  builder and bench of the real-number model
# ----------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi   [expr {acos(-1.0)}]

    # sensitivity
    variable q_target     7.03
    variable extinction   [expr {10.0 ** 0.6}]
    variable responsivity 0.3

    # reference receiver
    variable receiver_hz  112.5e6

    # fit bands
    variable fit_low_hz     1.0e6
    variable stage1_fit_db  10.0
    variable stage2_fit_hz  2.0e9
    variable noise_band_hz  {1.0e7 1.0e9}
    variable noise_edge_hz  1.0e8
    variable band_low_hz    1.0e4
    variable band_high_hz   1.0e10

    # bandwidth of the model
    variable midband_hz     1.0e6
    variable edge_stop_hz   1.0e10

    # Icarus runs
    variable step_ps        10.0
    variable impulse_amps   1.0e-6
    variable noise_steps    1000000
    variable noise_seed     7

    # eye against the transistors, the prbs bench's records
    variable eye_peaks_ua   {2 8}

    variable cells {bunta_core bunta_follower bunta_cmfb bunta_bias bunta_tail}
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

# Every row must hold exactly the expected count of plain numbers, so a
# truncated or garbled ngspice table stops the build.
proc model::read_table {path columns} {
    if {![file isfile $path]} {
        error "ngspice table '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "'$path' line $line_number has [llength $fields] columns, expected $columns"
        }
        lappend rows [measure::numbers $fields "'$path' line $line_number"]
    }
    if {[llength $rows] < 2} {
        error "ngspice table '$path' holds [llength $rows] rows"
    }
    return $rows
}

# wrdata repeats the frequency ahead of each complex vector.
proc model::ac_transfers {rows} {
    set result [dict create frequency {} d1 {} g2 {} out {}]
    set previous 0.0
    foreach row $rows {
        lassign $row frequency d1_re d1_im check_g2 g2_re g2_im check_out out_re out_im
        if {$check_g2 != $frequency || $check_out != $frequency} {
            error "ac table rows do not share one frequency at $frequency"
        }
        if {$frequency <= $previous} {
            error "ac table frequencies must rise, got $frequency after $previous"
        }
        set previous $frequency
        dict lappend result frequency $frequency
        dict lappend result d1  [list $d1_re $d1_im]
        dict lappend result g2  [list $g2_re $g2_im]
        dict lappend result out [list $out_re $out_im]
    }
    return $result
}

# The midband is taken at 1 MHz, as in the ac bench.
proc model::from_frequency {transfers low} {
    set result [dict create frequency {} d1 {} g2 {} out {}]
    foreach f [dict get $transfers frequency] d1 [dict get $transfers d1] \
            g2 [dict get $transfers g2] out [dict get $transfers out] {
        if {$f < $low * 0.999} {
            continue
        }
        dict lappend result frequency $f
        dict lappend result d1 $d1
        dict lappend result g2 $g2
        dict lappend result out $out
    }
    if {[llength [dict get $result frequency]] < 4} {
        error "the ac table holds too few points above $low Hz"
    }
    return $result
}

proc model::spectrum {rows} {
    set frequencies {}
    set densities {}
    set previous 0.0
    foreach row $rows {
        lassign $row frequency density
        if {$frequency <= $previous} {
            error "noise table frequencies must rise, got $frequency after $previous"
        }
        if {$density < 0.0} {
            error "noise density is negative at $frequency Hz"
        }
        set previous $frequency
        lappend frequencies $frequency
        lappend densities $density
    }
    return [list $frequencies $densities]
}

# ----------------------------------------------------------------------
# Complex numbers and small systems
# ----------------------------------------------------------------------

proc model::cabs {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by a zero complex number"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Normal equations of a weighted least-squares problem, solved by
# Gaussian elimination with partial pivoting.
proc model::least_squares {equations unknowns} {
    for {set i 0} {$i < $unknowns} {incr i} {
        for {set j 0} {$j <= $unknowns} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach equation $equations {
        set row [lrange $equation 0 end-1]
        set value [lindex $equation end]
        for {set i 0} {$i < $unknowns} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < $unknowns} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $ri * [lindex $row $j]}]
            }
            set normal($i,$unknowns) [expr {$normal($i,$unknowns) + $ri * $value}]
        }
    }

    for {set k 0} {$k < $unknowns} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $unknowns} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($normal($pivot,$k)) < 1e-300} {
            error "the fit is singular, the data cannot separate its unknowns"
        }
        for {set j 0} {$j <= $unknowns} {incr j} {
            set swap $normal($k,$j)
            set normal($k,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $unknowns} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            for {set j $k} {$j <= $unknowns} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
        }
    }

    set solution [lrepeat $unknowns 0.0]
    for {set i [expr {$unknowns - 1}]} {$i >= 0} {incr i -1} {
        set sum $normal($i,$unknowns)
        for {set j [expr {$i + 1}]} {$j < $unknowns} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / $normal($i,$i)}]
    }
    return $solution
}

# ----------------------------------------------------------------------
# Pole fits
# ----------------------------------------------------------------------
# H(s) = K / (1 + a1 s + a2 s^2) is linear in K, a1 and a2 once both sides
# are multiplied by the denominator (Levy). Each pass weights a point by
# the last denominator and by 1/|H| (Sanathanan-Koerner), so that the
# error is relative and the top of the band counts as much as the bottom.
# Frequencies are scaled to 100 MHz to keep the normal equations sound.

proc model::check_response {frequencies response} {
    if {[llength $frequencies] != [llength $response]} {
        error "response has [llength $frequencies] frequencies and [llength $response] values"
    }
    if {[llength $frequencies] < 4} {
        error "a pole fit needs at least 4 points, got [llength $frequencies]"
    }
    foreach value $response {
        if {[cabs $value] == 0.0} {
            error "response is zero at a fitted point"
        }
    }
}

proc model::fit_two_pole {frequencies response} {
    variable pi
    check_response $frequencies $response
    set scale [expr {2.0 * $pi * 1e8}]

    set a1 0.0
    set a2 0.0
    for {set pass 0} {$pass < 6} {incr pass} {
        set equations {}
        foreach f $frequencies h $response {
            lassign $h hr hi
            set u [expr {2.0 * $pi * $f / $scale}]
            set dr [expr {1.0 - $a2 * $u * $u}]
            set di [expr {$a1 * $u}]
            set weight [expr {1.0 / (hypot($dr, $di) * hypot($hr, $hi))}]
            lappend equations [list $weight [expr {$weight * $u * $hi}] [expr {$weight * $u * $u * $hr}] [expr {$weight * $hr}]]
            lappend equations [list 0.0 [expr {-$weight * $u * $hr}] [expr {$weight * $u * $u * $hi}] [expr {$weight * $hi}]]
        }
        lassign [least_squares $equations 3] gain a1 a2
    }
    if {$gain <= 0.0 || $a1 <= 0.0 || $a2 <= 0.0} {
        error [format "the two-pole fit is not a stable low pass (K %.4g, a1 %.4g, a2 %.4g)" $gain $a1 $a2]
    }
    set natural [expr {$scale / sqrt($a2) / (2.0 * $pi)}]
    set quality [expr {sqrt($a2) / $a1}]
    return [dict create gain $gain natural_hz $natural quality $quality]
}

proc model::fit_one_pole {frequencies response} {
    variable pi
    check_response $frequencies $response
    set scale [expr {2.0 * $pi * 1e8}]

    set a1 0.0
    for {set pass 0} {$pass < 6} {incr pass} {
        set equations {}
        foreach f $frequencies h $response {
            lassign $h hr hi
            set u [expr {2.0 * $pi * $f / $scale}]
            set weight [expr {1.0 / (hypot(1.0, $a1 * $u) * hypot($hr, $hi))}]
            lappend equations [list $weight [expr {$weight * $u * $hi}] [expr {$weight * $hr}]]
            lappend equations [list 0.0 [expr {-$weight * $u * $hr}] [expr {$weight * $hi}]]
        }
        lassign [least_squares $equations 2] gain a1
    }
    if {$gain <= 0.0 || $a1 <= 0.0} {
        error [format "the one-pole fit is not a stable low pass (K %.4g, a1 %.4g)" $gain $a1]
    }
    return [dict create gain $gain pole_hz [expr {$scale / $a1 / (2.0 * $pi)}]]
}

# points from the lowest frequency up to a limit
proc model::band_below {frequencies response limit} {
    set kept_f {}
    set kept_h {}
    foreach f $frequencies h $response {
        if {$f > $limit} {
            break
        }
        lappend kept_f $f
        lappend kept_h $h
    }
    return [list $kept_f $kept_h]
}

# The stage-1 fit runs down to where the response has fallen by
# stage1_fit_db, which spans the poles without reaching the follower's.
proc model::stage1_band {frequencies response} {
    variable stage1_fit_db
    set reference [cabs [lindex $response 0]]
    set limit [expr {$reference * 10.0 ** (-$stage1_fit_db / 20.0)}]
    set kept_f {}
    set kept_h {}
    foreach f $frequencies h $response {
        lappend kept_f $f
        lappend kept_h $h
        if {[cabs $h] < $limit} {
            return [list $kept_f $kept_h]
        }
    }
    error [format "the stage-1 response never falls %.0f dB in the sweep" $stage1_fit_db]
}

# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

# Input current density of stage 1 as in^2 + c^2 f^2, with c = 2 pi Cin en,
# fitted to squared densities with relative weights over the band where
# flicker noise has died out and the higher poles have not yet come in.
proc model::fit_input_noise {frequencies densities} {
    variable noise_band_hz
    lassign $noise_band_hz low high
    set equations {}
    foreach f $frequencies density $densities {
        if {$f < $low || $f > $high} {
            continue
        }
        set power [expr {$density * $density}]
        if {$power <= 0.0} {
            error "input noise density is zero at $f Hz"
        }
        set u [expr {$f / 1e9}]
        lappend equations [list [expr {1.0 / $power}] [expr {$u * $u / $power}] 1.0]
    }
    if {[llength $equations] < 4} {
        error "too few noise points between $low and $high Hz"
    }
    lassign [least_squares $equations 2] white slope
    if {$white <= 0.0 || $slope <= 0.0} {
        error [format "the input noise fit is not white plus f^2 (%.4g, %.4g)" $white $slope]
    }
    return [dict create white [expr {sqrt($white)}] slope [expr {sqrt($slope) / 1e9}]]
}

# Stage 2 carries the g2 noise through its gain and adds its own, which
# does not correlate with it. Its own part, referred back to g2, is flat,
# so the median over the noise band is taken.
proc model::stage2_noise {frequencies output_density g2_density stage2_gain} {
    variable noise_band_hz
    lassign $noise_band_hz low high
    set referred {}
    foreach f $frequencies output $output_density g2 $g2_density gain $stage2_gain {
        if {$f < $low || $f > $high} {
            continue
        }
        set own [expr {$output * $output - $gain * $gain * $g2 * $g2}]
        if {$own <= 0.0} {
            error "output noise at $f Hz is below the g2 noise carried by stage 2"
        }
        lappend referred [expr {sqrt($own) / $gain}]
    }
    if {[llength $referred] < 3} {
        error "too few noise points between $low and $high Hz"
    }
    set sorted [lsort -real $referred]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# |H|^2 of the fourth-order Bessel-Thomson receiver, its -3 dB point at
# corner_hz. The delay-normalised polynomial falls 3 dB at 2.1139 rad/s.
proc model::receiver_power {frequency corner_hz} {
    set w [expr {2.1139 * $frequency / $corner_hz}]
    set w2 [expr {$w * $w}]
    set re [expr {105.0 - 45.0 * $w2 + $w2 * $w2}]
    set im [expr {105.0 * $w - 10.0 * $w * $w2}]
    return [expr {105.0 * 105.0 / ($re * $re + $im * $im)}]
}

# Integral of density^2 times a weight over a log grid, by trapezoids in
# log frequency, between low and high. A grid that stops short of either
# end would read low, so it fails.
proc model::integrate_power {frequencies densities low high {corner_hz 0}} {
    if {[lindex $frequencies 0] > $low * 1.001 || [lindex $frequencies end] < $high * 0.999} {
        error [format "the noise table runs from %.4g to %.4g Hz, short of %.4g to %.4g Hz" \
            [lindex $frequencies 0] [lindex $frequencies end] $low $high]
    }
    set total 0.0
    set last_f ""
    foreach f $frequencies density $densities {
        if {$f < $low * 0.999 || $f > $high * 1.001} {
            continue
        }
        set value [expr {$density * $density * $f}]
        if {$corner_hz > 0} {
            set value [expr {$value * [receiver_power $f $corner_hz]}]
        }
        if {$last_f ne ""} {
            set total [expr {$total + 0.5 * ($value + $last_value) * log($f / $last_f)}]
        }
        set last_f $f
        set last_value $value
    }
    if {$last_f eq ""} {
        error "no noise points between $low and $high Hz"
    }
    return $total
}

# ----------------------------------------------------------------------
# Clipping
# ----------------------------------------------------------------------

# The smaller of the two peak swings is taken. Both ends of the sweep
# must have stopped rising, or the sweep never reached the limit. Past
# the limit the output may droop back a little as stage 1 saturates too.
proc model::clip_level {rows} {
    if {[llength $rows] < 5} {
        error "the clipping sweep holds [llength $rows] points"
    }
    set currents {}
    set outputs {}
    foreach row $rows {
        lassign $row current output
        lappend currents $current
        lappend outputs $output
    }
    set middle [expr {[llength $rows] / 2}]
    set slope_middle [expr {([lindex $outputs [expr {$middle + 1}]] - [lindex $outputs [expr {$middle - 1}]]) /
                            ([lindex $currents [expr {$middle + 1}]] - [lindex $currents [expr {$middle - 1}]])}]
    foreach {a b} {0 1 end-1 end} {
        set slope_end [expr {([lindex $outputs $b] - [lindex $outputs $a]) / ([lindex $currents $b] - [lindex $currents $a])}]
        if {$slope_end * $slope_middle > 0.0 && abs($slope_end) > 0.05 * abs($slope_middle)} {
            error [format "the clipping sweep is still rising at its end (slope %.4g against %.4g)" $slope_end $slope_middle]
        }
    }
    set highest [tcl::mathfunc::max {*}$outputs]
    set lowest  [tcl::mathfunc::min {*}$outputs]
    if {$highest <= 0.0 || $lowest >= 0.0} {
        error [format "the clipping sweep does not cross zero (%.4g to %.4g V)" $lowest $highest]
    }
    return [expr {min($highest, -$lowest)}]
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

# Returns the model's parameters and the transistors' own figures from
# the tables of the blocks deck in folder. The output level is the one
# that the deck's operating point measured.
proc model::build {folder output_level} {
    variable band_low_hz
    variable band_high_hz
    variable receiver_hz
    variable pi

    variable fit_low_hz
    set whole [ac_transfers [read_table [file join $folder model_ac.txt] 9]]
    set ac [from_frequency $whole $fit_low_hz]
    set frequencies [dict get $ac frequency]

    # stage 1 and the follower
    lassign [stage1_band $frequencies [dict get $ac g2]] band_f band_h
    set stage1 [fit_two_pole $band_f $band_h]
    set follower [expr {[cabs [lindex [dict get $ac g2] 0]] / [cabs [lindex [dict get $ac d1] 0]]}]

    # stage 2, from g2 to the output
    set stage2_response {}
    foreach g2 [dict get $ac g2] out [dict get $ac out] {
        lappend stage2_response [cdiv $out $g2]
    }
    variable stage2_fit_hz
    lassign [band_below $frequencies $stage2_response $stage2_fit_hz] band_f band_h
    set stage2 [fit_one_pole $band_f $band_h]

    # noise of each stage
    lassign [spectrum [read_table [file join $folder model_noise_out.txt] 2]] noise_f output_density
    lassign [spectrum [read_table [file join $folder model_noise_g2.txt] 2]] g2_f g2_density
    if {$noise_f ne $g2_f} {
        error "the two noise tables are not on one frequency grid"
    }
    set g2_gain {}
    set stage2_gain {}
    foreach f $noise_f {
        set i [nearest_point [dict get $whole frequency] $f]
        set g2 [lindex [dict get $whole g2] $i]
        lappend g2_gain [cabs $g2]
        lappend stage2_gain [cabs [cdiv [lindex [dict get $whole out] $i] $g2]]
    }
    set input_density {}
    foreach density $g2_density gain $g2_gain {
        lappend input_density [expr {$density / $gain}]
    }
    set input_noise [fit_input_noise $noise_f $input_density]
    set stage2_own [stage2_noise $noise_f $output_density $g2_density $stage2_gain]

    set clip [clip_level [read_table [file join $folder model_clip.txt] 2]]
    set output_level [measure::number $output_level "the output level"]
    if {!($output_level > 0.0)} {
        error "the output level of $output_level V is not a level the model can hold"
    }

    # Cin is the photodiode's 1 pF, so en also carries the pair's share
    # of the input capacitance.
    set cin 1.0e-12
    set gain [dict get $stage1 gain]
    set params [dict create \
        ZT1_OHM [expr {$gain / $follower}] \
        F1_HZ   [dict get $stage1 natural_hz] \
        Q1      [dict get $stage1 quality] \
        AF      $follower \
        A2      [dict get $stage2 gain] \
        F2_HZ   [dict get $stage2 pole_hz] \
        VCLIP_V $clip \
        VOCM_V  $output_level \
        IN_A    [dict get $input_noise white] \
        EN_V    [expr {[dict get $input_noise slope] / (2.0 * $pi * $cin)}] \
        CIN_F   $cin \
        EO2_V   [expr {$stage2_own * [dict get $stage2 gain]}]]

    # the transistors' noise, referred by the midband transimpedance
    set zt_mid [cabs [lindex [dict get $ac out] 0]]
    set filtered [integrate_power $noise_f $output_density $band_low_hz $band_high_hz $receiver_hz]
    set wide     [integrate_power $noise_f $output_density $band_low_hz $band_high_hz]
    set circuit [dict create \
        zt_ohm           $zt_mid \
        sigma_filtered_a [expr {sqrt($filtered) / $zt_mid}] \
        sigma_wide_a     [expr {sqrt($wide) / $zt_mid}]]
    return [dict create params $params circuit $circuit]
}

proc model::nearest_point {frequencies target} {
    set best 0
    set distance 1e99
    set i 0
    foreach f $frequencies {
        set d [expr {abs(log($f / $target))}]
        if {$d < $distance} {
            set best $i
            set distance $d
        }
        incr i
    }
    if {$distance > 0.01} {
        error "no ac point within 1 % of the noise point at $target Hz"
    }
    return $best
}

proc model::write_params {params path} {
    variable step_ps
    set names {ZT1_OHM F1_HZ Q1 AF A2 F2_HZ VCLIP_V VOCM_V IN_A EN_V CIN_F EO2_V}
    set lines [list \
        "// ----------------------------------------------------------------------" \
        "// bunta_params.svh  model parameters at $::env(SIGNOFF_CORNER)" \
        "// ----------------------------------------------------------------------" \
        "// Generated by tcl/model.tcl from the block simulations at [conditions]." \
        "" \
        "`define BUNTA_PARAMS \\"]
    set items {}
    foreach name $names {
        if {![dict exists $params $name]} {
            error "parameter $name is missing"
        }
        lappend items [format "  .%-8s(%.6e)" $name [dict get $params $name]]
    }
    lappend lines "[join $items ", \\\n"]"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ----------------------------------------------------------------------
# Model response
# ----------------------------------------------------------------------

# The impulse response sums to the transfer of the sampled model,
# H(f) = sum y_k exp(-j 2 pi f k dt) / A.
proc model::impulse_transfer {samples step_s amplitude frequency} {
    variable pi
    set w [expr {2.0 * $pi * $frequency * $step_s}]
    set re 0.0
    set im 0.0
    set k 0
    foreach y $samples {
        set re [expr {$re + $y * cos($w * $k)}]
        set im [expr {$im - $y * sin($w * $k)}]
        incr k
    }
    return [expr {hypot($re, $im) / $amplitude}]
}

# The model's bandwidth is taken as benches/bandwidth.inc takes the
# transistors': 3 dB below the reading at 1 MHz, at the first falling
# crossing. The crossing is found on the ac benches' grid of 40 points a
# decade and then bisected on a log scale. magnitude is a command prefix
# that returns |H| at a frequency.
proc model::edge_frequency {magnitude} {
    variable midband_hz
    variable edge_stop_hz
    set reference [{*}$magnitude $midband_hz]
    if {!($reference > 0.0)} {
        error "the response reads $reference at 1 MHz"
    }
    set edge [expr {$reference * 10.0 ** (-3.0 / 20.0)}]

    set points [expr {int(round(40.0 * log10($edge_stop_hz / $midband_hz)))}]
    set low $midband_hz
    for {set i 1} {$i <= $points} {incr i} {
        set high [expr {$midband_hz * 10.0 ** ($i / 40.0)}]
        if {[{*}$magnitude $high] < $edge} {
            for {set k 0} {$k < 40} {incr k} {
                set middle [expr {sqrt($low * $high)}]
                if {[{*}$magnitude $middle] < $edge} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return [list $reference [expr {sqrt($low * $high)}]]
        }
        set low $high
    }
    error [format "the response never falls 3 dB below its 1 MHz reading up to %.4g Hz" $edge_stop_hz]
}

# The tail of the impulse response, once below 1e-12 of its peak, is cut
# off to save time. It moves the transfer by far less than that.
proc model::impulse_bandwidth {samples step_s amplitude} {
    set peak 0.0
    foreach y $samples {
        set peak [expr {max($peak, abs($y))}]
    }
    set last [expr {[llength $samples] - 1}]
    while {$last > 0 && abs([lindex $samples $last]) < 1e-12 * $peak} {
        incr last -1
    }
    return [edge_frequency [list model::impulse_transfer [lrange $samples 0 $last] $step_s $amplitude]]
}

# The model's input noise to edge_hz: its sources referred to the input by
# its own stage-1 gain. The output pole shapes stage 2's noise and its
# signal alike, so it drops out.
proc model::referred_noise {params low high} {
    variable pi
    dict with params {}
    set total 0.0
    set points 2000
    set last ""
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$low * ($high / $low) ** ($i / double($points))}]
        set w1 [expr {2.0 * $pi * $F1_HZ}]
        set w [expr {2.0 * $pi * $f}]
        set stage1 [expr {$ZT1_OHM * $AF * $w1 * $w1 / hypot($w1 * $w1 - $w * $w, $w * $w1 / $Q1)}]
        set power [expr {$IN_A ** 2 + ($w * $CIN_F * $EN_V) ** 2 + ($EO2_V / ($A2 * $stage1)) ** 2}]
        set value [expr {$power * $f}]
        if {$last ne ""} {
            set total [expr {$total + 0.5 * ($value + $last) * log($f / $last_f)}]
        }
        set last $value
        set last_f $f
    }
    return [expr {sqrt($total)}]
}

proc model::sensitivity_dbm {sigma_a} {
    variable q_target
    variable extinction
    variable responsivity
    set watts [expr {$q_target * $sigma_a * ($extinction + 1.0) / ($responsivity * ($extinction - 1.0))}]
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# ----------------------------------------------------------------------
# Eye against the transistors
# ----------------------------------------------------------------------

# The pattern of the prbs bench, from the include that the transistors
# run: the points of its piecewise-linear source, and the vectors that
# its control block sets.
proc model::read_pattern {path} {
    if {![file isfile $path]} {
        error "pattern '$path' is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set pattern [dict create]
    set values {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {[regexp {^vprbs\s+\S+\s+\S+\s+pwl\($} $text]} {
            set inside 1
        } elseif {$inside && $text eq "+ )"} {
            set inside 0
            dict set pattern points [measure::numbers $values "'$path' line $number"]
        } elseif {$inside} {
            if {![regexp {^\+\s+(.*)$} $text -> fields]} {
                error "'$path' line $number is not a point of the source: '$text'"
            }
            lappend values {*}$fields
        } elseif {[regexp {^let\s+prbs_(bit_time|record_start|end_time)\s*=\s*(\S+)$} $text -> name value]} {
            dict set pattern $name [measure::number $value "prbs_$name in '$path'"]
        } elseif {[regexp {^compose\s+prbs_sent\s+values\s+(.*)$} $text -> bits]} {
            dict set pattern sent $bits
        }
    }
    if {$inside} {
        error "the source in '$path' is not closed"
    }

    foreach name {points bit_time record_start end_time sent} {
        if {![dict exists $pattern $name]} {
            error "pattern '$path' has no [expr {$name eq "points" ? "source" : "prbs_$name"}]"
        }
    }
    set points [dict get $pattern points]
    if {[llength $points] % 2 != 0 || [llength $points] < 4} {
        error "the source in '$path' holds [llength $points] numbers, not pairs of time and level"
    }
    set previous -1.0
    foreach {time level} $points {
        if {$time <= $previous} {
            error "the source in '$path' does not rise in time at $time s"
        }
        set previous $time
    }
    set sent [dict get $pattern sent]
    if {[llength $sent] != 127 || [lsort -unique $sent] ne {0 1}} {
        error "prbs_sent in '$path' is not 127 bits of 0 and 1"
    }
    dict with pattern {
        if {!($bit_time > 0.0) || $record_start + 127 * $bit_time > $end_time} {
            error "the record in '$path' does not fit its end time"
        }
    }
    return $pattern
}

proc model::write_stimulus {pattern path} {
    set lines {}
    foreach {time level} [dict get $pattern points] {
        lappend lines [format "%.9e %.9e" $time $level]
    }
    measure::write_file $path "[join $lines \n]\n"
}

# A record as two lists, time and differential output, from rows of two
# numbers whose time rises.
proc model::waveform {rows what} {
    set times {}
    set values {}
    set previous ""
    foreach row $rows {
        lassign $row time value
        if {$previous ne "" && $time <= $previous} {
            error "$what does not rise in time at $time s"
        }
        set previous $time
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        error "$what holds [llength $times] points"
    }
    return [list $times $values]
}

# Linear interpolation at a rising list of instants, in one pass.
proc model::samples_at {times values instants} {
    set result {}
    set i 1
    set last [expr {[llength $times] - 1}]
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error [format "the record runs from %.4g to %.4g s and has no sample at %.4g s" \
                [lindex $times 0] [lindex $times end] $instant]
        }
        while {$i < $last && [lindex $times $i] < $instant} {
            incr i
        }
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# The eye at the bit centres, decided as the prbs bench decides: against
# the time average over the period, at the centre of each bit moved by
# the delay at which the output first rises through that average within
# two bits of the record's first rising edge. The eye is the lowest one
# less the highest zero, so it holds the intersymbol interference.
proc model::bit_centre_eye {times values pattern} {
    dict with pattern {}
    set start $record_start
    set stop  [expr {$start + 127 * $bit_time}]

    # time average over the period
    set area 0.0
    set span 0.0
    set last_t ""
    foreach t $times v $values {
        if {$last_t ne "" && ($t + $last_t) / 2.0 > $start && ($t + $last_t) / 2.0 < $stop} {
            set area [expr {$area + ($v + $last_v) * ($t - $last_t) / 2.0}]
            set span [expr {$span + $t - $last_t}]
        }
        set last_t $t
        set last_v $v
    }
    if {$span < 0.99 * ($stop - $start)} {
        error [format "the record covers %.4g s of the %.4g s period" $span [expr {$stop - $start}]]
    }
    set mean [expr {$area / $span}]

    # delay behind the first rising edge
    set edge_bit 1
    while {!([lindex $sent $edge_bit] == 1 && [lindex $sent [expr {$edge_bit - 1}]] == 0)} {
        incr edge_bit
    }
    set edge [expr {$start + $edge_bit * $bit_time}]
    if {[samples_at $times $values [list $edge]] >= $mean} {
        error "the output is not below its mean at the first rising edge, so it is inverted or dead"
    }
    set crossing ""
    set last_t ""
    foreach t $times v $values {
        if {$t > $edge + 2.0 * $bit_time} {
            break
        }
        if {$last_t ne "" && $t > $edge && $v > $mean && $last_v <= $mean} {
            set crossing [expr {$last_t + ($mean - $last_v) * ($t - $last_t) / ($v - $last_v)}]
            break
        }
        set last_t $t
        set last_v $v
    }
    if {$crossing eq ""} {
        error "the output does not rise through its mean within two bits of the first rising edge"
    }
    set delay [expr {$crossing - $edge}]

    # decisions at the bit centres
    set instants {}
    for {set k 0} {$k < 127} {incr k} {
        lappend instants [expr {$start + ($k + 0.5) * $bit_time + $delay}]
    }
    set lowest_one   1e99
    set highest_zero -1e99
    set errors 0
    foreach sample [samples_at $times $values $instants] bit $sent {
        if {($sample > $mean) != $bit} {
            incr errors
        }
        if {$bit} {
            set lowest_one [expr {min($lowest_one, $sample)}]
        } else {
            set highest_zero [expr {max($highest_zero, $sample)}]
        }
    }
    set first [lindex [samples_at $times $values [lrange $instants 0 0]] 0]
    if {($first > $mean) != [lindex $sent 0]} {
        error "the first decided bit is not the one sent"
    }
    return [dict create eye_v [expr {$lowest_one - $highest_zero}] delay_s $delay \
                mean_v $mean errors $errors]
}

# Largest error of the model's eye against the transistors', over the
# records, each given as a pair of the model's eye and theirs.
proc model::eye_error {pairs} {
    if {[llength $pairs] == 0} {
        error "no eyes to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "'$pair' is not a pair of the model's eye and the transistors'"
        }
        lassign [measure::numbers $pair "eye"] model circuit
        if {!($circuit > 0.0)} {
            error "the transistors' eye is closed ($circuit V)"
        }
        set worst [expr {max($worst, 100.0 * abs($model / $circuit - 1.0))}]
    }
    return $worst
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# An ngspice or vvp run that exits non-zero, or prints an error, stops
# the bench, and its log is kept in the run folder.
proc model::run_logged {log args} {
    set status [catch {exec {*}$args >& $log} message options]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status != 0} {
        error "'[lindex $args 0]' failed, see $log: [lindex [split [string trim $text] \n] end]"
    }
    if {[regexp -line {^(Error|ERROR|FAIL).*$} $text line]} {
        error "'[lindex $args 0]' reported: $line"
    }
    return $text
}

proc model::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# ngspice can exit 0 after an error, and an operating point that fails
# turns silently into a transient one, which leaves a plot just as a
# good one does. So the log is searched as the trim tester searches it,
# and the fall-back is refused wherever an analysis runs its operating
# point.
proc model::ngspice_check {deck log text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|transient op started|simulation\(s\) aborted|timestep too small|operating point failed} $line]} {
            error "ngspice reported '[string trim $line]' on $deck, see $log"
        }
    }
    return $text
}

# ngspice is run in the deck's folder with signoff's own start-up lines.
proc model::ngspice {deck} {
    set folder [file dirname $deck]
    spiceinit $folder
    set log [file rootname $deck].log
    set old [pwd]
    cd $folder
    try {
        set text [run_logged $log ngspice -b $deck]
    } finally {
        cd $old
    }
    return [ngspice_check $deck $log $text]
}

# ----------------------------------------------------------------------
# Runs side by side
# ----------------------------------------------------------------------
# Each job is a pipe started in its folder, with its output kept for its
# log. A job that exits non-zero or prints an error stops the bench.

namespace eval model {
    variable job_status
    variable job_text
    variable job_log
    variable job_finished 0
}

proc model::start_job {name folder log args} {
    variable job_status
    variable job_text
    variable job_log
    set old [pwd]
    cd $folder
    try {
        set channel [open "|[list {*}$args] 2>@1" r]
    } finally {
        cd $old
    }
    fconfigure $channel -blocking 0
    set job_status($name) running
    set job_text($name)   ""
    set job_log($name)    $log
    fileevent $channel readable [list model::job_output $name $channel [lindex $args 0]]
}

proc model::job_output {name channel program} {
    variable job_status
    variable job_text
    variable job_log
    variable job_finished
    append job_text($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    measure::write_file $job_log($name) $job_text($name)
    if {$failed} {
        set job_status($name) "'$program' failed, see $job_log($name):\
            [lindex [split [string trim $job_text($name)] \n] end]"
    } elseif {[regexp -line {^(Error|ERROR|FAIL).*$} $job_text($name) line]} {
        set job_status($name) "'$program' reported: $line"
    } else {
        set job_status($name) done
    }
    incr job_finished
}

# Waits for the named jobs, or for every job under way when none is
# named, and returns a dictionary of their outputs.
proc model::wait_jobs {{names ""}} {
    variable job_status
    variable job_text
    if {$names eq ""} {
        set names [array names job_status]
    }
    while {[llength [lsearch -all -exact [lmap name $names {set job_status($name)}] running]] > 0} {
        vwait ::model::job_finished
    }
    set outputs [dict create]
    foreach name $names {
        if {$job_status($name) ne "done"} {
            error $job_status($name)
        }
        dict set outputs $name $job_text($name)
    }
    return $outputs
}

# ----------------------------------------------------------------------
# Decks and Icarus
# ----------------------------------------------------------------------

# The deck runs the production trim and then every analysis of
# blocks.inc on the trimmed circuit, in one ngspice run.
proc model::blocks_deck {folder header netlist} {
    variable root
    set lines [list \
        "* BUNTA blocks for the real-number model at $::env(SIGNOFF_CORNER)" \
        ".include \"$header\"" \
        ".include \"$netlist\""]
    foreach file {spice/bunta.spice benches/fixture.inc benches/prbs7.inc benches/slope_table.inc
                  benches/trim.inc benches/model/blocks.inc} {
        lappend lines ".include \"[file join $root $file]\""
    }
    lappend lines ".end"
    set path [file join $folder blocks.sp]
    measure::write_file $path "[join $lines \n]\n"
    return $path
}

proc model::compile {folder top} {
    variable root
    set sources {}
    foreach file [list model/section.sv model/bunta.sv model/reference_receiver.sv model/$top.sv] {
        lappend sources [file join $root $file]
    }
    set binary [file join $folder $top.vvp]
    run_logged [file join $folder $top.compile.log] iverilog -g2012 -I $folder -o $binary {*}$sources
    return $binary
}

proc model::read_samples {path} {
    if {![file isfile $path]} {
        error "impulse response '$path' is missing"
    }
    set channel [open $path r]
    set samples {}
    set line_number 0
    foreach line [split [read $channel] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        lappend samples [measure::number $line "'$path' line $line_number"]
    }
    close $channel
    if {[llength $samples] < 1000} {
        error "impulse response '$path' holds [llength $samples] samples"
    }
    return $samples
}

# The process corner, supply and temperature of the run, as signoff sets
# them.
proc model::conditions {} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; the model bench runs under signoff"
        }
    }
    return [format "%s, %g V, %g C" $env(SIGNOFF_CORNER) \
        [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD] [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]]
}

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
# The blocks deck runs once, with the trim ahead of its analyses, and
# the model's Icarus runs then go side by side.

proc model::bench {} {
    global env

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; the model bench runs under signoff"
        }
    }
    conditions
    set folder $env(SIGNOFF_DIR)

    # transistors
    set deck [blocks_deck $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set text [ngspice $deck]
    set codes [measure::text_figures $text {mag_code slope_code} "the blocks deck"]
    puts "mag_code = [expr {int([dict get $codes mag_code])}]"
    puts "slope_code = [expr {int([dict get $codes slope_code])}]"

    # A failed run leaves the others to finish, so that none writes into
    # the folder once the bench has stopped.
    try {
        bench_steps $folder $text
    } on error {message options} {
        catch {wait_jobs}
        return -options $options $message
    }
}

proc model::bench_steps {folder blocks_text} {
    variable step_ps
    variable impulse_amps
    variable noise_steps
    variable noise_seed
    variable noise_edge_hz
    variable band_low_hz
    variable eye_peaks_ua
    variable root

    # transistors
    set whole [measure::text_figures $blocks_text \
                   {circuit_zt_dbohm circuit_bw_mhz ocm_v} "the blocks deck"]
    set built [build $folder [dict get $whole ocm_v]]
    set params [dict get $built params]
    set circuit [dict get $built circuit]
    write_params $params [file join $folder bunta_params.svh]

    # model, in Icarus
    set binary [compile $folder bunta_tb]
    start_job bunta_tb $folder [file join $folder bunta_tb.log] vvp -n $binary
    set binary [compile $folder characterize_tb]
    set impulse_file [file join $folder impulse.txt]
    start_job impulse $folder [file join $folder characterize_impulse.log] \
        vvp -n $binary +mode=impulse +out=$impulse_file
    start_job noise $folder [file join $folder characterize_noise.log] \
        vvp -n $binary +mode=noise +steps=$noise_steps +seed=$noise_seed

    wait_jobs impulse
    set samples [read_samples $impulse_file]
    lassign [impulse_bandwidth $samples [expr {$step_ps * 1e-12}] $impulse_amps] zt_model bw_model
    set noise_model [referred_noise $params $band_low_hz $noise_edge_hz]

    # the model's records once the transistors' are in
    set pattern [read_pattern [file join $root benches prbs7.inc]]
    set stimulus [file join $folder prbs_stimulus.txt]
    write_stimulus $pattern $stimulus
    set binary [compile $folder prbs_tb]
    foreach peak $eye_peaks_ua {
        start_job prbs_${peak}ua $folder [file join $folder prbs_tb_${peak}ua.log] \
            vvp -n $binary +stimulus=$stimulus +peak=${peak}e-6 \
            +out=[file join $folder prbs_model_${peak}ua.txt]
    }

    set outputs [wait_jobs {bunta_tb noise}]
    set sigmas [measure::text_figures [dict get $outputs noise] {sigma_out_v sigma_filtered_v} \
                    "the model's noise run"]
    set sigma_filtered [expr {[dict get $sigmas sigma_filtered_v] / $zt_model}]
    set sigma_wide [expr {[dict get $sigmas sigma_out_v] / $zt_model}]

    # eye of the model against the transistors' records
    set pairs {}
    set eye_figures {}
    foreach peak $eye_peaks_ua {
        wait_jobs prbs_${peak}ua
        set name "the transistors' $peak uA record"
        lassign [waveform [read_table [file join $folder model_prbs_${peak}ua.txt] 2] $name] times values
        set circuit_eye [bit_centre_eye $times $values $pattern]

        set name "the model's $peak uA record"
        set record [file join $folder prbs_model_${peak}ua.txt]
        lassign [waveform [read_table $record 2] $name] times values
        set model_eye [bit_centre_eye $times $values $pattern]

        lappend pairs [list [dict get $model_eye eye_v] [dict get $circuit_eye eye_v]]
        lappend eye_figures \
            eye_${peak}ua_mv           [expr {1e3 * [dict get $model_eye eye_v]}] \
            circuit_eye_${peak}ua_mv   [expr {1e3 * [dict get $circuit_eye eye_v]}] \
            delay_${peak}ua_ns         [expr {1e9 * [dict get $model_eye delay_s]}] \
            circuit_delay_${peak}ua_ns [expr {1e9 * [dict get $circuit_eye delay_s]}]
    }

    # figures
    set circuit_bw [expr {[dict get $whole circuit_bw_mhz] * 1e6}]
    set circuit_sigma [dict get $circuit sigma_filtered_a]
    set figures [list \
        bw_mhz                   [expr {$bw_model / 1e6}] \
        zt_dbohm                 [expr {20.0 * log10($zt_model)}] \
        noise_na                 [expr {$noise_model * 1e9}] \
        bw_error_pct             [expr {100.0 * abs($bw_model / $circuit_bw - 1.0)}] \
        sigma_filtered_na        [expr {$sigma_filtered * 1e9}] \
        sigma_wideband_na        [expr {$sigma_wide * 1e9}] \
        sigma_error_pct          [expr {100.0 * abs($sigma_filtered / $circuit_sigma - 1.0)}] \
        sensitivity_dbm          [sensitivity_dbm $sigma_filtered] \
        sensitivity_wideband_dbm [sensitivity_dbm $sigma_wide] \
        zt_filtered_ohm          $zt_model \
        circuit_bw_mhz           [expr {$circuit_bw / 1e6}] \
        circuit_zt_dbohm         [dict get $whole circuit_zt_dbohm] \
        circuit_sigma_filtered_na [expr {$circuit_sigma * 1e9}] \
        circuit_sigma_wideband_na [expr {[dict get $circuit sigma_wide_a] * 1e9}] \
        eye_error_pct            [eye_error $pairs] \
        {*}$eye_figures]
    foreach {name value} $params {
        lappend figures [string tolower $name] $value
    }

    set channel [open [file join $folder model_figures.txt] w]
    puts $channel "# model figures at [conditions], written by tcl/model.tcl"
    foreach {name value} $figures {
        puts $channel [format "%s = %.6g" $name $value]
        puts [format "%s = %.6g" $name $value]
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::bench} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
