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

This is the third attempt at the frequency spread, on transistors. The
measured figures are in the results table of the README, which names the
sign-off run that made them. The core (bias generator, ring and drivers) is
drawn, DRC and LVS clean and extracted, and the trim, pushing, loop and
bias testbenches simulate its extraction, while the macro testbench and
loop_schematic keep the schematic with junction areas and estimated wire
capacitance. The output buffers are schematics in every testbench.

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

Each cell (``aveloq_cell``) has an NMOS input pair (four 4.5/0.72 fingers a
side) on an NMOS tail (eight 10/1 fingers) driven by VBN. Each side carries a
diode PMOS (four 0.65/0.15 fingers) and a cross-coupled PMOS (four 5.67/0.15
fingers), both on gates shifted below the output by a 100 kohm res_high_po
and a loop-set current (``aveloq_shift``), a base tuning load (four
1.43/0.15 fingers) on VBP, and five binary weights of the unit slice. A
100 fF MIM capacitor couples the output swing into each shifted gate. Every
well is at VDD.

3.2 Trim
--------

The code scales the load current through the reference mirror on the bias
side and adds load slices in the ring and its replicas. The unit slice
(``aveloq_slice``) is two 0.42/0.84 PMOS on one gate line, which is VBP when
the bit is set and VDD when not, so no switch carries load current. Units,
weights and the mismatch of the 15-to-16 step are in the note Aveloq
frequency trim (sections 2 and 3).

3.3 Bias generator
------------------

``aveloq_bias`` holds four loops, each with an amplifier on low-threshold
PMOS inputs. The reference, shift and VBN loops use five-transistor
amplifiers. Those of the shift and VBN loops have 8/0.7 input pairs, whose
higher threshold lifts their tail node by 0.17 V over the reference
amplifier's 16/0.35 pair, so both input devices stay saturated with VCTRL at
0.42 V (ff, 1.62 V, 85 C, VTUNE 1.2 V). The shift amplifier's mirror copies
a shift sink, so its diode node follows ISN. The VBP loop uses a symmetric amplifier, whose output reaches
within a saturation voltage of VDD, because VGP must rise to 0.81 V there. The reference loop holds
VCTRL on a divider node and sets I1 = (VTUNE - V_OFF) / R1 in an 18 kohm
res_high_po, with V_OFF, about 0.35 V, a fixed share of an NMOS gate
voltage, so it does not follow VDD. A 12 um MIM capacitor across the
divider's upper resistor carries the reference swing to the divider node
past the loop's crossover, which the divider's own pole would otherwise
delay. Arrays of 36 + code units copy I1 into a load replica and, at 0.55 of
that, into a diode replica. The VBP loop holds the load replica at VCTRL,
the shift loop the diode replica (through ISN, the current that sets the
gate shift), and the VBN loop the low level of a replica half-cell. A
start-up senses the reference gate VGR, charges it and turns on every
amplifier tail until the reference carries current, and holds the ring at a
known state until then. EN low stops every current.

Each loop leaves the block at its replica node and returns at the
amplifier input (NB/NBS, DR/DRS, LR/LRS, RN/RNS). The core joins each pair,
and the loop testbench opens them.

3.4 Output buffers
------------------

``aveloq_buffer`` converts a cell's differential output to CMOS through an
NMOS pair, a half-tail conversion and an inverter chain with a weak latch,
and drives 100 fF and the divider's clock buffer. EN low holds the output
low. Its design and block-level results are in ``doc/buffer.txt``.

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

Each locked row has one testbench. The benches feed REF and EN through kit
buffers or 50 ohm with 100 ps edges, VCTRL through a res_high_po and MIM
loop filter returned to VDD, and load I and Q with 100 fF and the divider's
clock buffer (a kit clkbuf_1 on I and an equal dummy on Q). The testbenches
are listed below.

==============  ===========================================================
Bench           Run
==============  ===========================================================
trim            Search on transistors with the RTL in d_cosim behind kit
                cells, the frequency of the chosen code over its last count
                window, then that code at VTUNE 1.1, 1.2, 0.9 and 0.8 V
macro           From the operating point: I/Q phase error, duty and frequency
                over 200 to 300 ns with a settle check; then start-up from EN
                over 1.2 us
pushing         VDD stepped from 1.62 to 1.98 V at VTUNE 1.0 V and the
                corner's code, from the operating point
loop            Return ratio of every bias loop by double injection (a
                series voltage run and a shunt current run), each loop opened
                at the bias generator's ports in a macro of its own with its
                buffers and loads, so that both sides of the break stay
                loaded, at VTUNE 0.8 and 1.2 V and codes 0 and 31
loop_schematic  The loop testbench on the schematic core with its wire
                estimates
bias            Supply, EN and VTUNE ramped from zero in 100 ns, settling of
                every replica node to VCTRL
==============  ===========================================================

Every testbench of ``signoff/aveloq.toml`` simulates transistors of the
kit that share all four nets, model, size and diffusion as one instance
with m and mult set to their count, and writes the slice unit out in place
so that its copies merge (``scripts/reduce.tcl``). The extracted core falls
from 616 to 189 MOSFET instances and the schematic core from 374 to 175,
and a run takes a quarter to about half of its former CPU time (failure
note on the sign-off time). Without mismatch the merge is exact, and the
macro testbench's frequency, phase and duty at tt agree to every printed
digit. With mismatch, mult gives a merged device the kit's spread for that
many devices in parallel, which is the spread of their mean to first order,
so the samples draw other values than before.

Frequency, duty, phase, start-up and settling are measured by the Tcl
library ``scripts/measure.tcl``, described in ``doc/measurement.txt``, whose
tests run with ``make test``.

6. Curves
=========

The two plots below are generated files. ``scripts/plot_curves.py`` made
them from the sign-off run of commit 138b413, whose figures are the README's
results table. The start-up plot comes from the macro testbench on the
schematic with its wire estimates, and the tuning plot from the trim
testbench on the extracted core.

.. figure:: start_up_tt.png

   I and Q after EN rises, tt, code 16, VTUNE = 1.0 V. The pulse on I near
   180 ns comes while the bias generator starts (failure note on the pulse
   on I before the ring starts).

.. figure:: tuning.png

   Frequency at the trimmed code of each corner against VTUNE.

7. Known limitations
====================

The ring swings over only about half of the range that its replicas set,
so mismatch in the cells and the replicas spreads the frequency, the I/Q
phase and the duty cycle far beyond their budgets, so the trim cannot bring
every die within 2 % of 403.5 MHz. At the slow corner and 1.62 V the tuning
curve flattens above VTUNE = 1.1 V, where VCTRL leaves the cell's input pair
and tail little headroom. The figures are in the failure note on the ring's
partial swing, and the open rows in ``signoff/pending``.

At ss with R and C low, 1.62 V and 0 C, the ring stops at code 31 and
VTUNE = 1.2 V.

The trim range sits high. On the schematic with its wire estimates, code
16 gives 442.5 MHz at tt and VTUNE = 1.0 V, and code 0 gives 385.5 MHz at
ff, 1.98 V, 85 C and 385.8 MHz at ff, 1.62 V, 85 C, so at ff and 85 C the
search ends within the first codes. At ff with R and C low and 0 C, code 0
already runs more than 2 % above 403.5 MHz, so no code trims there at
either supply (pending row sweep_span_corners). At ff, 1.62 V and 85 C the
frequency rises 6 to 9 % from VTUNE 1.0 to 1.2 V, against 14 to 20 % from
0.8 to 1.0 V (study runs in the failure note on the tuning range at ff,
1.62 V and 85 C). The trimmed figures on the extracted core are in the
README's results table.

Supply pushing at ff is -1.10 % on the extracted core (pushing testbench,
``signoff sim``), outside the 1 % stretch goal though within the 3 % row.
