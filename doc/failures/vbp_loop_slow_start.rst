VBP loop slow to start
======================

**Seen.** After the VBP loop was compensated, benches that measured 250 ns
after enable read frequencies up to 25 % off (a supply pushing figure of
17 % among them), and the bias testbench, which then watched only the
replica loop, did not show it.

**Cause.** At enable VG starts at ground and must rise about 0.7 V into its
compensation capacitor, and a weak-inversion amplifier slews at a rate fixed
by its gain-bandwidth. At the slow corner the amplifier bias mirrored from
VBN is small as well.

**Fix.** The bias testbench now waits for both loops (RN and NA each within
10 mV of their final values, and each holding VCTRL within 50 mV). The VBP
amplifier has the full tail current with a 1.8 pF capacitor, and the
benches measure from 0.4 us (macro) or 0.55 us (span and tuning points)
after enable. The loop settles in about 0.33 us at the typical corner. At the
slow corner it still takes more than 1 us, which stands in the pending
list.
