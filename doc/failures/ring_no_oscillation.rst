Ring settles at its balance point
=================================

**Seen.** In scratch runs of a two-cell ring with an ideal bias (outside the
project), the ring with the tuning PMOS on VBP as the main load settled at
its balance point at the typical corner, whatever kick it was given. All four outputs sat 0.38 V below VDD.

**Cause.** Saturated, the tuning PMOS behaves as a current source with strong
channel-length modulation. Each side then carries half the tail current only
0.4 V below VDD, where the cross-coupled PMOS pair has VSG = 0.4 V and is
below threshold. Without regeneration at the crossing, two single-pole stages
cannot reach the 90 degrees each that the loop needs.

**Fix.** The diode PMOS takes the larger share of the load, which moves the
crossing down to 0.6 to 0.75 V below VDD, and the cross-coupled pair sits in
its own n-well, forward-biased by a PMOS diode in the bias generator. The
ring then starts at codes 0, 16 and 31 (VTUNE = 1.0 V) and at VTUNE 0.8 and
1.2 V (code 16) at the typical corner, in runs of the core with the bias
generator. The cost is the diode's corner spread, which is open in the design
review (finding 1).
