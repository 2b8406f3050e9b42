Bias amplifiers' output range at low supply and high VTUNE
==========================================================

**Seen.** At ff, 1.62 V and 85 C with VTUNE 1.2 V (VCTRL 0.42 V) the loop
testbench gives no value at code 31, because the VBP loop's gain is -14 dB
from 10 kHz up and never crosses unity (``signoff sim signoff/aveloq.toml loop
--corner ff --at vdd=1.62``, and ``loop_schematic`` likewise, commit
e325d29). The operating point there shows the loops out of regulation. The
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
0.7 V, while VBN needs 0.74 to 0.79 V, VGP 0.69 to 0.73 V and ISN 0.61 to
0.65 V there. The shift and VBN amplifiers' input devices run with 50 to 75
mV across them. The low-threshold pair was chosen for the other end of the
range: at ss, 0 C, 1.62 V and VTUNE 0.8 V the tail device has only 0.34 V
left to VDD.

**Fix.** Not made. A trial with the input pair 0.5 um long (from 0.35 um)
raised its VSG by 55 to 110 mV and cut the errors at code 0 to 15 mV, but at
code 31 they stayed at -44 mV (LR) and +55 mV (RN), and the tail device's
room at ss, 0 C, 1.62 V and VTUNE 0.8 V fell to 0.24 V. A wider VBP driver
(up to 32/1) moved VGP down by 60 mV and did not bring LR to VCTRL, since the
shift and VBN loops stay out of regulation. A fix needs more output range
for the amplifiers or lower gate voltages on the devices that they drive,
the ring's tails among them.
