Bias amplifiers' output range at low supply and high VTUNE
==========================================================

**Seen.** At ff, 1.62 V and 85 C with VTUNE 1.2 V (VCTRL 0.42 V) the loop
testbench gave no value at code 31, because the VBP loop's gain was -14 dB
from 10 kHz up and never crossed unity (``signoff sim signoff/aveloq.toml loop
--corner ff --at vdd=1.62``, and ``loop_schematic`` likewise, commit
e325d29). The operating point there showed the loops out of regulation. The
errors of the replica nodes against VCTRL are listed below, from an
operating point of the schematic macro with the testbench fixture (loop
filter, kit drivers and loads) in ngspice, commit e325d29.

======  ========  ========  ========  ========
Code    NB, mV    DR, mV    LR, mV    RN, mV
======  ========  ========  ========  ========
0       -3.8      +52.8     +13.9     +52.1
31      -3.8      +38.8     -73.2     +114.5
======  ========  ========  ========  ========

At tt, code 31 and VTUNE 1.0 V the same errors stay within 9 mV.

**Cause.** A five-transistor amplifier with a PMOS input pair can raise its
output only to about its tail node less the input device's saturation
voltage, and the tail node sits one VSG above VCTRL. On fast, hot silicon
that VSG is 0.35 to 0.39 V, so with VCTRL at 0.42 V the outputs stop near
0.7 V, while VBN needs up to 0.81 V, VGP 0.81 V and ISN 0.64 V there. The
amplifier's own diode node sits at 0.70 V as well, so both input devices
have 0.02 to 0.16 V across them. A DC sweep of the amplifier alone, biased
as in the macro at that corner, gives a gain of 0.7 to 0.8 for outputs from
0.64 to 0.78 V. The low-threshold pair was chosen for the other end of the
range: at ss, 0 C, 1.62 V and VTUNE 0.8 V the tail device has only 0.34 V
left to VDD.

**Fix (VBP loop).** The VBP loop now uses a symmetric amplifier
(``aveloq_ota``). The pair's currents return through NMOS diodes and reach
the output through an NMOS mirror and an NMOS-PMOS pair of mirrors, so the
output can rise to within a saturation voltage of VDD. The output carries
half of the difference current of a tail twice as wide, built of equal
1/0.5 units, so the loop crosses near its old frequency. The reference,
shift and VBN loops keep the five-transistor amplifier.

The symmetric amplifier was first put in the shift loop as well. Three
sizings were tried there, all at ss, VTUNE 1.2 V and code 31. The shift loop
kept only 47.9 degrees on the extracted core with 1:1 mirrors (4/0.5 NMOS,
2/0.5 PMOS) and 52.1 degrees with 2/0.35 mirrors, because the DB and DC
nodes add two poles to one of the two signal paths. A 1/2 ratio of a 1/0.5
device beside a 2/0.5 one gave 30 mV of offset from the kit's width
dependence. A 1/2 ratio of equal units on the old tail gave 76.9 degrees,
but the bias start-up at ss took 1170.8 ns against 1000, since ISN slewed at
half the current. The ratio of equal units on a tail twice as wide met every
margin (at least 60.6 degrees extracted and 57.8 on the schematic at tt, ss
and ff, and 70.8 and 68.0 at ff, 1.62 V, 85 C), but in the CI run of commit
e489c42 supply pushing on the extracted core went from -1.50, -2.21 and
+0.45 % to -4.44 % at tt and -4.39 % at ff, and at ss the frequency did not
settle within the testbench's 200 ns. With the symmetric amplifier in the
shift loop alone the pushing at tt was -5.6 %, and in the VBP loop alone
-0.20, -0.35 and -0.10 % at tt, ss and ff (``signoff sim
signoff/aveloq.toml pushing``). Mirrors of 1 and 2 um length moved the
figure at ff by less than 0.2 points, so the cause is not the mirrors'
output conductance, and it was not found. The shift loop therefore keeps
its five-transistor amplifier.

With the fix, the errors at ff, 1.62 V, 85 C and VTUNE 1.2 V are as follows
(the same operating point on the schematic with its wire estimates).

======  ========  ========  ========  ========
Code    NB, mV    DR, mV    LR, mV    RN, mV
======  ========  ========  ========  ========
0       -3.8      +52.8     -2.8      +47.5
31      -3.8      +38.8     -6.9      +135.7
======  ========  ========  ========  ========

The loop testbench at that corner now gives at least 71.1 degrees on the
extracted core (``signoff sim`` as above, at codes 0 and 31 and VTUNE 0.8
and 1.2 V).

**Not fixed (shift and VBN loops).** The shift loop's diode replica stays
52.8 mV (code 0) and 38.8 mV (code 31) above VCTRL at this corner, for the
cause given above. The specification names a five-transistor amplifier for
the tail gates, so the VBN loop keeps one, and its replica half-cell sits
47.5 mV (code 0) and 135.7 mV (code 31) above VCTRL. The attempts for the
VBN loop below were run as operating points at ff, 1.62 V, 85 C, VTUNE
1.2 V (RN error at codes 0 and 31). All but the first had symmetric
amplifiers with 1:1 mirrors in the shift and VBP loops.

=====================================================  ==================
Change                                                 RN, mV
=====================================================  ==================
input pair 16/0.5, five-transistor amplifiers in all   +14.5, +55.1
four loops (commit e325d29)
input pair 2/0.35                                      +29.4, +96.5
ring and replica tails 17/0.6 in place of 10/1         -27.8, +41.2
tails 17/0.6 and input pair 2/0.35                     -13.5, +23.6
tails 40/0.5                                           -116.5, -49.2
low-threshold tails, 10/1                              -70.1, +34.2
low-threshold tails, 17/0.6                            -202.6, -100.4
=====================================================  ==================

Stronger tails lower VBN, but the error changes sign rather than shrinking,
because the amplifier's gain stays between 1 and 6 at every output there:
its diode node (0.70 V) and its output both sit within 0.16 V of its tail
node. A five-transistor amplifier on VCTRL cannot hold RN within a few mV at
this corner without a larger tail node voltage, which the slow, cold end
does not leave. The tail changes would also move the ring's node loads and
its frequency centre, so none was kept.

**Later.** The shift and VBN loops were mended with five-transistor
amplifiers of their own and doubled ring tails (failure note on the tuning
range at ff, 1.62 V and 85 C).
