I/Q phase over mismatch far beyond 5 degrees
============================================

**Seen.** With the ring, shift and buffer sizes of commit 6ca1726 (shift sink
4/1, shift source 6/0.5, the first buffer), the macro testbench at tt,
VTUNE 1.0 V and code 16 over 20 mismatch samples (``signoff sim
signoff/aveloq.toml macro --corner tt --samples 20``) measured 16 samples
with a mean of -4.2 degrees and a sigma of 22.3 degrees. The other four held
one buffered output high. Mismatch switched on block by block
(benches/study/mc_blocks.tcl, 10 seeds each) gave:

    Mismatch in              Measured   Mean (deg)   Sigma (deg)   Frequency (MHz)
    ring cells with shifts   10 of 10   -0.4         10.7          510 to 542
    bias generator           10 of 10    0.0          0.07         407 to 593
    output buffers            9 of 10   -9.1         27.0          521

**Cause.** A current error in one cell changes the shape of its output edges,
and the following cell, which switches only once its input pair overcomes its
own cross-coupled pair, turns that into a duty error of the other output;
half of it appears as phase on rising edges. The shift sinks and sources
carry most of it, because a sink offset moves the shifted gate by eight
times itself: of the 12.8 degrees that the cell's sensitivity table
projects, they give 8.0 and 8.6. The first buffer's latch added the largest
share of the testbench's spread.

**Attempts.** The buffer was redesigned for the smaller swing (its note gives
its mismatch runs: 10.7 degrees over 20 seeds at tt for the two buffers,
every seed toggling). The shift sink and source were then given four times
their area (8/2 and 12/1, in the replicas too), which the table projects to
cut the cells' share from 12.8 to about 7.9 degrees. On transistors
(``signoff sim signoff/aveloq.toml trim``, ``macro --samples 0``,
``pushing loop bias`` at ss, tt and ff, commit 4e90cff) the trim still met
its rows (code 14 at -0.30 % at tt, 16 at +0.49 % at ss, 18 at +0.12 % at
ff), but after the supply step of the pushing bench the frequency still
drifted by 0.025 % at 470 ns at every corner, and at ff, code 0 and
VTUNE 1.2 V the loop bench found no unity crossing of the shift loop. Both
rows had been met, so the change was withdrawn. A study copy with sixteen
times the shift area and four times the area of the diodes and tuning loads
reached 4.7 degrees over 10 seeds for the cells, still above the 1.0 degree
budget, and ran at 656 to 699 MHz.

**Next.** The shift voltage itself, or the cells' sensitivity to it, must
come down, so that larger shift devices are not needed, and the diodes and
tuning loads must be enlarged together with their replicas, with the shift
loop's compensation rechecked at every corner.
