# ==============================================================================
# phase_share.tcl   Phase sigma per device group from offsets and kit sigma
# ==============================================================================
# Usage: tclsh benches/study/phase_share.tcl RESULTS KIT_TABLE... [GROUP=GEOMETRY ...]
#
# RESULTS is the results.txt of a sensitivity table run (the last table in it
# is read), KIT_TABLE the table.txt of kit_sigma at the same corner; later
# tables add geometries. GROUP=GEOMETRY takes another geometry for a group
# whose devices were resized (sinkp=sink16).

package require Tcl 8.6

set kitPaths {}
set resized [dict create]
foreach argument [lassign $argv resultsPath] {
    if {[regexp {^(\w+)=(\w+)$} $argument -> group kit]} {
        dict set resized $group $kit
    } else {
        lappend kitPaths $argument
    }
}
if {![llength $kitPaths]} {
    puts stderr "usage: tclsh benches/study/phase_share.tcl RESULTS KIT_TABLE... \[GROUP=GEOMETRY ...\]"
    exit 2
}

proc lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# ------------------------------------------------------------------ kit sigma
foreach kitPath $kitPaths {
    foreach line [lines $kitPath] {
        if {$line eq "" || [string index $line 0] eq "#" || [lindex $line 0] eq "name"} {
            continue
        }
        set sigma([lindex $line 0]) [lindex $line 7]
        set geometry([lindex $line 0]) "[lindex $line 2]/[lindex $line 3] x[lindex $line 4]"
    }
}

# ------------------------------------------------------------------ slopes
# The last table of the file wins; a failed run has no slope.
foreach line [lines $resultsPath] {
    if {[string match "# *" $line]} {
        array unset slope
        set condition [string range $line 2 end]
        continue
    }
    if {[llength $line] >= 12 && [lindex $line 0] ni {run nominal enable}} {
        set slope([lindex $line 0]) [lindex $line 7]
    }
}

# ------------------------------------------------------------------ groups
# group, run suffix, kit geometry, instances per cell, unit of the slope.
# A group measured on the OUTP side stands for both sides of its cell.
set groups {
    "input pair"           inp     input4   2 mV
    "tail"                 tail    tail4    1 mV
    "diodes"               dp      diode4   2 mV
    "cross-coupled pair"   ccp     cross4   2 mV
    "tuning loads"         tp      tuning4  2 mV
    "slices, bit 4"        s4p     slice32  2 mV
    "shift sinks"          sinkp   sink     2 mV
    "shift sources"        sourcep source   2 mV
    "shift resistors"      resp    shiftres 2 %
}

puts "# $condition"
puts [format "%-20s %-16s %9s %9s %9s %9s %9s" \
    group geometry sigma unit "cell 1" "cell 2" "sigma_deg"]
puts [format "%-20s %-16s %9s %9s %9s %9s %9s" \
    "" "" "" "" "deg/unit" "deg/unit" ""]
set total 0.0
foreach {name suffix kit count unit} $groups {
    if {[dict exists $resized $suffix]} {
        set kit [dict get $resized $suffix]
    }
    set sum 0.0
    set cells {}
    foreach k {1 2} {
        if {![info exists slope(c${k}_$suffix)]} {
            lappend cells -
            continue
        }
        set value $slope(c${k}_$suffix)
        lappend cells [format %.3f $value]
        set sum [expr {$sum + $count * ($value * $sigma($kit)) ** 2}]
    }
    set share [expr {sqrt($sum)}]
    set total [expr {$total + $sum}]
    puts [format "%-20s %-16s %9.3f %9s %9s %9s %9.2f" \
        $name $geometry($kit) $sigma($kit) $unit {*}$cells $share]
}
puts [format "%-20s %-16s %9s %9s %9s %9s %9.2f" total "" "" "" "" "" [expr {sqrt($total)}]]
