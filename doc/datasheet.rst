==================
Aveloq datasheet
==================

1. Description
==============

Aveloq is a quadrature ring VCO hard macro for the 402 to 405 MHz MICS band,
on SKY130 at 1.8 V. Two differential delay cells in a loop, the second fed
back crossed, give I and Q a quarter period apart. A replica-bias generator
sets the NMOS tail current so that each cell swings from VDD down to VCTRL,
so the swing equals the tuning voltage VTUNE = VDD - VCTRL. VCTRL comes
through the PLL's loop-filter RC, which is returned to VDD. A 5-bit code
switches binary-weighted slices of the load in the ring and in the replica
alike, and the trim search sets that code per die at VTUNE = 1.0 V.

This is the first cut on transistors. The measured figures are in the
results table of the README, which names the sign-off run that made them.
Every figure there comes from schematics with junction areas and estimated
wire capacitance. Nothing is drawn or extracted yet.

2. Ports
========

The macro's ports are listed below.

=========  =========  ====================================================
Port       Direction  Description
=========  =========  ====================================================
VDD, VSS   supply     1.62 to 1.98 V
VCTRL      input      Control voltage, VTUNE = VDD - VCTRL, 0.8 to 1.2 V
EN         input      High enables the bias, the ring and the buffers
TRIM[4:0]  input      Trim code, 16 out of reset
I, Q       output     CMOS quadrature outputs, 100 fF each
=========  =========  ====================================================

The trim logic's ports are listed in the trim logic description
(``doc/trim_logic.txt``).

3. Circuit
==========

3.1 Delay cell
--------------

Each cell (``aveloq_cell``) has an NMOS input pair (W = 4 um, L = 0.15 um)
on an NMOS tail (W = 8 um, L = 0.5 um) driven by VBN. Each side carries a
diode PMOS and a tuning PMOS whose gate is VBP, both 4.86 um wide, and five
trim slices. A cross-coupled PMOS pair (W = 14 um) gives the negative
resistance that a two-cell ring needs. The pair sits in its own n-well at
VNW, about 0.55 V below VDD at the typical corner, because at the crossing
point of the two outputs its VSG is only 0.6 to 0.75 V. The output nodes are
loaded by gate capacitance only.

3.2 Trim slices
---------------

A slice unit (``aveloq_slice``) is one diode PMOS and one tuning PMOS, each
0.42 um by 0.15 um. Bit 2 is one unit, and bits 3 and 4 are two and four
units in parallel. Bits 1 and 0 use only the tuning devices of two units and
one unit, whose current at the typical corner is 0.48 and 0.24 of a whole
unit, and their diodes are held off. A bit is switched at its gates: when it
is off, its diode gates and tuning gates are pulled to VDD, so no switch
carries load current. The base load is 11.6 units.

3.3 Bias generator
------------------

``aveloq_bias`` holds two loops. A replica half-cell, with its own slices
switched like the ring's, feeds a five-transistor amplifier with a PMOS pair,
which drives VBN until the replica's low level RN equals VCTRL. A second
amplifier holds VTUNE across an 83 kohm res_high_po, so 12 uA at
VTUNE = 1.0 V, and that current is mirrored into the diode that makes VBP.
The amplifier tails are mirrored from VBN and from the VTUNE/R reference. A
PMOS diode biased from the reference makes VNW.

The start-up circuit is one PMOS and one NMOS. The PMOS senses between the
reference node NA and VBN, and conducts only while a loop is dead (NA near
VDD or VBN near ground). The NMOS then pulls the amplifiers' bias node down,
so both amplifiers run at full current until both loops hold. The same
detector node holds the ring's release device, so the ring starts from one
known state once the bias is up. EN low grounds VBN and VG, lifts the
amplifier bias and VBP to VDD, and silences the detector.

Each loop leaves the block at its amplifier (VBN, VG) and returns at the
devices that it drives (VBNR, VGR). The core joins each pair, and the loop
testbench opens them.

3.4 Output buffers
------------------

``aveloq_buffer`` converts a cell's differential output to CMOS through an
NMOS pair, a half-tail conversion and an inverter chain with a weak latch,
and drives 100 fF. EN low holds the output low. Its design and block-level
results are in ``doc/buffer.txt``.

4. Trim search
==============

The search (``rtl/aveloq_trim.sv``) divides I by two, counts VCO/2 over one
1 MHz reference period in an 8-bit saturating counter, and sets the code by
successive approximation from the MSB. A trial whose count is below the
target keeps its bit, and the target is compared as abs(4 COUNT - 807), which
is 403.5 MHz exactly. The result and its upper neighbour are compared from
stored counts, and the chosen code is counted once more, so COUNT always
belongs to CODE. A count below 64 raises ERROR. One search takes 13 us, or
15 us when the answer is code 0. Its timing is in ``doc/trim_logic.txt``.

5. Verification
===============

Each locked row has one testbench. The benches feed REF and EN through
50 ohm with 100 ps edges, VCTRL through a res_high_po and MIM loop filter
returned to VDD, and load I and Q with 100 fF and the divider's clock buffer
(a kit clkbuf_1 on I and an equal dummy on Q). The testbenches are listed
below.

=========  ===========================================================
Bench      Run
=========  ===========================================================
trim       Search on transistors with the RTL in d_cosim behind kit
           cells, the frequency of the chosen code from the waveform,
           then that code at VTUNE 0.8, 1.0 and 1.2 V in 0.4 us runs
macro      Start-up from EN, duty of I and Q and the I/Q phase error at
           code 16, 0.7 us
pushing    VDD stepped from 1.62 to 1.98 V at VTUNE 1.0 V and code 16
span       Code 0, then code 31, at VTUNE 1.0 V
loop       AC return ratio of the VBN and VBP loops, opened at the
           bias generator's ports
bias       Supply, EN and VTUNE ramped from zero in 100 ns, settling of
           RN - VCTRL to 20 mV
=========  ===========================================================

Frequency, duty, phase, start-up and settling are measured by the Tcl
library ``scripts/measure.tcl``, described in ``doc/measurement.txt``, whose
tests run with ``make test``. The bias bench reports the whole record after
the ramp when the loop never settles. That figure is a lower bound, and it
fails the limit.

6. Curves
=========

The two plots below are generated files. ``scripts/plot_curves.py`` made
them from the sign-off run of commit 6347ca0, whose figures are the README's
results table. Both come from schematics.

.. figure:: start_up_tt.png

   I and Q after EN rises, tt, code 16, VTUNE = 1.0 V.

.. figure:: tuning.png

   Frequency at the trimmed code of each corner against VTUNE.

7. Known limitations
====================

The frequency at a fixed code spreads far beyond the 1.6:1 that five bits
can trim, so the search cannot reach 403.5 MHz at the slow and fast corners.
The tuning curve is steep and, at the typical corner, not monotonic: the
trimmed code runs faster at VTUNE = 0.8 V than at 1.0 V. At the slow corner
the ring gives no oscillation within 0.8 us of enable at VTUNE = 0.8 V. These follow from the diode-dominated load
and the forward-biased cross-coupled pair that the two-cell ring needs to
regenerate (section 3 of the design review). The same latch makes the I/Q
phase sensitive to mismatch, so the 20-sample spread of the phase error is
far beyond 5 degrees. The figures and the open rows are in the README and in
``signoff/pending``.
