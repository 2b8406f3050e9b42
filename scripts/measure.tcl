# ==============================================================================
# measure.tcl   Waveform measurements on ngspice wrdata files
# ==============================================================================

package require Tcl 8.6
package provide aveloq_measure 1.0

namespace eval ::measure {
    namespace export read_wave column scale crossings frequency duty phase \
        phase_error full_swing_time settling_time complex_column return_ratio \
        phase_margin worst print

    # Accept decimal numbers only, because a diverged run writes nan or inf.
    variable numberPattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable namePattern   {^[A-Za-z_][A-Za-z0-9_.]*$}
    variable finalShare    0.02
    variable stallFactor   2.0
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc ::measure::Fail {kind message} {
    return -code error -level 2 -errorcode [list MEASURE $kind] $message
}

proc ::measure::Number {what value} {
    if {![string is double -strict $value]
            || [catch {expr {double($value)}} number]} {
        Fail ARGUMENT "$what must be a number, not \"$value\""
    }
    if {!($number > -Inf && $number < Inf)} {
        Fail ARGUMENT "$what must be finite, not \"$value\""
    }
    return $number
}

proc ::measure::Window {from to} {
    set from [Number "window start" $from]
    set to   [Number "window end" $to]
    if {$from >= $to} {
        Fail ARGUMENT "window start $from must lie before window end $to"
    }
    return [list $from $to]
}

# First index whose time is at or after the given time (length if none).
proc ::measure::FirstAtOrAfter {times time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || [lindex $times $index] < $time} {
        incr index
    }
    return $index
}

# Time at which the segment reaches the level, or its start if already past it.
proc ::measure::Between {time0 value0 time1 value1 level} {
    if {$value0 == $level || ($value0 - $level) * ($value1 - $level) > 0.0} {
        return $time0
    }
    return [expr {$time0 + ($level - $value0) / ($value1 - $value0) * ($time1 - $time0)}]
}

proc ::measure::Inside {times from to} {
    set result {}
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            lappend result $time
        }
    }
    return $result
}

proc ::measure::MidLevel {signal times values from to} {
    set first [FirstAtOrAfter $times $from]
    set last  [lsearch -sorted -real -bisect $times $to]
    set window [lrange $values $first $last]
    if {![llength $window]} {
        Fail SIGNAL "$signal has no samples between $from and $to"
    }
    set low  [tcl::mathfunc::min {*}$window]
    set high [tcl::mathfunc::max {*}$window]
    if {$low == $high} {
        Fail SIGNAL "$signal is flat at $low between $from and $to"
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::measure::Level {signal times values from to level} {
    if {$level eq ""} {
        return [MidLevel $signal $times $values $from $to]
    }
    return [Number "level" $level]
}

proc ::measure::Rises {signal times values from to level needed} {
    set rises [Inside [crossings $times $values $level rise] $from $to]
    if {[llength $rises] < $needed} {
        Fail SIGNAL "$signal rises through $level only [llength $rises]\
            times between $from and $to, at least $needed are needed"
    }
    return $rises
}

# Angle in degrees, wrapped into (-180, 180]
proc ::measure::Wrap {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        return [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        return [expr {$angle + 360.0}]
    }
    return $angle
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc ::measure::read_wave {path} {
    variable numberPattern

    if {![file exists $path]} {
        Fail FILE "cannot read waveform \"$path\": no such file"
    }
    if {![file isfile $path]} {
        Fail FILE "cannot read waveform \"$path\": not a regular file"
    }
    try {
        set channel [open $path r]
        set text [read $channel]
    } on error message {
        Fail FILE "cannot read waveform \"$path\": $message"
    } finally {
        if {[info exists channel]} {
            close $channel
        }
    }

    set names      {}
    set rows       0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # Header
        if {![llength $names]} {
            set numeric 1
            foreach field $fields {
                if {![regexp $numberPattern $field]} {
                    set numeric 0
                }
            }
            if {$numeric} {
                Fail FORMAT "$path:$lineNumber: numbers where the column names\
                    belong (wrdata needs wr_vecnames set)"
            }
            foreach field $fields {
                if {$field in $names} {
                    Fail FORMAT "$path:$lineNumber: column \"$field\" appears\
                        twice (wrdata needs wr_singlescale set)"
                }
                lappend names $field
            }
            if {[llength $names] < 2} {
                Fail FORMAT "$path:$lineNumber: a scale and at least one\
                    signal column are needed, found only \"$names\""
            }
            set width [llength $names]
            for {set index 0} {$index < $width} {incr index} {
                set column($index) {}
            }
            continue
        }

        # Data row
        if {[llength $fields] != $width} {
            Fail FORMAT "$path:$lineNumber: [llength $fields] fields where\
                $width columns are named"
        }
        set index 0
        foreach field $fields {
            if {![regexp $numberPattern $field]} {
                Fail FORMAT "$path:$lineNumber: \"$field\" in column\
                    \"[lindex $names $index]\" is not a number"
            }
            set value [expr {double($field)}]
            if {!($value > -Inf && $value < Inf)} {
                Fail FORMAT "$path:$lineNumber: \"$field\" in column\
                    \"[lindex $names $index]\" overflows"
            }
            lappend column($index) $value
            incr index
        }
        if {$rows > 0} {
            set time [lindex $column(0) end]
            if {$time <= $previous} {
                Fail FORMAT "$path:$lineNumber: [lindex $names 0] $time does\
                    not follow $previous"
            }
        }
        set previous [lindex $column(0) end]
        incr rows
    }

    if {![llength $names]} {
        Fail FORMAT "$path: empty file, no column names"
    }
    if {$rows == 0} {
        Fail FORMAT "$path: column names but no data rows"
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name $column($index)
        incr index
    }
    return [dict create path $path names $names columns $columns]
}

proc ::measure::column {wave name} {
    if {![dict exists $wave columns $name]} {
        Fail SIGNAL "no column \"$name\" in [dict get $wave path]\
            (columns: [join [dict get $wave names] {, }])"
    }
    return [dict get $wave columns $name]
}

proc ::measure::scale {wave} {
    return [column $wave [lindex [dict get $wave names] 0]]
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# A sample exactly at the level counts as above it, so rises and falls always
# alternate and a touch of the level gives one rise and one fall.
proc ::measure::crossings {times values level direction} {
    set level [Number "level" $level]
    if {$direction ni {rise fall}} {
        Fail ARGUMENT "direction must be rise or fall, not \"$direction\""
    }
    if {[llength $times] != [llength $values]} {
        Fail ARGUMENT "[llength $times] times but [llength $values] values"
    }

    set result        {}
    set previousTime  [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previousValue < $level && $value >= $level}]
        } else {
            set hit [expr {$previousValue >= $level && $value < $level}]
        }
        if {$hit} {
            lappend result [expr {$previousTime + ($level - $previousValue)
                / ($value - $previousValue) * ($time - $previousTime)}]
        }
        set previousTime  $time
        set previousValue $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Frequency, duty and phase
# ------------------------------------------------------------------------------

proc ::measure::frequency {wave signal from to {level ""}} {
    lassign [Window $from $to] from to
    set times  [scale $wave]
    set values [column $wave $signal]
    set level  [Level $signal $times $values $from $to $level]

    set rises [Rises $signal $times $values $from $to $level 3]
    return [expr {([llength $rises] - 1)
        / ([lindex $rises end] - [lindex $rises 0])}]
}

proc ::measure::duty {wave signal from to {level ""}} {
    lassign [Window $from $to] from to
    set times  [scale $wave]
    set values [column $wave $signal]
    set level  [Level $signal $times $values $from $to $level]

    set rises [Rises $signal $times $values $from $to $level 2]
    set falls [crossings $times $values $level fall]
    set high 0.0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set index [FirstAtOrAfter $falls $rise]
        set fall  [lindex $falls $index]
        if {$fall eq "" || $fall > $next} {
            Fail SIGNAL "$signal does not fall between rises at $rise and $next"
        }
        set high [expr {$high + $fall - $rise}]
    }
    return [expr {100.0 * $high / ([lindex $rises end] - [lindex $rises 0])}]
}

# Phases are unwrapped about the first one before they are averaged, so a
# phase near 180 degrees does not average to zero.
proc ::measure::phase {wave i q from to {level ""}} {
    lassign [Window $from $to] from to
    set times   [scale $wave]
    set valuesI [column $wave $i]
    set valuesQ [column $wave $q]
    set levelI  [Level $i $times $valuesI $from $to $level]
    set levelQ  [Level $q $times $valuesQ $from $to $level]

    set risesI [Rises $i $times $valuesI $from $to $levelI 3]
    set risesQ [crossings $times $valuesQ $levelQ rise]

    set phases {}
    foreach rise [lrange $risesI 0 end-1] next [lrange $risesI 1 end] {
        set index [FirstAtOrAfter $risesQ $rise]
        set riseQ [lindex $risesQ $index]
        if {$riseQ eq "" || $riseQ >= $next} {
            Fail SIGNAL "$q does not rise in the period of $i from $rise to $next"
        }
        set after [lindex $risesQ [expr {$index + 1}]]
        if {$after ne "" && $after < $next} {
            Fail SIGNAL "$q rises more than once in the period of $i from\
                $rise to $next"
        }
        set phase [expr {360.0 * ($riseQ - $rise) / ($next - $rise)}]
        if {[llength $phases]} {
            set first [lindex $phases 0]
            if {$phase - $first > 180.0} {
                set phase [expr {$phase - 360.0}]
            } elseif {$phase - $first < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
    }
    return [Wrap [expr {[tcl::mathop::+ {*}$phases] / [llength $phases]}]]
}

proc ::measure::phase_error {wave i q from to {level ""}} {
    return [Wrap [expr {[phase $wave $i $q $from $to $level] - 90.0}]]
}

# ------------------------------------------------------------------------------
# Start-up and settling
# ------------------------------------------------------------------------------

# Half cycles run between crossings of the middle of low and high. The part
# before the first crossing is idle output rather than a cycle and is not
# judged, nor is the unfinished half cycle at the end of the record.
proc ::measure::full_swing_time {wave signal from low high} {
    variable stallFactor

    set from [Number "start time" $from]
    set low  [Number "low threshold" $low]
    set high [Number "high threshold" $high]
    if {$low >= $high} {
        Fail ARGUMENT "low threshold $low must lie below high threshold $high"
    }
    set times  [scale $wave]
    set values [column $wave $signal]
    set middle [expr {($low + $high) / 2.0}]

    set start [FirstAtOrAfter $times $from]
    if {$start >= [llength $times] - 1} {
        Fail SIGNAL "$signal has fewer than two samples after $from"
    }

    set half       ""
    set halfStart  0.0
    set reached    ""
    set runStart   ""
    set runLength  0
    set longest    0.0
    set previousTime  [lindex $times $start]
    set previousValue [lindex $values $start]
    foreach time [lrange $times $start+1 end] value [lrange $values $start+1 end] {
        # Close a half cycle at each crossing of the middle
        set crossing ""
        if {$previousValue < $middle && $value >= $middle} {
            set crossing rise
        } elseif {$previousValue >= $middle && $value < $middle} {
            set crossing fall
        }
        if {$crossing ne ""} {
            set crossTime [Between $previousTime $previousValue $time $value $middle]
            if {$half ne ""} {
                if {$reached ne ""} {
                    if {$runLength == 0} {
                        set runStart $reached
                    }
                    incr runLength
                } else {
                    set runStart  ""
                    set runLength 0
                }
                set longest [expr {max($longest, $crossTime - $halfStart)}]
            }
            set half      $crossing
            set halfStart $crossTime
            set reached   ""
        }

        # Threshold reached inside the open half cycle
        if {$reached eq ""} {
            if {$half eq "rise" && $value > $high} {
                set reached [Between $previousTime $previousValue $time $value $high]
            } elseif {$half eq "fall" && $value < $low} {
                set reached [Between $previousTime $previousValue $time $value $low]
            }
        }

        set previousTime  $time
        set previousValue $value
    }

    if {$runLength < 2} {
        Fail SIGNAL "$signal does not stay at full swing ($low to $high)\
            after $from"
    }
    if {$previousTime - $halfStart > $stallFactor * $longest} {
        Fail SIGNAL "$signal stops toggling after $halfStart"
    }
    return $runStart
}

proc ::measure::FinalValue {signal times values} {
    variable finalShare

    set end  [lindex $times end]
    set span [expr {$end - [lindex $times 0]}]
    if {$span <= 0.0} {
        Fail SIGNAL "$signal has a single sample, no final value"
    }
    set cut   [expr {$end - $finalShare * $span}]
    set index [FirstAtOrAfter $times $cut]
    if {$index > 0} {
        set timeBefore  [lindex $times $index-1]
        set valueBefore [lindex $values $index-1]
        set previousValue [expr {$valueBefore + ($cut - $timeBefore)
            / ([lindex $times $index] - $timeBefore)
            * ([lindex $values $index] - $valueBefore)}]
    } else {
        set previousValue [lindex $values 0]
    }

    # Time-weighted, because the simulator steps unevenly
    set area 0.0
    set previousTime $cut
    foreach time [lrange $times $index end] value [lrange $values $index end] {
        set area [expr {$area + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
        set previousTime  $time
        set previousValue $value
    }
    return [expr {$area / ($end - $cut)}]
}

# The band must be entered before the last part of the record used for the
# final value. Otherwise a ringing record that happens to end near its mean
# would read as settled.
proc ::measure::settling_time {wave signal from tolerance {final ""}} {
    variable finalShare

    set from      [Number "start time" $from]
    set tolerance [Number "tolerance" $tolerance]
    if {$tolerance <= 0.0} {
        Fail ARGUMENT "tolerance must be positive, not $tolerance"
    }
    set times  [scale $wave]
    set values [column $wave $signal]
    if {$final eq ""} {
        set final [FinalValue $signal $times $values]
    } else {
        set final [Number "final value" $final]
    }

    set start [FirstAtOrAfter $times $from]
    set last  [expr {[llength $times] - 1}]
    if {$start > $last} {
        Fail SIGNAL "$signal has no samples after $from"
    }
    if {abs([lindex $values $last] - $final) > $tolerance} {
        Fail SIGNAL "$signal never settles: [lindex $values $last] at the end\
            is outside $final +/- $tolerance"
    }

    set outside ""
    for {set index $last} {$index >= $start} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $tolerance} {
            set outside $index
            break
        }
    }
    if {$outside eq ""} {
        return $from
    }

    set time0  [lindex $times $outside]
    set value0 [lindex $values $outside]
    set time1  [lindex $times $outside+1]
    set value1 [lindex $values $outside+1]
    set edge [expr {$value0 > $final ? $final + $tolerance : $final - $tolerance}]
    set settled [expr {$time0 + ($edge - $value0) / ($value1 - $value0) * ($time1 - $time0)}]

    set cut [expr {[lindex $times end] - $finalShare * ([lindex $times end] - [lindex $times 0])}]
    if {$settled >= $cut} {
        Fail SIGNAL "$signal never settles: it enters $final +/- $tolerance\
            only at $settled, in the last [expr {100 * $finalShare}]% of the record"
    }
    return $settled
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Complex numbers are {real imaginary} pairs.
proc ::measure::Complex {what value} {
    if {[llength $value] != 2} {
        Fail ARGUMENT "$what must be a real and an imaginary part, not \"$value\""
    }
    lassign $value real imaginary
    return [list [Number "$what, real part" $real] [Number "$what, imaginary part" $imaginary]]
}

proc ::measure::Divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        Fail SIGNAL "division by zero in the loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Two columns of a wave, its real and imaginary parts, as one list of pairs
proc ::measure::complex_column {wave real imaginary} {
    set result {}
    foreach re [column $wave $real] im [column $wave $imaginary] {
        lappend result [list $re $im]
    }
    return $result
}

# Middlebrook's double injection at one break. The first run drives a series
# source that holds the amplifier side at the replica side plus the injection;
# it gives the replica and amplifier voltages. The second run drives 1 A into
# the replica side and gives the series source's current, which flows from the
# amplifier side into the replica side. Both sides stay loaded, so the result
# is the loop's return ratio, positive at low frequency in a negative loop.
proc ::measure::return_ratio {replica amplifier series} {
    set count [llength $replica]
    if {$count == 0 || [llength $amplifier] != $count || [llength $series] != $count} {
        Fail ARGUMENT "[llength $replica] replica, [llength $amplifier] amplifier and\
            [llength $series] series values, but one of each is needed per frequency"
    }
    set result {}
    foreach v $replica a $amplifier i $series {
        set v [Complex "replica voltage" $v]
        set a [Complex "amplifier voltage" $a]
        set i [Complex "series current" $i]
        lassign [Divide $v $a] vr vi
        set tv [list [expr {-$vr}] [expr {-$vi}]]
        lassign [Divide {1.0 0.0} $i] ir ii
        set ti [list [expr {-1.0 - $ir}] [expr {-$ii}]]
        lassign $tv tvr tvi
        lassign $ti tir tii
        set numerator   [list [expr {$tvr * $tir - $tvi * $tii - 1.0}] [expr {$tvr * $tii + $tvi * $tir}]]
        set denominator [list [expr {$tvr + $tir + 2.0}] [expr {$tvi + $tii}]]
        lappend result [Divide $numerator $denominator]
    }
    return $result
}

# Phase margin at every unity crossing of the gain, interpolated on a log
# frequency axis; the smallest margin and its frequency are returned. The
# loop must be negative with a gain above unity at the first frequency and
# below it at the last.
proc ::measure::phase_margin {frequencies ratios} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $ratios] != $count} {
        Fail ARGUMENT "$count frequencies and [llength $ratios] loop gains,\
            at least two of each and as many of one as of the other are needed"
    }
    set logs {}
    set gains {}
    set phases {}
    foreach frequency $frequencies ratio $ratios {
        set frequency [Number "frequency" $frequency]
        if {$frequency <= 0.0 || ([llength $logs] && log10($frequency) <= [lindex $logs end])} {
            Fail ARGUMENT "frequencies must be positive and rising, not $frequency"
        }
        lassign [Complex "loop gain" $ratio] real imaginary
        if {$real == 0.0 && $imaginary == 0.0} {
            Fail SIGNAL "the loop gain is zero at $frequency Hz"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
        if {[llength $phases]} {
            set phase [expr {$phase - 360.0 * round(($phase - [lindex $phases end]) / 360.0)}]
        }
        lappend logs   [expr {log10($frequency)}]
        lappend gains  [expr {10.0 * log10($real * $real + $imaginary * $imaginary)}]
        lappend phases $phase
    }
    if {abs([lindex $phases 0]) >= 90.0} {
        Fail SIGNAL "the loop is positive at [lindex $frequencies 0] Hz\
            (phase [format %.1f [lindex $phases 0]] degrees)"
    }
    if {[lindex $gains 0] <= 0.0} {
        Fail SIGNAL "the loop gain is below unity at [lindex $frequencies 0] Hz"
    }
    if {[lindex $gains end] >= 0.0} {
        Fail SIGNAL "the loop gain is still above unity at [lindex $frequencies end] Hz"
    }

    set margin ""
    for {set k 1} {$k < $count} {incr k} {
        set g0 [lindex $gains $k-1]
        set g1 [lindex $gains $k]
        if {($g0 > 0.0) == ($g1 > 0.0)} {
            continue
        }
        set share [expr {$g0 / ($g0 - $g1)}]
        set log   [expr {[lindex $logs $k-1] + $share * ([lindex $logs $k] - [lindex $logs $k-1])}]
        set phase [expr {[lindex $phases $k-1] + $share * ([lindex $phases $k] - [lindex $phases $k-1])}]
        if {$margin eq "" || 180.0 + $phase < $margin} {
            set margin [expr {180.0 + $phase}]
            set unity  [expr {10.0 ** $log}]
        }
    }
    return [dict create margin $margin unity $unity]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc ::measure::worst {values center} {
    set center [Number "center" $center]
    if {![llength $values]} {
        Fail ARGUMENT "no values to pick the worst from"
    }
    set distance -1.0
    foreach value $values {
        set number [Number "value" $value]
        if {abs($number - $center) > $distance} {
            set distance [expr {abs($number - $center)}]
            set result   $value
        }
    }
    return $result
}

# signoff reads "name = number" lines, so the name must be one word and the
# printed text must still read as a finite number.
proc ::measure::print {name value {format %.6g}} {
    variable namePattern

    if {![regexp $namePattern $name]} {
        Fail ARGUMENT "figure name \"$name\" must be one word of letters,\
            digits, dots and underscores"
    }
    set value [Number "figure $name" $value]
    if {[catch {format $format $value} text] || ![string is double -strict $text]} {
        Fail ARGUMENT "format \"$format\" does not print $value as a number"
    }
    puts "$name = $text"
    flush stdout
    return
}
