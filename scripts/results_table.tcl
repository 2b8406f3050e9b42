# ==============================================================================
# results_table.tcl   README results table from a sign-off run
# ==============================================================================
# Usage: tclsh scripts/results_table.tcl RUN_FOLDER README COMMIT
# RUN_FOLDER is the out folder of `signoff run` (build/signoff/aveloq).

package require Tcl 8.6
package require csv

lassign $argv run readme commit
if {$commit eq ""} {
    puts stderr "usage: tclsh scripts/results_table.tcl RUN_FOLDER README COMMIT"
    exit 2
}

proc fail {message} {
    puts stderr "results_table.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "cannot read $path: no such file"
    }
    if {[catch {open $path} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------ row names
# name -> about and unit, from the configuration and the limits it includes
set about {}
foreach file {signoff/aveloq.limits.toml signoff/aveloq.toml} {
    foreach block [split [regsub -all {\n\[\[} [slurp $file] "\x01\[\["] \x01] {
        if {[string match {\[\[spec\]\]*} $block] && [regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            set text ""
            regexp -line {^about\s*=\s*"([^"]+)"} $block -> text
            set unit ""
            regexp -line {^unit\s*=\s*"([^"]+)"} $block -> unit
            set bounds {}
            if {[regexp -line {^min\s*=\s*(\S+)} $block -> low]} { lappend bounds "at least $low" }
            if {[regexp -line {^max\s*=\s*(\S+)} $block -> high]} { lappend bounds "at most $high" }
            if {[regexp -line {^stretch\s*=\s*true} $block]} { lappend bounds stretch }
            dict set about $name [list $text $unit [join $bounds {, }]]
        }
    }
}
if {![dict size $about]} {
    fail "no \[\[spec\]\] rows in signoff/aveloq.limits.toml or signoff/aveloq.toml"
}

# ------------------------------------------------------------------ limits and status
# about -> limit and status, from the run's own table. signoff writes a pipe
# inside a cell as \|, so that one is kept while the line is cut.
set path [file join $run spec table.md]
set judged {}
set number 0
set seen 0
foreach line [split [slurp $path] \n] {
    incr number
    if {[string trim $line] eq ""} {
        continue
    }
    incr seen
    set line [string trim $line]
    if {![string match |*| $line]} {
        fail "$path:$number: not a table row: $line"
    }
    set cells {}
    foreach cell [split [string map {\\| \x02} [string range $line 1 end-1]] |] {
        lappend cells [string map {\x02 |} [string trim $cell]]
    }
    if {$seen == 1} {
        if {$cells ne {Row Limit Worst Unit Where Least Greatest Status}} {
            fail "$path:$number: unknown header: $line"
        }
        continue
    }
    if {[llength $cells] != 8} {
        fail "$path:$number: [llength $cells] cells where the header names 8: $line"
    }
    if {$seen == 2} {
        if {[lsort -unique $cells] ne "---"} {
            fail "$path:$number: no rule under the header: $line"
        }
        continue
    }
    dict set judged [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 7]]
}
if {$seen < 2} {
    fail "$path: no header and rule"
}

# ------------------------------------------------------------------ values
# One record can run over several lines while a quote is open. A field is
# either bare or quoted in full, with "" for a quote inside.
set path    [file join $run spec values.csv]
set field   {(?:"(?:[^"]|"")*"|[^",\n]*)}
set pattern "^${field}(?:,${field})*\$"
set decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
set values  {}
set sources {}
set record  ""
set number  0
set header  0
foreach line [split [slurp $path] \n] {
    incr number
    if {$record eq ""} {
        if {[string trim $line] eq ""} {
            continue
        }
        set start  $number
        set record $line
    } else {
        append record \n $line
    }
    if {![csv::iscomplete $record]} {
        continue
    }
    if {![regexp $pattern $record]} {
        fail "$path:$start: cannot parse: $record"
    }
    set fields [csv::split $record]
    set record ""

    if {!$header} {
        if {$fields ne {row where value unit netlist}} {
            fail "$path:$start: unknown header: [join $fields ,]"
        }
        set header 1
        continue
    }
    if {[llength $fields] != 5} {
        fail "$path:$start: [llength $fields] fields where the header names 5"
    }
    lassign $fields row where value unit netlist
    if {![dict exists $about $row]} {
        fail "$path:$start: row \"$row\" is not in the configuration"
    }
    if {![regexp {^([^\s,]+)} $where -> corner] || $corner ni {tt ss ff}} {
        fail "$path:$start: no tt, ss or ff corner in \"$where\""
    }

    # A run that printed no value leaves the field empty
    if {$value eq ""} {
        continue
    }
    if {![regexp $decimal $value]} {
        fail "$path:$start: value \"$value\" of $row is not a number"
    }
    dict lappend values $row $corner $value

    # In a configuration of kind models, signoff writes "configured" where no
    # cell of the bench is simulated from its schematic, which here means that
    # the core and the kit cells are extracted.
    dict set sources $row [expr {$netlist eq "configured" ? "extracted" : $netlist}]
}
if {$record ne ""} {
    fail "$path:$start: quote opened and never closed"
}
if {!$header} {
    fail "$path: empty, no header"
}

proc span {numbers} {
    set low  [tcl::mathfunc::min {*}$numbers]
    set high [tcl::mathfunc::max {*}$numbers]
    set text [format %.4g $low]
    if {$high != $low} { append text " to [format %.4g $high]" }
    return $text
}

# ------------------------------------------------------------------ table
set path [file join $run report.json]
if {![regexp {"verdict": "([A-Z]+)"} [slurp $path] -> verdict]} {
    fail "no verdict in $path"
}
set verdict "SIGNOFF $verdict"
set table [list \
    "The figures below come from \`signoff run signoff/aveloq.toml\` on commit $commit, whose verdict was $verdict. Each cell gives the value or the range over the runs at that corner (conditions and mismatch samples); a dash means no value." \
    "" \
    "| Row | Limit | tt | ss | ff | Unit | From | Status |" \
    "|---|---|---|---|---|---|---|---|"]
dict for {name info} $about {
    lassign $info text unit limit
    set key [expr {$text ne "" ? $text : $name}]
    set status [expr {[dict exists $judged $key] ? [lindex [dict get $judged $key] 1] : "no figure in this run"}]
    set cells [list $name $limit]
    foreach corner {tt ss ff} {
        set numbers {}
        if {[dict exists $values $name]} {
            foreach {where value} [dict get $values $name] {
                if {$where eq $corner} { lappend numbers $value }
            }
        }
        lappend cells [expr {[llength $numbers] ? [span $numbers] : "-"}]
    }
    lappend cells $unit [expr {[dict exists $sources $name] ? [dict get $sources $name] : "-"}] $status
    lappend table "| [join $cells { | }] |"
}

# ------------------------------------------------------------------ README
set text [slurp $readme]
set begin "<!-- results: generated by scripts/results_table.tcl; do not edit by hand -->"
set end   "<!-- end of results -->"
set first [string first $begin $text]
set last  [string first $end $text]
if {$first < 0 || $last < $first} {
    fail "$readme has no results markers"
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $table \n]\n[string range $text $last end]"
set channel [open $readme w]
puts -nonewline $channel $text
close $channel
