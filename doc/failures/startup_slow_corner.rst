Start-up detector silent at the slow corner
===========================================

**Seen.** At ss, 1.62 V and 0 C the bias generator stayed at its degenerate
point: VBN at ground and the replica node RN near 0.84 V.

**Cause.** The detector PMOS senses between RN and VBN. With the loop dead,
RN sags a threshold below VDD as soon as the detector draws current, and the
detector's n-well at VDD added 0.78 V of reverse body bias. Its current into
the 100 kohm pull-down left REL at 0.43 V, below the threshold of the
injecting NMOS.

**Fix.** The detector sits in its own n-well tied to RN, is 40 um wide, and
pulls down through 400 kohm of res_high_po. REL now reaches the injector's
threshold at every corner, and the bias starts at ss.
