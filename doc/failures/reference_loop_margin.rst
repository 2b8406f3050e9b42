Reference loop margin at the top of the tuning range
====================================================

**Seen.** The loop testbench opened each loop with a 1 MH inductor from the
replica node to the amplifier input and drove the input through 1 F, so the
amplifier's gate no longer loaded the replica node. It gave 56.9 and 54.7
degrees for the reference loop at tt and ss (code 0, VTUNE 1.2 V, extracted
core). Measured by double injection, with both sides of the break loaded,
the same loop gave 42.5, 41.3 and 46.9 degrees at tt, ss and ff, and 39.8,
38.0 and 44.7 degrees on the schematic with its wire estimates
(``signoff sim signoff/aveloq.toml loop`` and ``loop_schematic``, commit
929ac83).

**Cause.** NB is the tap of the 177 and 123 kohm divider, and its 72 kohm
works into the amplifier's 16/0.35 gate and the wiring. At tt, code 0 and
VTUNE 1.2 V the loop crossed unity at 18 MHz, where NB lagged NA by 21
degrees and had lost 3 dB against its low-frequency share. The crossover
rises with I1, so VTUNE 1.2 V is the worst point at every corner and code.

**Fix.** A 12 by 12 um MIM from NB (top plate) to NA across the upper
divider resistor, which carries NA's swing to NB past the crossover. NB
then leads NA by 5 degrees at 18.8 MHz. The DC operating point does not
change. On the schematic, 10, 12, 14, 16 and 22 um gave 61.2, 62.2, 62.4,
62.2 and 61.6 degrees at tt, code 0, VTUNE 1.2 V (wire estimates of commit
874b16e). A VGR capacitor of twice the area gave only 54.3 degrees there,
because it lowers the crossover and leaves the lag, and was not kept.

The table below gives the smallest margin of the four loops over codes 0 and
31 and VTUNE 0.8 and 1.2 V, and the reference loop's own margin at VTUNE
1.2 V and codes 0 and 31. The extracted figures come from ``signoff sim
signoff/aveloq.toml loop`` on the drawing of commit e325d29, and the
schematic figures from ``loop_schematic`` with the wire estimates of commit
e325d29. The supply and temperature ends were run with ``--at``.

==========================  ======================  ======================
Condition                   Extracted core, deg     Schematic, deg
                            (smallest; reference)   (smallest; reference)
==========================  ======================  ======================
tt                          62.1; 62.1, 66.3        58.8; 58.8, 63.2
ss                          59.3; 61.0, 63.5        57.9; 57.9, 60.6
ff                          64.4; 64.4, 67.5        61.1; 61.1, 64.3
ss, 85 C                    65.9; 65.9, 71.7        62.9; 62.9, 69.3
ff, 1.98 V, 0 C             61.3; 61.3, 65.2        57.9; 57.9, 61.7
ff, 1.62 V, 85 C            no value; 77.7, 80.2    no value; 75.0, 77.2
==========================  ======================  ======================

At ff, 1.62 V and 85 C the VBP loop at code 31 and VTUNE 1.2 V had a loop
gain of -14 dB and no unity crossing, because the bias amplifiers ran out of
output range there. That fault has its own note (bias amplifiers' output
range). With its fix (commit 7e80d90) the smallest margin there is 71.1
degrees on the extracted core, the reference loop's.

Start-up gets slightly faster. At ss the macro testbench gives 1051.5 ns
against 1074.3 ns at code 0 and VTUNE 0.8 V, 1015.5 against 1039.9 ns at
code 31 and VTUNE 0.8 V, and 810.9 against 830.4 ns at code 16 (``signoff sim
signoff/aveloq.toml macro --corner ss --samples 0``, commits 929ac83 and
3c8e885). The bias testbench on the extracted core settles in 430.8, 615.2
and 296.9 ns at tt, ss and ff, against 439.3, 628.8 and 298.5 ns.
