One pulse on I before the ring starts
=====================================

**Seen.** After EN rises, I goes high once, from 176.8 to 212.6 ns, and
then stays low until the ring starts at about 565 ns (tt, code 16, VTUNE
1.0 V, schematic with its wire estimates). The figures come from the macro
testbench's start-up deck of the CI run of commit 7ea0b91, run again alone
with the internal nodes saved. The datasheet's start-up plot shows the
pulse, and the plot of commit b744ecc showed it too, about 60 ns after EN.

**Cause.** While the bias generator starts, REL is high and holds IB low,
so that the ring starts from a known state. VBN rises before the VBP loop
pulls VBP down (VBP is still 1.79 V at 180 ns), so the tails conduct while
the loads are off, and I falls with IB: at 179.9 ns I and IB are at 0.070
and 0.064 V. The output buffer is enabled by EN alone, so it resolves that
6 mV difference and drives I high, until REL falls and both nodes rise.

**Fix (not made).** Hold the output buffers low until the bias generator
releases the ring, for example by enabling them from EN and the inverse of
REL. That adds a port to the core and the buffer, and a drawn gate, which
lies outside the work on the reference loop in which the pulse was seen.
No row of the specification limits the output before the ring starts: the
start-up row measures the time to a sustained swing. Whether the pulse can
fall into a count window of the trim search was not checked.
