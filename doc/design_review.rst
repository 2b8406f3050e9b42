=====================
Aveloq design review
=====================

1. Scope
========

The plan was broken by reading and hand calculation before any circuit was
drawn, and a second reading of the plan added two more cases. Each case is
kept below with its severity, the change that answers it, and the test or
run that covers it. The status column describes the first cut on
transistors. A case whose test belongs to later work says so, and its row
stands in ``signoff/pending``.

2. Findings
===========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 18 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - A plain PMOS load at VSG = VTUNE = 1.0 V is only 0.2 to 0.35 V above
       threshold. Its current spreads 5.5:1 from ss 0 C to ff 85 C, so five
       linear bits cannot trim every die to 2 %.
     - Blocks trim at ss and ff
     - Split load: the tuning PMOS takes VBP, which a res_high_po reference
       sets from VTUNE, and the diode keeps a share for the tuning slope.
       Ring nodes are loaded by gate capacitance, not MIM.
     - Rows span_low and span_high at every corner, trim bench at every
       corner
     - Open. See section 3.
   * - 2
     - At VTUNE = 0.8 V and ss 0 C the amplifier pair has no headroom and a
       self-biased tail collapses with the ring current.
     - Blocks start-up and loop stability at the tuning extremes
     - PMOS amplifier pairs in weak inversion, short channel because the
       kit's PMOS threshold rises steeply with length. The amplifier tails
       carry a floor mirrored from the VTUNE/R reference.
     - Row replica_pm at VTUNE 0.8 and 1.2 V, codes 0 and 31, every corner
     - Covered by replica_pm in the sign-off run
   * - 3
     - A series PMOS switch in a slice drops 35 to 50 mV that moves with VDD,
       and stops conducting at the slow corner.
     - Blocks trim at ss and supply pushing
     - Slices are switched at their gates (off means gate to VDD), so no
       switch carries load current.
     - Row pushing at every corner
     - Built as planned
   * - 4
     - The cross-coupled pair loses margin at code 31. A stalled ring reads
       as a slow count, and a start kick decays before the bias is up.
     - Blocks start-up and trim at ss
     - The ring is released by the start-up detector of the bias generator
       only once both bias loops hold. A count below 64 raises ERROR.
     - Span bench (codes 0 and 31), trim bench, stall cases of the logic
       testbench
     - The recorded sweep at VTUNE 0.8 and 1.2 V over the crossings is not
       built yet
   * - 5
     - The search decides on the REF edge that closes the window, 1 to 3
       counts early, and the 202-count target is 0.12 % high.
     - Blocks trim accuracy
     - Decision on the REF edge after the window close. Target compared as
       abs(4 COUNT - 807).
     - Logic testbench: mean count over 16 start phases at 403, 404 and
       405 MHz within 0.25
     - The check that the decision flips within 403.5 +/- 0.1 MHz is not
       built yet
   * - 6
     - After the neighbour step COUNT can belong to another code, a result
       of 31 wraps, a result of 0 uses a count never taken, and COUNT is
       stale after LOAD.
     - Costs test margin
     - Counts are stored per trial, neighbours never wrap, code 0 is counted
       when needed, the chosen code is counted last, and LOAD counts before
       DONE.
     - Logic testbench cases at codes 0, 31 and mid-range, LOAD after DONE,
       START and LOAD during a search
     - Covered by ``make test``
   * - 7
     - The LSB device is narrower than the kit's minimum and its mismatch
       spoils the half-step DNL.
     - Costs trim yield
     - One unit slice at minimum width, parallel units for bits 3 and 4,
       and the tuning devices alone for bits 0 and 1, because stacked units
       made the code non-monotonic. The replica is a full-scale half-cell.
     - Recorded 20-sample DC replica run and trim over 20 samples at tt and
       ss
     - Not built yet
   * - 8
     - The search and the fast corner make the trim run the longest in CI.
     - Costs CI time
     - Search within 13 us, tuning points as short separate runs.
     - CPU time of each bench in the sign-off report
     - A search whose answer is code 0 needs one more trial and takes
       15 us
   * - 9
     - A 20-sample sigma is uncertain by 16 %, and the divider's clock
       buffer draws current that co-simulation hides.
     - Costs margin
     - The divider's clock buffer and its dummy on Q are kit cells at
       transistor level in every bench.
     - Rows iq_phase and idd
     - idd is met. iq_phase is missed by far (section 3), and gating the
       clock buffer after the search is not built yet
   * - 10
     - A mismatch allowance of 1.5 times the nominal step admits a 3.3 %
       step, and a fast die whose target falls mid-step then trims to about
       2.35 % error. The trim runs with mismatch cover tt and ss only.
     - Blocks trim at ff with mismatch
     - Every step must stay at or below 2.6 % with 3-sigma mismatch
       included, about 1.17 times nominal at a 1.6:1 span, checked at ff
       too.
     - Recorded step check over mismatch at tt, ss and ff
     - Not built yet (pending row mismatch_steps)
   * - 11
     - The search starts at code 16, which on a fast die runs far above
       403.5 MHz, so the counter runs faster than a 403.5 MHz clock
       constraint assumes.
     - Blocks the logic at the fast corner
     - The flow must constrain VCO at the highest frequency that any code
       applied by the search or by LOAD can give (from the span runs and
       the crossings, with margin), and VCO/2 at half of it.
     - Row logic_slack
     - Not built yet (pending row vco_clock_constraint)
   * - 12
     - At N0 = 40 the 3-sigma 15-to-16 step is 3.45 % and the trim error
       2.43 %, and an N0 that holds 2.6 % leaves too little range.
     - Blocks lo_trimmed at 3 sigma
     - Product trim: the code scales the reference through 36 + code
       double units on the bias side as well as the load slices, so the
       range is a product of two.
     - Recorded run of every step over 20 mismatch samples at tt, ss and
       ff
     - Not run yet (pending row mismatch_steps)
   * - 13
     - The plan's CPU table summed to 160 CPU-min, with 20 CPU-min trim
       runs.
     - Costs CI time on a 2-core machine
     - Benches run from the operating point with a 1 ns step cap where the
       ring is idle, and the trim run stops at DONE.
     - CPU time of each bench in the sign-off report
     - The trim run is still longer than 15 CPU-min (pending row
       trim_cpu)

3. Repairs after the first cut
==============================

The first cut was reviewed against its own runs. Each fault found there is
listed below with the test, bench change or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - #
     - Fault
     - Covered by
     - Status
   * - 1
     - Junction areas of a wide device copied onto a narrow one
     - scripts/check_netlist.tcl in ``make test`` reads every netlist and
       fails on ad, as, pd or ps that do not follow the device's own width
       and on any m multiplier
     - Built, with the case tests/cases/junctions.spice
   * - 2
     - The phase metric read 0 with Q leading I
     - Signed phase error (Q leading reads near 180 degrees), swapped I and
       Q case in tests/measure.test
     - Built
   * - 3
     - tune_high met on a tuning curve that was not monotonic
     - The trim bench measures VTUNE 0.8, 0.9, 1.0, 1.1 and 1.2 V at the
       read-back code, and a curve that falls anywhere gives neither tune
       row a figure
     - Built
   * - 4
     - Start-up checked only at VTUNE = 1.0 V and code 16
     - Row startup_tuning: full swing on both outputs at VTUNE 0.8 and
       1.2 V and codes 0 and 31 at every corner, and a small-swing mode
       fails it
     - Built, and met at every corner (911 ns at worst, ss, VTUNE 0.8 V,
       in the README's sign-off run)
   * - 5
     - Code 31 measured before it had settled
     - The macro bench runs from the operating point and gives no figure
       unless the two halves of its window agree within 0.02 % in
       frequency and 0.5 degree in phase
     - Built
   * - 6
     - Loop and bias benches not loaded as the product
     - Both benches use the product netlist with kit buffers driving EN
       and TRIM and the LO load on I and Q
     - Built
   * - 7
     - Pushing bench fixed at code 16
     - benches/pushing.sp takes the code from the corner
     - Built
   * - 8
     - No flag when 403.5 MHz lies outside the codes
     - RANGE output, logic testbench cases at both ends
     - Built
   * - 9
     - A search started without a rising edge of START after reset
     - Search only on a rising edge seen after reset, logic testbench case
       with START held through reset
     - Built
   * - 10
     - Duty and phase window overlapped the bias settling at ss
     - Steady run from the operating point with the settle check of
       repair 5
     - Built
   * - 11
     - A planted patch that applied only with fuzz
     - tests/faults/startup_open.patch remade to apply exactly
     - Built
   * - 12
     - Missing wire estimates on I, Q, EN and VCTRL, unexplained bias
       sizes, minimum-length buffer mirrors, documents that disagreed with
       the netlists
     - Wire capacitors on every top-level net, a reason beside each bias
       device
     - Wire estimates, bias reasons and documents built. The buffer's
       mirrors stay at 0.15 um, because longer ones slowed its load nodes
       and raised its mismatch sensitivity (buffer note)
   * - 13
     - RST_N unsynchronised, logic inputs without a kit input cell
     - Reset synchroniser in the RTL, clkbuf_1 input cells in the trim
       bench
     - Built
   * - 14
     - Steps over mismatch not checked
     - Recorded run of every step over 20 mismatch samples at tt, ss and
       ff
     - Not run yet (pending row mismatch_steps)
   * - 15
     - The results table split quoted CSV fields
     - scripts/results_table.tcl parses CSV, with a test
     - Built
   * - 16
     - Search and tuning runs loaded I and Q differently
     - One LO fixture with the divider's clock buffer for both
     - Built
   * - 17
     - README without set-up, run times or exit codes; make pushing ignored
       VDD and TEMP; stubs cited a pending key that did not exist; figures
       without their run
     - README and Makefile, every figure in the datasheet and this table
       names its run
     - Built
   * - 18
     - Duty cycle left 46 to 54 % in 8 of 40 outputs at tt and 20 of 40
       at ss over mismatch
     - The macro bench prints the duty cycle of every mismatch sample
     - Open. In the README's sign-off run 27 of 40 outputs at tt and 23 of
       28 at ss left 46 to 54 %, because the ring's mismatch dominates
       (section 4)

4. Open design issue
====================

The third attempt at the frequency spread takes the load current from a
res_high_po reference, shifts the diode and cross-coupled gates instead of
the well, and trims through the reference mirror as well as the slices. At
a fixed code the nominal frequency now stays within about 2 % over ss, tt
and ff with their resistor corners, so the corner spread of findings 1 and
11 is closed on the nominal circuit. Finding 10 is not: at the crossings of
transistors against passives (doc/records/crossings.txt, run on the larger
shift devices) the frequency at code 16 runs from 316 MHz (ff, R and C high)
to 483 MHz (ss, R and C low), a 1.53:1 spread against a trim range of about
1.4:1. What remains is the ring's
behaviour under mismatch and at the slow corner: the two-cell ring swings
over only about half of the range that its replicas set, so offsets in the
cells and replicas spread the frequency, I/Q phase and duty cycle far
beyond their budgets (in the README's sign-off run, 235 to 493 MHz at
code 16 and a phase sigma of 19.9 degrees over 20 samples at tt). The output
buffer was redesigned so that it resolves the smaller swing at ss and
1.62 V. The failure note on the ring's partial swing gives the figures, and
the cell note the sensitivity of the phase to each device group.

5. Drawn core and simulation cost
=================================

The core was drawn with Magic and is simulated extracted by the trim,
pushing, loop, bias and span testbenches. The macro testbench, which judges
the I/Q phase, duty cycle and start-up, stays on the schematic, whose wire
estimates now come from the extraction. The faults found on the drawn core
and in the cost of the runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - #
     - Fault
     - Covered by
     - Status
   * - 19
     - The extracted ring ran 16 to 17 % slower than its schematic, because
       each ring node carried 67 to 69 fF of wiring against a 29 fF
       estimate
     - Ring-node routing redrawn, reference resistor 18 kohm, estimates set
       from the extraction (failure note on the extracted core); the trim,
       pushing and loop rows run on the extracted core at every corner
     - Built; figures in the README's sign-off run
   * - 20
     - The VBN loop crossed at 118 MHz with 46 degrees on the extracted
       core (tt, code 0, VTUNE 1.2 V)
     - VBN capacitor 20 um; replica_pm on the extracted core and
       replica_pm_schematic on the schematic, and one loop row in the
       core's own configuration of kind analog
     - Built
   * - 21
     - The trim testbench capped its step at 1 ns, which ran 0.48 % slow
       against a reference at 10 ps, trtol 1 and reltol 1e-4 (tt, code 16)
     - Step cap 62.5 ps (0.13 % slow). Device bypass, which saves 40 % of
       the CPU, was rejected, because it put the macro testbench at 247
       instead of 425 MHz
     - Built
   * - 22
     - A trim run costs about 46 CPU-minutes, against 15
     - Start-up runs only where a row judges them; parallel transistors
       merged (row 30); the analysis of the trim run is in the pending list
       (trim_cpu)
     - Open
   * - 23
     - A shifted contact in the drawn core
     - Planted fault tests/faults/shifted_contact.patch, caught by the lvs
       check of the core's configuration
     - Built
   * - 24
     - The planted start-up fault patched only the bias schematic, while the
       bias testbench now simulates the extracted core, so bias_startup
       still passed with the fault in place
     - The patch must also change layout/aveloq_bias.tcl and redraw the
       core
     - Open (pending row aveloq:faults)
   * - 25
     - Start-up at ss, code 0 and VTUNE 0.8 V took about 1.07 us after the
       re-centring
     - Row startup_tuning, start-up run of 1.2 us (start-up failure note
       on the re-centred core)
     - Open (pending row aveloq:spec:startup_tuning)
   * - 26
     - Inductor break unloaded NB: the reference loop read 56.9, not 42.5
       degrees
     - Double injection; MIM across the upper divider resistor; symmetric
       VBP amplifier
     - Built
   * - 27
     - At tt, mismatch samples at code 16 spanned 205 to 471 MHz, past codes 0
       and 31; the ring stops at ss, R and C low, 1.62 V, 0 C, code 31,
       VTUNE 1.2 V
     - Written as failing
     - Open
   * - 28
     - I pulses high once while the bias generator starts: the buffers
       follow EN while the tails, on before the loads, pull I down to IB,
       which REL holds low
     - Datasheet start-up plot; no row (failure note on the pulse on I
       before the ring starts)
     - Open
   * - 29
     - Trim rows ran ff only at 1.98 V; at 1.62 V, 85 C the frequency fell
       above VTUNE = 1.0 V
     - Rows \*_fast_low_supply; failure note on the tuning range at ff,
       1.62 V and 85 C
     - Built
   * - 30
     - CI stopped at its 7200 s limit on 2 cores, because the sign-off
       simulated over 540 CPU-minutes
     - Exactly parallel transistors merged in every testbench (failure note
       on the sign-off time)
     - Built
   * - 31
     - The README and datasheet said that the fast corners trim, but at ff
       with R and C low and 0 C code 0 already runs more than 2 % above
       403.5 MHz at both supplies
     - Pending row sweep_span_corners
     - Open
