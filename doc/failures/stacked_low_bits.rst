Stacked low trim bits made the code non-monotonic
=================================================

**Seen.** With bits 0 and 1 built as four and two slice units in series, the
trim search at the typical corner ended on code 15 at 388 MHz, 3.8 % low.
Scratch runs of the core alone (VCTRL from a 1 kohm source, no buffers, tt)
at codes 14 to 17 gave 307, 300, 351 and 341 MHz, so setting bit 0 lowered
the frequency. The search figure is from the trim testbench run by
``signoff sim`` on a copy of commit 87a0d19 with a stand-in buffer.

**Cause.** A stacked unit adds less conductance than its weight (0.17 and
0.39 of a unit for four and two in series, against 0.25 and 0.5), while
every diode gate in the stack hangs on the output. Four gates add about
4.8 % to the node capacitance for 1.1 % more conductance.

**Fix.** Bits 0 and 1 use only the tuning devices of one and two units, with
the diode gates held at VDD. They give 0.24 and 0.48 of a unit at the typical
corner and load the output with drain junctions only. Codes 12 to 17 then
rise monotonically (374, 397, 408, 424 and 435 MHz at codes 12, 14, 15, 16
and 17 in the same scratch core runs). Because these bits follow the R-referenced tuning
current while the upper bits follow the diode, their weights drift with the
corner.
