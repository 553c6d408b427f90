# ----------------------------------------------------------------------
# measure.tcl  ngspice figures and trim code picks
# ----------------------------------------------------------------------

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export number text_figures log_figures nearest_index \
        magnitude_reach slope_code table_code slope_table_code \
        write_slope_table read_slope_table

    variable code_count    8
    variable decimal_form  {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

# Tcl reads nan, inf and 0x10 as doubles and 010 as octal, so only a
# plain decimal is accepted and it is converted with scan.
proc measure::number {value {what "value"}} {
    variable decimal_form
    set text [string trim $value]
    if {![regexp $decimal_form $text]} {
        error "$what is not a number: '$value'"
    }
    scan $text %g result
    if {abs($result) > 1.7976931348623157e308} {
        error "$what is out of range: '$value'"
    }
    return $result
}

proc measure::numbers {values what} {
    set result {}
    foreach value $values {
        lappend result [number $value $what]
    }
    return $result
}

# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

# ngspice prints vector names in lower case, so names match in any case.
# A name printed twice with different values is refused, because
# either one could be the stale value of a failed measure.
proc measure::text_figures {text names {source "ngspice output"}} {
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend printed [string tolower $name] $value
        }
    }

    set figures [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $printed $key]} {
            error "figure '$name' is missing from $source"
        }
        set values [lsort -unique [dict get $printed $key]]
        if {[llength $values] > 1} {
            error "figure '$name' is printed with different values in $source: $values"
        }
        dict set figures $name [number [lindex $values 0] "figure '$name' in $source"]
    }
    return $figures
}

proc measure::log_figures {path names} {
    if {![file isfile $path]} {
        error "ngspice log '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "ngspice log '$path' is empty"
    }
    return [text_figures $text $names "'$path'"]
}

# ----------------------------------------------------------------------
# Code picks
# ----------------------------------------------------------------------

# On an exact tie the lower index wins.
proc measure::nearest_index {values target} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set values [numbers $values "value"]
    set target [number $target "target"]

    set best 0
    set best_distance [expr {abs([lindex $values 0] - $target)}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set distance [expr {abs([lindex $values $i] - $target)}]
        if {$distance < $best_distance} {
            set best $i
            set best_distance $distance
        }
    }
    return $best
}

proc measure::code_value {value what} {
    variable code_count
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] >= $code_count} {
        error "$what must be a code from 0 to [expr {$code_count - 1}], got '$value'"
    }
    return [scan $value %d]
}

proc measure::check_code_count {values what} {
    variable code_count
    if {[llength $values] != $code_count} {
        error "expected $code_count $what, one for each code, got [llength $values]"
    }
}

# A target between two readings is always within half a step of the
# nearer one, so only a target beyond the lowest or highest reading can
# be missed, and there the step between the two end readings counts.
# The readings may come in either order.
proc measure::magnitude_reach {readings target} {
    check_code_count $readings "readings"
    set values [numbers $readings "reading"]
    set target [number $target "target"]

    set sorted [lsort -real $values]
    set low    [lindex $sorted 0]
    set high   [lindex $sorted end]
    set below  [expr {$low - ([lindex $sorted 1] - $low) / 2.0}]
    set above  [expr {$high + ($high - [lindex $sorted end-1]) / 2.0}]
    if {$target < $below || $target > $above} {
        error [format "no magnitude code brings the reading within half a step of\
            %.3f uA, the readings run from %.3f to %.3f uA" $target $low $high]
    }
    return [nearest_index $values $target]
}

proc measure::slope_code {slopes} {
    check_code_count $slopes "slopes"
    return [nearest_index $slopes 0.0]
}

# Rows are {r0_ua code} pairs. On an exact tie the row of lower R0 wins.
proc measure::table_code {rows r0} {
    if {[llength $rows] == 0} {
        error "slope table has no rows"
    }
    set rows [lsort -real -index 0 $rows]
    set readings {}
    foreach row $rows {
        lappend readings [lindex $row 0]
    }
    return [lindex $rows [nearest_index $readings $r0] 1]
}

# The generator rule. The code 0 and code 7 slopes must straddle zero,
# and the pick must lie strictly inside the range.
proc measure::slope_table_code {slopes} {
    variable code_count
    check_code_count $slopes "slopes"
    set slopes [numbers $slopes "slope"]

    set first [lindex $slopes 0]
    set last  [lindex $slopes end]
    if {$first * $last >= 0.0} {
        error "slopes at codes 0 and [expr {$code_count - 1}] do not have\
            opposite signs ($first and $last %/K)"
    }

    set code [slope_code $slopes]
    if {$code == 0 || $code == $code_count - 1} {
        error "slope pick is end code $code (slopes $slopes %/K)"
    }
    return $code
}

# ----------------------------------------------------------------------
# Slope table file
# ----------------------------------------------------------------------

proc measure::write_slope_table {path rows} {
    if {[llength $rows] == 0} {
        error "slope table has no rows"
    }

    set sorted {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "slope table row '$row' is not a pair of R0 and code"
        }
        lassign $row r0 code
        set r0 [number $r0 "R0"]
        if {$r0 <= 0.0} {
            error "R0 must be positive, got $r0"
        }
        set code [code_value $code "slope code"]
        lappend sorted [list [format %.2f $r0] $code]
    }
    set sorted [lsort -real -index 0 $sorted]

    set readings {}
    set codes {}
    foreach row $sorted {
        if {[lindex $row 0] in $readings} {
            error "two rows share R0 [lindex $row 0] uA"
        }
        lappend readings [lindex $row 0]
        lappend codes [lindex $row 1]
    }

    set rule [string repeat - 70]
    set text [join [list \
        "* $rule" \
        "* slope_table.inc  slope code against the 27 C replica reading" \
        "* $rule" \
        "* Generated by tcl/slope_table.tcl (make slope-table) from the tempco" \
        "* bench at tt, ss_cold and ff_cold. Do not edit by hand." \
        ".control" \
        "compose slope_table_r0_ua values [join $readings]" \
        "compose slope_table_code  values [join $codes]" \
        ".endc" \
        ""] \n]

    write_file $path $text
    return $sorted
}

# The text goes to a side file first, so a failed run never leaves a
# half-written file that a bench would read.
proc measure::write_file {path text} {
    set partial "$path.partial"
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}

proc measure::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::read_slope_table {path} {
    if {![file isfile $path]} {
        error "slope table '$path' is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set state before
    set vectors [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        switch -regexp -matchvar match -- $text {
            {^\.control$} {
                if {$state ne "before"} {
                    error "slope table '$path' line $number: unexpected .control"
                }
                set state inside
            }
            {^\.endc$} {
                if {$state ne "inside"} {
                    error "slope table '$path' line $number: unexpected .endc"
                }
                set state after
            }
            {^compose\s+(slope_table_r0_ua|slope_table_code)\s+values((\s+\S+)+)$} {
                set name [lindex $match 1]
                if {$state ne "inside" || [dict exists $vectors $name]} {
                    error "slope table '$path' line $number: unexpected $name"
                }
                dict set vectors $name [string trim [lindex $match 2]]
            }
            default {
                error "slope table '$path' line $number is not understood: '$text'"
            }
        }
    }
    if {$state ne "after"} {
        error "slope table '$path' has no complete .control block"
    }
    foreach name {slope_table_r0_ua slope_table_code} {
        if {![dict exists $vectors $name]} {
            error "slope table '$path' has no $name"
        }
    }

    set readings [numbers [dict get $vectors slope_table_r0_ua] "R0 in '$path'"]
    set codes [dict get $vectors slope_table_code]
    if {[llength $readings] != [llength $codes]} {
        error "slope table '$path' has [llength $readings] readings but [llength $codes] codes"
    }

    set rows {}
    set previous 0.0
    foreach r0 $readings code $codes {
        set code [code_value $code "slope code in '$path'"]
        if {$r0 <= $previous} {
            error "slope table '$path' R0 values are not positive and rising"
        }
        set previous $r0
        lappend rows [list $r0 $code]
    }
    return $rows
}
