# ==============================================================================
# command.tcl   ngspice runs for the command benches
# ==============================================================================
# Expects root, folder, header and netlist to be set by the bench.

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# One ngspice run, started in the run folder so that relative paths resolve
# there. Any error or failed measure in its log is fatal, and so is an
# operating point that even source stepping could not find.
proc simulate {name deck} {
    global folder
    write_file [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice run $name failed: $message (see $log)"
    }
    set text [read [set channel [open $log]]][close $channel]
    set fatal {^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|[Mm]ismatched|failed!|source stepping failed}
    foreach line [split $text \n] {
        if {[regexp $fatal $line]} {
            error "ngspice run $name: $line (see $log)"
        }
    }
    return $text
}

proc measured {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "the run printed no $name"
    }
    return $value
}

# A plain deck's title and body, without its includes and parameter
# defaults, for which the run's header and common includes stand in
proc deck_parts {path} {
    set text [read [set channel [open $path]]][close $channel]
    set lines [split $text \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.(include|param)\M} $line]} {
            lappend body $line
        }
    }
    return [list [lindex $lines 0] $body]
}

# The run's cells and the product hierarchy in one file, with parallel
# transistors merged (scripts/reduce.tcl), ahead of the kit drivers and loads.
# Files given first take precedence, because the first definition of a
# subcircuit wins.
source [file join [file dirname [file normalize [info script]]] .. scripts reduce.tcl]

proc common {args} {
    global header netlist root folder
    write_file [file join $folder reduced.spice] [reduce::netlist [list \
        {*}$args $netlist [file join $root spice aveloq.spice]]]
    return [join [list \
        ".include \"$header\"" \
        ".include \"$folder/reduced.spice\"" \
        ".include \"$root/benches/fixture.spice\""] \n]
}
