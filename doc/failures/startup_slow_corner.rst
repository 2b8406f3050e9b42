Start-up detector silent at the slow corner
===========================================

**Seen.** At ss, 1.62 V and 0 C the bias generator stayed at its degenerate
point: VBN at ground and the replica node RN near 0.84 V. Later, with the
replica loop running, the VBP loop still stayed dead for more than 2 us.

**Cause.** The detector PMOS first sensed between RN and VBN. With the loop
dead, RN sags a threshold below VDD as soon as the detector draws current,
and the detector's n-well at VDD added 0.78 V of reverse body bias, so REL
stayed below the threshold of the injecting NMOS. Widening the detector
helped the replica loop, but REL then fell as soon as that loop held, while
the VBP amplifier, biased from VBN, was still far too weak to slew VG.

**Fix.** The detector senses between the reference node NA and VBN. NA is fed
from VDD through the 83 kohm reference and sits at VDD while the VBP loop is
dead, so REL stays high, and the amplifiers stay boosted, until both loops
hold. The detector is 1 um wide in its own n-well at NA (a wider one loaded
NA and cost 20 degrees of phase margin) and pulls down through 1 Mohm of
res_high_po. The bias testbench, run by ``signoff sim`` on the circuit of
commit 15598c7, then settles in 43, 416 and 15 ns at tt, ss and ff.
