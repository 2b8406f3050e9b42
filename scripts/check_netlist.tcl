# ==============================================================================
# check_netlist.tcl   Junction areas and multipliers in SPICE netlists
# ==============================================================================
# Usage: tclsh scripts/check_netlist.tcl FILE...

package require Tcl 8.6

namespace eval ::netlist {
    variable diffusion 0.29
    variable tolerance 0.02
    variable mosfet    {^sky130_fd_pr__[np]fet_}
    variable kit       {^sky130_fd_pr__}
    variable decimal   {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Statements as {line text}, with comments dropped and + lines joined to the
# statement they continue. ngspice removes comment lines before it joins, so
# a comment between a statement and its continuation is skipped here too.
proc ::netlist::statements {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {NETLIST FILE} "cannot read $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }

        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                return -code error -errorcode {NETLIST FORMAT} \
                    "$path:$number: continuation line with nothing to continue"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
        } else {
            lappend result [list $number $line]
        }
    }
    return $result
}

# Subcircuit instances as dicts with keys path, line, name, subckt (the
# definition that holds it), model and parameters (names in lower case).
proc ::netlist::instances {path} {
    set result {}
    set subckt ""
    foreach statement [statements $path] {
        lassign $statement number text
        set text [regsub -all {\s*=\s*} $text =]
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]

        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
            continue
        }
        if {$first eq ".ends"} {
            set subckt ""
            continue
        }
        if {[string index $first 0] ne "x"} {
            continue
        }

        set nodes {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string tolower $word] eq "params:"} {
                continue
            }
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        if {![llength $nodes]} {
            return -code error -errorcode {NETLIST FORMAT} \
                "$path:$number: instance [lindex $words 0] names no subcircuit"
        }
        lappend result [dict create path $path line $number \
            name [lindex $words 0] subckt $subckt model [lindex $nodes end] \
            parameters $parameters]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# Junction areas and perimeters for nf fingers of total width w. There are
# nf + 1 diffusion strips, each 0.29 um long and w / nf wide. The drain takes
# (nf + 1) / 2 of them and the source the rest, rounded down, so for even nf
# the drain is on the inner strips and the source holds both outer ones.
proc ::netlist::junctions {width fingers} {
    variable diffusion

    set finger [expr {double($width) / $fingers}]
    set drain  [expr {($fingers + 1) / 2}]
    set source [expr {($fingers + 2) / 2}]
    return [dict create \
        ad [expr {$drain * $diffusion * $finger}] \
        as [expr {$source * $diffusion * $finger}] \
        pd [expr {2.0 * $drain * ($finger + $diffusion)}] \
        ps [expr {2.0 * $source * ($finger + $diffusion)}]]
}

proc ::netlist::Where {instance} {
    set where "[dict get $instance path]:[dict get $instance line]:\
        [dict get $instance name]"
    if {[dict get $instance subckt] ne ""} {
        append where " in [dict get $instance subckt]"
    }
    return $where
}

# Problems of one MOSFET, as messages
proc ::netlist::CheckDevice {instance} {
    variable decimal
    variable tolerance

    set where      [Where $instance]
    set parameters [dict get $instance parameters]
    set problems   {}

    set missing {}
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing]} {
        lappend problems "$where: no [join $missing {, }]"
    }

    foreach key {w l ad as pd ps nf} {
        if {[dict exists $parameters $key]
                && ![regexp $decimal [dict get $parameters $key]]} {
            lappend problems "$where: $key = [dict get $parameters $key] is not\
                a plain number"
            dict unset parameters $key
        }
    }

    set fingers 1
    if {[dict exists $parameters nf]} {
        set value [dict get $parameters nf]
        if {$value != round($value) || $value < 1} {
            lappend problems "$where: nf = $value is not a whole number of at\
                least 1"
            return $problems
        }
        set fingers [expr {int(round($value))}]
    }
    if {![dict exists $parameters w]} {
        return $problems
    }
    set width [dict get $parameters w]
    if {$width <= 0} {
        lappend problems "$where: w = $width is not positive"
        return $problems
    }

    set basis "w = $width"
    if {$fingers > 1} {
        append basis ", nf = $fingers"
    }
    dict for {key expected} [junctions $width $fingers] {
        if {![dict exists $parameters $key]} {
            continue
        }
        set value [dict get $parameters $key]
        if {abs($value - $expected) > $tolerance * $expected} {
            lappend problems "$where: $key = $value, expected [format %.4g $expected]\
                for $basis"
        }
    }
    return $problems
}

# Problems of every instance in the files, and the number of MOSFETs seen
proc ::netlist::check {paths} {
    variable mosfet
    variable kit

    set problems {}
    set devices  0
    foreach path $paths {
        foreach instance [instances $path] {
            set model [dict get $instance model]
            if {[regexp -nocase $mosfet $model]} {
                incr devices
                lappend problems {*}[CheckDevice $instance]
            } elseif {![regexp -nocase $kit $model]} {
                foreach key {m mult} {
                    if {[dict exists $instance parameters $key]} {
                        lappend problems "[Where $instance]: $key =\
                            [dict get $instance parameters $key] on subcircuit\
                            $model, whose copies would share one mismatch draw"
                    }
                }
            }
        }
    }
    return [list $problems $devices]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh scripts/check_netlist.tcl FILE..."
        exit 2
    }
    if {[catch {netlist::check $argv} result]} {
        puts stderr "check_netlist.tcl: $result"
        exit 1
    }
    lassign $result problems devices
    foreach problem $problems {
        puts $problem
    }
    puts "[llength $argv] netlists, $devices MOSFETs, [llength $problems] problems"
    exit [expr {[llength $problems] > 0 || $devices == 0}]
}
