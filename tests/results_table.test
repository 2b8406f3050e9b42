# ==============================================================================
# results_table.test   tcltest cases for the README results table
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set script [file join $here .. scripts results_table.tcl]
set maker  [file join $here cases make_results_run.tcl]
set tclsh  [info nameofexecutable]

# A fresh synthetic project for each test, so a failing run cannot leak
proc project {} {
    set folder [file join [temporaryDirectory] results_run]
    file delete -force $folder
    exec $::tclsh $::maker $folder
    return $folder
}

# Exit code and everything printed, from inside the project folder
proc run_table {folder} {
    set previous [pwd]
    cd $folder
    try {
        set code [catch {exec $::tclsh $::script run README.md 1234abc 2>@1} output options]
        if {$code} {
            lassign [dict get $options -errorcode] kind pid status
            set code [expr {$kind eq "CHILDSTATUS" ? $status : "($kind)"}]
            regsub {\nchild process exited abnormally$} $output {} output
        }
    } finally {
        cd $previous
    }
    return [list $code $output]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc table_row {folder name} {
    foreach line [split [slurp [file join $folder README.md]] \n] {
        if {[string match "| $name |*" $line]} {
            return [lmap cell [split [string trim $line |] |] {string trim $cell}]
        }
    }
    return "no row $name"
}

# Byte for byte, to keep the CRLF line ends of values.csv
proc rewrite {path from to} {
    set channel [open $path rb]
    set text [string map [list $from $to] [read $channel]]
    close $channel
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

test results-1.1 {quoted conditions with commas keep their values} -setup {
    set folder [project]
} -body {
    list [run_table $folder] [table_row $folder iq_phase]
} -result {{0 {}} {iq_phase {at least -5.0, at most 5.0} {-4.1 to 3.9} {-4.6 to 4.4} - deg schematic {met on the schematic}}}

test results-1.2 {plain and quoted conditions at every corner} -setup {
    set folder [project]
    run_table $folder
} -body {
    table_row $folder duty
} -result {duty {at least 46.0, at most 54.0} {49.2 to 49.24} 49.9 50.1 % schematic {met on the schematic}}

test results-1.3 {a row from the configuration whose about holds a pipe} -setup {
    set folder [project]
    run_table $folder
} -body {
    table_row $folder replica_pm
} -result {replica_pm {at least 50.0} 84.78 62.42 - deg layout {met on the layout}}

test results-1.4 {a row without values shows dashes} -setup {
    set folder [project]
    run_table $folder
} -body {
    table_row $folder phase_noise
} -result {phase_noise {at most -98.0, stretch} - - - dBc/Hz - {not measured (stretch)}}

test results-1.5 {only the text between the markers changes} -setup {
    set folder [project]
    run_table $folder
} -body {
    set text [slurp [file join $folder README.md]]
    list [string match "# Synthetic project\n\n## Results\n\n<!-- results:*" $text] \
        [string match "*<!-- end of results -->\n\n## Running it\n\nText after the table.\n" $text] \
        [string match "*on commit 1234abc, whose verdict was SIGNOFF OPEN.*" $text] \
        [string match "*stale table*" $text]
} -result {1 1 1 0}

test results-1.6 {a configured netlist is shown as extracted} -setup {
    set folder [project]
    rewrite [file join $folder run spec values.csv] ",deg,layout" ",deg,configured"
    run_table $folder
} -body {
    lindex [table_row $folder replica_pm] 6
} -result extracted

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

test results-2.1 {a missing values.csv fails and leaves the README alone} -setup {
    set folder [project]
    file delete [file join $folder run spec values.csv]
} -body {
    list [run_table $folder] \
        [string match "*stale table*" [slurp [file join $folder README.md]]]
} -result {{1 {results_table.tcl: cannot read run/spec/values.csv: no such file}} 1}

test results-2.2 {a missing table.md fails} -setup {
    set folder [project]
    file delete [file join $folder run spec table.md]
} -body {
    run_table $folder
} -result {1 {results_table.tcl: cannot read run/spec/table.md: no such file}}

test results-2.3 {an unknown values.csv header fails} -setup {
    set folder [project]
    rewrite [file join $folder run spec values.csv] row,where,value row,corner,value
} -body {
    run_table $folder
} -result {1 {results_table.tcl: run/spec/values.csv:1: unknown header: row,corner,value,unit,netlist}}

test results-2.4 {an unknown table.md header fails} -setup {
    set folder [project]
    rewrite [file join $folder run spec table.md] "| Worst |" "| Best |"
} -body {
    run_table $folder
} -result {1 {results_table.tcl: run/spec/table.md:1: unknown header: | Row | Limit | Best | Unit | Where | Least | Greatest | Status |}}

test results-2.5 {a quote that is never closed fails} -setup {
    set folder [project]
    rewrite [file join $folder run spec values.csv] {"ss vdd=1.62, 3sigma of 20 samples",4.4} \
        {"ss vdd=1.62, 3sigma of 20 samples,4.4}
} -body {
    run_table $folder
} -result {1 {results_table.tcl: run/spec/values.csv:5: quote opened and never closed}}

test results-2.6 {text after a closing quote fails} -setup {
    set folder [project]
    rewrite [file join $folder run spec values.csv] {"tt, 3sigma of 20 samples",3.9} \
        {"tt, 3sigma" of 20 samples,3.9}
} -body {
    run_table $folder
} -result {1 {results_table.tcl: run/spec/values.csv:3: cannot parse: iq_phase,"tt, 3sigma" of 20 samples,3.9,deg,schematic}}

test results-2.7 {a value that is not a number fails} -setup {
    set folder [project]
    rewrite [file join $folder run spec values.csv] ,49.9, ,nan,
} -body {
    run_table $folder
} -result {1 {results_table.tcl: run/spec/values.csv:8: value "nan" of duty is not a number}}

test results-2.8 {a table row with a missing cell fails} -setup {
    set folder [project]
    rewrite [file join $folder run spec table.md] "| dBc/Hz |  |" "| dBc/Hz |"
} -body {
    run_table $folder
} -result {1 {results_table.tcl: run/spec/table.md:6: 7 cells where the header names 8: | Phase noise at 1 MHz offset | at most -98 |  | dBc/Hz |  |  | not measured (stretch) |}}

test results-2.9 {a row missing from the configuration fails} -setup {
    set folder [project]
    rewrite [file join $folder run spec values.csv] duty,ss duty_cycle,ss
} -body {
    run_table $folder
} -result {1 {results_table.tcl: run/spec/values.csv:8: row "duty_cycle" is not in the configuration}}

file delete -force [file join [temporaryDirectory] results_run]
cleanupTests
