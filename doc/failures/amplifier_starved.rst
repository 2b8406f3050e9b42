Bias amplifiers starved at start-up
===================================

**Seen.** In scratch runs of the core (tt), the replica loop took more than
300 ns to lift VBN off ground, and the ring, released early, stayed at its
balance point.

**Cause.** The amplifier pairs, tails and bias diode were drawn with
L = 0.5 and 1 um PMOS. The kit's PMOS threshold rises steeply above
L = 0.15 um (1.5 uA/um at L = 0.25 um against 12.6 uA/um at L = 0.15 um, both
at VSG = 0.9 V), so the amplifiers ran on a few hundred nanoamperes.

**Fix.** Every PMOS in the bias generator is 0.15 um long, with width for
matching. The bias now settles in under 100 ns at the typical corner.
