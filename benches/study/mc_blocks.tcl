# ==============================================================================
# mc_blocks.tcl   Phase over mismatch seeds with mismatch in chosen blocks
# ==============================================================================
# Usage: tclsh benches/study/mc_blocks.tcl cells|shift|bias|buffers|core|all \
#            [corner CORNER] [vtune V] [code N] [seeds N] [first S]
#
# The kit's mismatch switch is off globally and set again inside the chosen
# subcircuits, where the kit's device subcircuits below them read it. Results
# land in $OUT/mc_BLOCKS_CORNER (OUT defaults to build/study) as results.txt.

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here sensitivity_netlist.tcl]
source [file join $root benches post.tcl]

set blocks [lindex $argv 0]
set options [::netlist::options [dict create corner tt vtune 1.0 code 16 seeds 20 first 1] [lrange $argv 1 end]]
dict with options {}

set corners $::netlist::corners
dict with corners $corner {}

# ------------------------------------------------------------------ blocks
# subcircuit name patterns per choice; the cell copies hold their shifts
set choices {
    cells   {aveloq_cell_* aveloq_shift_c* aveloq_slice}
    shift   {aveloq_shift_c*}
    bias    {aveloq_bias aveloq_shift_dc* aveloq_amp*}
    buffers {aveloq_buffer}
    core    {aveloq_cell_* aveloq_shift_c* aveloq_slice aveloq_bias aveloq_shift_dc* aveloq_amp*}
    all     {*}
}
if {![dict exists $choices $blocks]} {
    puts stderr "usage: tclsh benches/study/mc_blocks.tcl [join [dict keys $choices] |] \[key value ...\]"
    exit 2
}
set patterns [dict get $choices $blocks]

# ------------------------------------------------------------------ netlist
set out [expr {[info exists env(OUT)] ? $env(OUT) : [file join $root build study]}]
set folder [file join [file normalize $out] mc_${blocks}_$corner]
file mkdir $folder
lassign [netlist::macro $root] text params
set lines {}
set marked {}
foreach line [split $text \n] {
    lappend lines $line
    set words [regexp -all -inline {\S+} $line]
    if {[string equal -nocase [lindex $words 0] .subckt]
            && [netlist::Matches [lindex $words 1] $patterns]} {
        lappend lines ".param MC_MM_SWITCH=1"
        lappend marked [lindex $words 1]
    }
}
if {![llength $marked]} {
    error "no subcircuit matches $patterns"
}
foreach {file content} [list \
        macro.spice [join $lines \n] \
        kit_cells.spice [netlist::kitCells] \
        models.spice [join [netlist::models $process $res $cap 0] \n]] {
    set channel [open [file join $folder $file] w]
    puts $channel $content
    close $channel
}

# ------------------------------------------------------------------ runs
set runs {}
for {set seed $first} {$seed < $first + $seeds} {incr seed} {
    set run seed_$seed
    lappend runs $run
    set runFolder [file join $folder $run]
    file mkdir $runFolder
    set channel [open [file join $runFolder params.spice] w]
    foreach param $params {
        puts $channel ".param $param=0"
    }
    close $channel
    set template [open [file join $here sensitivity.sp]]
    set deck [string map [list \
        ".option seed=1" ".option seed=$seed" \
        @ENABLE@ "{vdd}" \
        @KICK@ ".ic v(xdut.ri)={vdd} v(xdut.rib)={vdd-1.0}" \
        @STOP@ 252n @SAVE@ "" \
        @ROOT@ $root @TEMP@ $temp @VDD@ $vdd @VTUNE@ $vtune @CODE@ $code] \
        [read $template]]
    close $template
    set channel [open [file join $runFolder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    netlist::spiceinit $runFolder
}

set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set channel [open [file join $folder runs.txt] w]
puts $channel [join $runs \n]
close $channel
exec sh -c "cd '$folder' && xargs -P $jobs -I{} sh -c 'cd {} && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1' < runs.txt"

# ------------------------------------------------------------------ measure
# The macro testbench's window, 150 to 250 ns at VDD/2
set table [open [file join $folder results.txt] a]
puts $table "# $blocks at $corner, VTUNE $vtune V, code $code, mismatch in [join $marked {, }]"
puts $table [format "%-10s %10s %9s %9s %10s" run phase_deg dutyI_pct dutyQ_pct freq_mhz]
set phases {}
foreach run $runs {
    set level [expr {$vdd / 2}]
    if {[catch {
        set wave [measure::read_wave [file join $folder $run wave.txt]]
        set phase [measure::phase_error $wave v(i) v(q) 150e-9 250e-9 $level]
        set dutyI [measure::duty $wave v(i) 150e-9 250e-9 $level]
        set dutyQ [measure::duty $wave v(q) 150e-9 250e-9 $level]
        set freq  [expr {[measure::frequency $wave v(i) 150e-9 250e-9 $level] / 1e6}]
    } message]} {
        puts $table [format "%-10s failed: %s" $run [lindex [split $message \n] 0]]
        continue
    }
    lappend phases $phase
    puts $table [format "%-10s %10.3f %9.3f %9.3f %10.3f" $run $phase $dutyI $dutyQ $freq]
}
set count [llength $phases]
if {$count > 1} {
    set mean [expr {[tcl::mathop::+ {*}$phases] / double($count)}]
    set sum 0.0
    foreach phase $phases {
        set sum [expr {$sum + ($phase - $mean) ** 2}]
    }
    puts $table [format "# %d of %d measured, mean %.3f, sigma %.3f degrees" \
        $count [llength $runs] $mean [expr {sqrt($sum / ($count - 1))}]]
}
puts $table ""
close $table

set channel [open [file join $folder results.txt]]
puts -nonewline [read $channel]
close $channel
