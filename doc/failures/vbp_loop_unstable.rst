VBP reference loop unstable
===========================

**Seen.** The loop testbench (``signoff sim``, tt, on the first bias
generator) found the VBP loop crossing unity gain between 0.7 and 2.5 GHz
with more than 250 degrees of lag.

**Cause.** The amplifier output VG drives only the gates of the reference
NMOS, so the loop had no dominant pole, and the second pole at the
reference node NA (83 kohm) lies near 100 MHz. A Miller capacitor from VG to
NA was tried and dropped, because it forms an inner loop that the opened
outer loop no longer measures.

**Fix.** A 1.8 pF MIM from VG to ground. The phase margin of the VBP loop is
then 53 degrees or more at every corner, code and VTUNE of the replica_pm row
in the loop testbench run by ``signoff sim`` on the circuit of commit
15598c7.
