# ==============================================================================
# reduce.tcl   Parallel transistors merged for simulation
# ==============================================================================
# Transistors of the kit that share all four nets, model and sizes are one
# device m times over, so a simulation may carry them as one instance with
# m=N. The kit scales its mismatch by 1/sqrt(l*w*mult), so mult=N gives the
# merged device the spread of the mean of N independent ones. The slice unit,
# whose body is only such transistors on its own ports, is written out in
# place, so that its copies merge too.

namespace eval reduce {
    variable device {^(?:sky130_fd_pr__)(?:n|p)fet_\S+$}
}

# ------------------------------------------------------------------ reading
# Lines of a file with its includes read in place and continuations joined.
# Comments and blank lines are dropped.
proc reduce::lines {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set folder [file dirname [file normalize $path]]
    set joined {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*$} $line] || [regexp {^\s*\*} $line]} continue
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {![llength $joined]} {
                error "$path: continuation with nothing before it"
            }
            lset joined end "[lindex $joined end] [string trim $rest]"
            continue
        }
        lappend joined $line
    }
    set lines {}
    foreach line $joined {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join $folder $name]
            }
            lappend lines {*}[lines $name]
            continue
        }
        lappend lines $line
    }
    return $lines
}

# ------------------------------------------------------------------ devices
# A kit transistor as {name d g s b model params}, or {} for any other line.
# Parameters must all be key=value without spaces.
proc reduce::transistor {line} {
    variable device
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    lassign $words name d g s b model
    if {![regexp -nocase $device $model]} {
        return {}
    }
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            return {}
        }
        dict set params [string tolower $key] $value
    }
    return [list $name $d $g $s $b [string tolower $model] $params]
}

# Drain and source in a fixed order, with their diffusion swapped alongside
proc reduce::oriented {d s params} {
    if {[string compare -nocase $d $s] <= 0} {
        return [list $d $s $params]
    }
    foreach {drain source} {ad as pd ps nrd nrs} {
        set have [list [dict exists $params $drain] [dict exists $params $source]]
        if {$have eq {1 1}} {
            set value [dict get $params $drain]
            dict set params $drain [dict get $params $source]
            dict set params $source $value
        } elseif {$have ne {0 0}} {
            return [list $d $s $params]
        }
    }
    return [list $s $d $params]
}

# One subcircuit body, or the top level: copies merged, dead ones dropped
proc reduce::merge {body} {
    set out {}
    set counts [dict create]
    foreach line $body {
        set fet [transistor $line]
        if {![llength $fet]} {
            lappend out [list line $line]
            continue
        }
        lassign $fet name d g s b model params
        if {[string equal -nocase $d $g] && [string equal -nocase $g $s]
                && [string equal -nocase $s $b]} {
            continue
        }
        if {[dict exists $params m] || [dict exists $params mult]} {
            lappend out [list line $line]
            continue
        }
        lassign [oriented $d $s $params] d s params
        set key [string tolower [list $model $d $g $s $b [lsort -stride 2 $params]]]
        if {![dict exists $counts $key]} {
            set words [list $name $d $g $s $b $model]
            dict for {param value} $params { lappend words $param=$value }
            lappend out [list group $key [join $words]]
        }
        dict incr counts $key
    }
    set result {}
    foreach item $out {
        lassign $item kind text device
        if {$kind eq "line"} {
            lappend result $text
            continue
        }
        set count [dict get $counts $text]
        if {$count > 1} {
            append device " m=$count mult=$count"
        }
        lappend result $device
    }
    return $result
}

# ------------------------------------------------------------------ netlist
# The first definition of a subcircuit wins, as in ngspice. Subcircuits with
# no parameters whose bodies are only kit transistors on their ports are
# written out where they are used.
proc reduce::netlist {paths} {
    set lines {}
    foreach path $paths {
        lappend lines {*}[lines $path]
    }

    # definitions
    set top {}
    set order {}
    set definitions [dict create]
    set current {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name ports]} {
            if {$current ne {}} {
                error "subcircuit $name starts inside [lindex $current 0]"
            }
            set current [list [string tolower $name] $line {}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            if {$current eq {}} {
                error ".ends outside a subcircuit"
            }
            lassign $current name header body
            if {![dict exists $definitions $name]} {
                dict set definitions $name [list $header $body]
                lappend order $name
            }
            set current {}
            continue
        }
        if {$current ne {}} {
            lset current 2 [concat [lindex $current 2] [list $line]]
        } else {
            lappend top $line
        }
    }
    if {$current ne {}} {
        error "subcircuit [lindex $current 0] has no .ends"
    }

    # leaf subcircuits of transistors alone
    set leaves [dict create]
    dict for {name definition} $definitions {
        lassign $definition header body
        set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
        if {[lsearch -glob $ports *=*] >= 0 || ![llength $body]} continue
        set inner {}
        set leaf 1
        foreach line $body {
            set fet [transistor $line]
            if {![llength $fet]} { set leaf 0; break }
            foreach net [lrange $fet 1 4] {
                if {[lsearch -exact -nocase $ports $net] < 0} { set leaf 0 }
            }
            lappend inner $fet
        }
        if {$leaf} {
            dict set leaves $name [list $ports $inner]
        }
    }

    # writing out the leaves, then merging
    set result {}
    foreach name $order {
        lassign [dict get $definitions $name] header body
        lappend result $header {*}[merge [expand $body $leaves]] ".ends $name"
    }
    lappend result {*}[merge [expand $top $leaves]]
    return [join $result \n]\n
}

proc reduce::expand {body leaves} {
    set out {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set cell [string tolower [lindex $words end]]
        if {![string match -nocase x* [lindex $words 0]] || ![dict exists $leaves $cell]} {
            lappend out $line
            continue
        }
        lassign [dict get $leaves $cell] ports inner
        set nets [lrange $words 1 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "[lindex $words 0] gives [llength $nets] nets to $cell of [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports net $nets { dict set map [string tolower $port] $net }
        foreach fet $inner {
            lassign $fet name d g s b model params
            set words [list [lindex $words 0]_$name]
            foreach net [list $d $g $s $b] { lappend words [dict get $map [string tolower $net]] }
            lappend words $model
            dict for {param value} $params { lappend words $param=$value }
            lappend out [join $words]
        }
    }
    return $out
}
