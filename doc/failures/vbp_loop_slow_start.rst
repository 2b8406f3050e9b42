VBP loop slow to start
======================

**Seen.** After the VBP loop was compensated, benches that measured 250 ns
after enable read frequencies up to 25 % off (a supply pushing figure of
17 % at tt from ``signoff sim`` on a copy of commit 87a0d19 with a stand-in
buffer among them), and the bias testbench, which then watched only the
replica loop, did not show it.

**Cause.** At enable VG starts at ground and must rise about 0.7 V into its
1.8 pF compensation capacitor, and a weak-inversion amplifier slews at a rate
tied to its gain-bandwidth. The amplifier bias mirrored from VBN is small,
most of all at the slow corner.

**Fix.** The bias testbench waits for both loops (RN and NA each within
10 mV of their final values, and each holding VCTRL within 50 mV). The
start-up detector holds the amplifier boost until the VBP loop holds too
(see the note on the start-up detector). The benches measure from 0.4 us
(macro) or 0.55 us (span and tuning points) after enable.
