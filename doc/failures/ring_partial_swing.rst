Ring runs at half its replica swing, so mismatch and the slow corner break it
==============================================================================

**Seen.** With the reference resistor at 21.6 kohm, the macro bench from the
operating point (steady run of benches/macro.tcl, 150 to 250 ns, no mismatch)
shows the ring nodes RI and RIB swinging over only about half of the range
that the replica loops set:

    Condition                         Replica range (VCTRL to VDD)   Ring nodes RI, RIB
    tt, 1.8 V, 27 C, code 16          0.80 to 1.80 V                 1.07 to 1.54 V
    ss, 1.62 V, 0 C, code 16          0.62 to 1.62 V                 0.88 to 1.38 V
    ss, 1.62 V, 0 C, code 0, VTUNE 0.8 0.82 to 1.62 V                0.97 to 1.43 V

At ss and 1.62 V the output buffer's conversion nodes then reach only 0.95 V,
below the switching point of its latch, so I and Q stop at the rails
(start-up at VTUNE 0.8 V and pushing at ss give no figure). Over 8 mismatch
samples at tt, code 16 (``signoff sim signoff/aveloq.toml macro --corner tt
--samples 8``), the frequency ran from 319 to 477 MHz against 425 MHz
nominal, the I/Q phase error from -65 to +24 degrees and the duty cycle
from 33 to 74 %.

**Cause.** In a two-cell quadrature ring each cell has a quarter period to
switch, which is about one time constant of its load at these currents, so
no node settles to the replica's levels. Every offset in the cell then acts
on a swing of about 0.45 V instead of VTUNE, and offsets in the replica
half-cell move VBN and VBP away from the values that the ring would need.
The frequency follows the current only as its 0.58th power, because the
swing shrinks as the current rises.

**Fix.** The buffer was redesigned (a four-unit tail, two-unit references and
first inverters whose threshold sits mid-swing, without the resistor
feedback of its first try), so it resolves the swing at ss: the start-up at
VTUNE 0.8 V and the pushing bench at ss now give figures within their rows.
The ring itself still runs at partial swing, so its mismatch remains open
(see the failure note on the I/Q phase over mismatch).
