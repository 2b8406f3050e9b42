# ==============================================================================
# measure.test   tcltest cases for the aveloq_measure library
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set auto_path [linsert $auto_path 0 [file join $here .. scripts]]
package require aveloq_measure 1.0

proc case {name} {
    return [file join $::cases $name]
}

# Returns ok, or the value and the limit it missed, to keep failures readable.
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

set quadrature [measure::read_wave [case quadrature.txt]]
set lead       [measure::read_wave [case lead.txt]]
set startup    [measure::read_wave [case startup.txt]]
set settle     [measure::read_wave [case settle.txt]]

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test read-1.1 {names keep parentheses and dots} -body {
    dict get $quadrature names
} -result {time v(xdut.i) v(xdut.q)}

test read-1.2 {every row is read} -body {
    list [llength [measure::scale $quadrature]] \
        [llength [measure::column $quadrature v(xdut.q)]]
} -result {262 262}

test read-1.3 {values are doubles from the file} -body {
    lrange [measure::column $quadrature v(xdut.i)] 3 5
} -result {0.9 1.5 1.8}

test read-1.4 {blank lines and trailing spaces are skipped} -body {
    llength [measure::scale [measure::read_wave [case spaced.txt]]]
} -result 12

test read-2.1 {missing file fails} -body {
    measure::read_wave [case absent.txt]
} -returnCodes error -match glob -result {*absent.txt*no such file}

test read-2.2 {row cut short fails} -body {
    measure::read_wave [case garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:14: 2 fields where 3 columns*}

test read-2.3 {nan fails} -body {
    measure::read_wave [case garbled_nan.txt]
} -returnCodes error -match glob -result {*:9: "nan" in column "v(xdut.q)" is not a number}

test read-2.4 {time that steps back fails} -body {
    measure::read_wave [case garbled_time.txt]
} -returnCodes error -match glob -result {*:10: time 2e-10 does not follow 5e-10}

test read-2.5 {file without column names fails} -body {
    measure::read_wave [case no_header.txt]
} -returnCodes error -match glob -result {*:1: numbers where the column names belong*}

test read-2.6 {header without rows fails} -body {
    measure::read_wave [case header_only.txt]
} -returnCodes error -match glob -result {*no data rows}

test read-2.7 {empty file fails} -body {
    measure::read_wave [case empty.txt]
} -returnCodes error -match glob -result {*empty file*}

test read-2.8 {errors carry a MEASURE code} -body {
    catch {measure::read_wave [case garbled.txt]} message options
    dict get $options -errorcode
} -result {MEASURE FORMAT}

test read-3.1 {absent column fails} -body {
    measure::column $quadrature v(xdut.ib)
} -returnCodes error -match glob -result {no column "v(xdut.ib)"*}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

test crossings-1.1 {rising crossings interpolate} -body {
    measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 rise
} -result {0.25 2.25}

test crossings-1.2 {falling crossings interpolate} -body {
    measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 fall
} -result {1.75 3.75}

test crossings-1.3 {a sample on the level counts once} -body {
    list [measure::crossings {0 1 2 3} {0 0.5 1 0} 0.5 rise] \
        [measure::crossings {0 1 2 3} {0 0.5 1 0} 0.5 fall]
} -result {1.0 2.5}

test crossings-2.1 {unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {direction must be rise or fall, not "up"}

# ------------------------------------------------------------------------------
# Frequency, duty and phase
# ------------------------------------------------------------------------------

test frequency-1.1 {403.5 MHz on I within 0.1%} -body {
    near [measure::frequency $quadrature v(xdut.i) 1e-9 24e-9] 403.5e6 403.5e3
} -result ok

test frequency-1.2 {403.5 MHz on Q within 0.1%} -body {
    near [measure::frequency $quadrature v(xdut.q) 1e-9 24e-9] 403.5e6 403.5e3
} -result ok

test frequency-1.3 {an explicit level gives the same frequency} -body {
    near [measure::frequency $quadrature v(xdut.i) 1e-9 24e-9 0.5] 403.5e6 403.5e3
} -result ok

test frequency-2.1 {fewer than three rises fails} -body {
    measure::frequency $quadrature v(xdut.i) 1e-9 6e-9
} -returnCodes error -match glob -result {v(xdut.i) rises through 0.9 only 2 times*}

test frequency-2.2 {a reversed window fails} -body {
    measure::frequency $quadrature v(xdut.i) 24e-9 1e-9
} -returnCodes error -match glob -result {window start*before window end*}

test frequency-2.3 {a level outside the swing fails} -body {
    measure::frequency $quadrature v(xdut.i) 1e-9 24e-9 2.0
} -returnCodes error -match glob -result {*only 0 times*}

test duty-1.1 {45% on Q, where a swapped edge reads 55%} -body {
    near [measure::duty $quadrature v(xdut.q) 1e-9 24e-9] 45.0 0.2
} -result ok

test duty-1.2 {52% on I} -body {
    near [measure::duty $quadrature v(xdut.i) 1e-9 24e-9] 52.0 0.2
} -result ok

test phase-1.1 {Q lags I by 93 degrees, phase +93} -body {
    near [measure::phase $quadrature v(xdut.i) v(xdut.q) 1e-9 24e-9] 93.0 0.2
} -result ok

test phase-1.2 {Q lags I by 93 degrees, error +3} -body {
    near [measure::phase_error $quadrature v(xdut.i) v(xdut.q) 1e-9 24e-9] 3.0 0.2
} -result ok

test phase-1.3 {swapped I and Q, phase -93} -body {
    near [measure::phase $quadrature v(xdut.q) v(xdut.i) 1e-9 24e-9] -93.0 0.2
} -result ok

test phase-1.4 {swapped I and Q, error +177 after the wrap} -body {
    near [measure::phase_error $quadrature v(xdut.q) v(xdut.i) 1e-9 24e-9] 177.0 0.2
} -result ok

test phase-1.5 {swapping flips the sign of the phase and keeps its size} -body {
    set forward [measure::phase $quadrature v(xdut.i) v(xdut.q) 1e-9 24e-9]
    set swapped [measure::phase $quadrature v(xdut.q) v(xdut.i) 1e-9 24e-9]
    near [expr {$forward + $swapped}] 0.0 1e-6
} -result ok

test phase-1.6 {an explicit level gives the same phase} -body {
    near [measure::phase_error $quadrature v(xdut.i) v(xdut.q) 1e-9 24e-9 0.9] 3.0 0.2
} -result ok

test phase-1.7 {Q leads I by 90 degrees, phase -90} -body {
    near [measure::phase $lead v(xdut.i) v(xdut.q) 1e-9 24e-9] -90.0 0.2
} -result ok

# The error lies on the wrap, so either side of it is accepted.
test phase-1.8 {Q leads I by 90 degrees, error 180} -body {
    near [expr {abs([measure::phase_error $lead v(xdut.i) v(xdut.q) 1e-9 24e-9])}] \
        180.0 0.2
} -result ok

test phase-1.9 {every result lies in (-180, 180]} -body {
    set outside {}
    foreach wave [list $quadrature $lead] {
        foreach {i q} {v(xdut.i) v(xdut.q) v(xdut.q) v(xdut.i)} {
            foreach value [list [measure::phase $wave $i $q 1e-9 24e-9] \
                    [measure::phase_error $wave $i $q 1e-9 24e-9]] {
                if {$value <= -180.0 || $value > 180.0} {
                    lappend outside $value
                }
            }
        }
    }
    set outside
} -result {}

test phase-2.1 {a signal that does not toggle in the window fails} -body {
    measure::phase_error $startup v(xdut.iout) v(xdut.stall) 18e-9 27e-9
} -returnCodes error -match glob -result {v(xdut.stall) is flat*}

test phase-2.2 {a period of I without a rise of Q fails} -body {
    measure::phase $startup v(xdut.iout) v(xdut.stall) 10e-9 27e-9
} -returnCodes error -match glob \
    -result {v(xdut.stall) does not rise in the period of v(xdut.iout)*}

# ------------------------------------------------------------------------------
# Start-up and settling
# ------------------------------------------------------------------------------

test swing-1.1 {full swing holds from the rise after the last short trough} -body {
    near [measure::full_swing_time $startup v(xdut.iout) 10e-9 0.18 1.62] \
        16.9037037e-9 1e-12
} -result ok

test swing-2.1 {thresholds beyond the swing fail} -body {
    measure::full_swing_time $startup v(xdut.iout) 10e-9 0.18 1.8
} -returnCodes error -match glob -result {*does not stay at full swing*}

test swing-2.2 {an output that stops toggling fails} -body {
    measure::full_swing_time $startup v(xdut.stall) 10e-9 0.18 1.62
} -returnCodes error -match glob -result {v(xdut.stall) stops toggling*}

test swing-2.3 {low above high fails} -body {
    measure::full_swing_time $startup v(xdut.iout) 10e-9 1.62 0.18
} -returnCodes error -match glob -result {low threshold*}

test settle-1.1 {last exit from 1.0 V +/- 50 mV at 425 ns} -body {
    near [measure::settling_time $settle v(vctrl) 0 0.05] 425e-9 1e-12
} -result ok

test settle-1.2 {an explicit final value of 1.02 V moves it to 514.29 ns} -body {
    near [measure::settling_time $settle v(vctrl) 0 0.05 1.02] 514.2857e-9 1e-12
} -result ok

test settle-1.3 {a signal already inside at the start settles at once} -body {
    near [measure::settling_time $settle v(vctrl) 600e-9 0.05] 600e-9 1e-15
} -result ok

test settle-2.1 {ringing that ends at its mean does not settle} -body {
    measure::settling_time $settle v(ring) 0 0.05
} -returnCodes error -match glob -result {v(ring) never settles*last 2.0% of the record}

test settle-2.2 {a drift still outside at the end does not settle} -body {
    measure::settling_time $settle v(drift) 0 0.005
} -returnCodes error -match glob -result {v(drift) never settles*at the end*}

test settle-2.3 {zero tolerance fails} -body {
    measure::settling_time $settle v(vctrl) 0 0
} -returnCodes error -match glob -result {tolerance must be positive*}

# ------------------------------------------------------------------------------
# Worst case and printing
# ------------------------------------------------------------------------------

test worst-1.1 {negative worst, both orders} -body {
    list [measure::worst {1.2 -3.0 2.0} 0] [measure::worst {2.0 -3.0 1.2} 0] \
        [measure::worst {-3.0 2.0} 0] [measure::worst {2.0 -3.0} 0]
} -result {-3.0 -3.0 -3.0 -3.0}

test worst-1.2 {positive worst, both orders} -body {
    list [measure::worst {-1.0 4.0} 0] [measure::worst {4.0 -1.0} 0]
} -result {4.0 4.0}

test worst-1.3 {distance is taken from the center} -body {
    list [measure::worst {47.5 53.0} 50] [measure::worst {53.0 47.5} 50] \
        [measure::worst {46.0 53.0} 50] [measure::worst {53.0 46.0} 50]
} -result {53.0 53.0 46.0 46.0}

test worst-2.1 {an empty list fails} -body {
    measure::worst {} 0
} -returnCodes error -result {no values to pick the worst from}

test worst-2.2 {a non-number fails} -body {
    measure::worst {1.0 nan} 0
} -returnCodes error -match glob -result {value must be*}

test print-1.1 {figure in the default format} -body {
    measure::print phase_deg 3.0012345
} -output "phase_deg = 3.00123\n"

test print-1.2 {figure in a given format} -body {
    measure::print duty_pct 45 %.2f
} -output "duty_pct = 45.00\n"

test print-2.1 {a figure that is not a number fails} -body {
    measure::print startup_ns {}
} -returnCodes error -match glob -result {figure startup_ns must be a number*}

test print-2.2 {a name with a space fails} -body {
    measure::print {startup ns} 12.5
} -returnCodes error -match glob -result {figure name "startup ns"*}

test print-2.3 {a format that prints no number fails} -body {
    measure::print startup_ns 12.5 {%.1f ns}
} -returnCodes error -match glob -result {format "%.1f ns"*}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test cases-1.1 {the generator rebuilds the committed cases} -body {
    set folder [file join [temporaryDirectory] cases]
    file delete -force $folder
    exec [info nameofexecutable] [case make_cases.tcl] $folder
    set committed [lsort [glob -tails -directory $cases *.txt]]
    set generated [lsort [glob -tails -directory $folder *.txt]]
    if {$committed ne $generated} {
        return "committed {$committed} but generated {$generated}"
    }
    set differ {}
    foreach name $committed {
        set channels [list [open [file join $cases $name] rb] \
            [open [file join $folder $name] rb]]
        if {[read [lindex $channels 0]] ne [read [lindex $channels 1]]} {
            lappend differ $name
        }
        foreach channel $channels {
            close $channel
        }
    }
    set differ
} -cleanup {
    file delete -force $folder
} -result {}

cleanupTests
