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
     - Not built yet
   * - 11
     - The search starts at code 16, which on a fast die runs far above
       403.5 MHz, so the counter runs faster than a 403.5 MHz clock
       constraint assumes.
     - Blocks the logic at the fast corner
     - The flow must constrain VCO at the highest frequency that any code
       applied by the search or by LOAD can give (from the span runs and
       the crossings, with margin), and VCO/2 at half of it.
     - Row logic_slack
     - Not built yet

3. Open design issue
====================

The first cut follows the plan's split load, but a two-cell ring only
oscillates when the cross-coupled pair regenerates at the crossing point of
the two outputs. With the tuning PMOS on VBP as the main load, the load's
current-source shape puts the crossing only 0.4 V below VDD, where the
cross-coupled pair is below threshold, and the ring does not oscillate. The
first cut therefore gives the diode the larger share and forward-biases the
cross-coupled pair's n-well. The diode's corner spread then returns, so the
frequency at a fixed code spreads far more than 1.6:1 (the README's
results table gives the figures of the sign-off run). The next attempt must take
the frequency-setting current from the res_high_po reference while keeping a
convex load: either an n-well bias loop on the diode loads, or a tail
current set from VTUNE/R with the replica loop adjusting the load. The same
attempt must size the cross-coupled pair and the loads for matching, since
the latch that the ring relies on multiplies their mismatch into I/Q phase
error, and must make the tuning curve monotonic from 0.8 to 1.2 V.
