Tuning range lost at ff, 1.62 V and 85 C above VTUNE = 1.0 V
==============================================================

**Seen.** At ff with R and C low, 1.62 V and 85 C, on the extracted core
of commit c62610c, the frequency at the trimmed code peaked near VTUNE =
1.1 V and fell above it, so the VCO gain turned negative there. The trim
and tuning rows ran only at tt, at ss with 1.62 V and 0 C and at ff with
1.98 V and 85 C, so no row saw it; the loop testbench, which did run there,
judges stability only. The rows lo_trimmed_fast_low_supply,
tune_low_fast_low_supply and tune_high_fast_low_supply now run the trim
testbench at ff, 1.62 V and 85 C. On the unchanged circuit (``signoff sim
signoff/aveloq.toml trim --corner ff --at vdd=1.62 --at temp=85``, commit
c62610c with the new rows) the search picked code 10, 404.46 MHz
(+0.24 %), and the tuning points gave 353.15, 380.84, 404.46, 418.20 and
389.14 MHz at VTUNE 0.8, 0.9, 1.0, 1.1 and 1.2 V. The testbench prints
neither tune_lo_mhz nor tune_hi_mhz for a curve that falls, so both tuning
rows failed there.

**Cause.** VCTRL is lowest at this corner: 0.42 V at VTUNE = 1.2 V. The
operating point of the schematic macro with its wire estimates (code 10,
VTUNE 1.2 V) showed three faults, in mV:

==========================  ========  =========================
Node                        Value     Against
==========================  ========  =========================
DR (diode replica)          467.9     VCTRL 420.0
RN (replica half-cell)      497.9     VCTRL 420.0
VBN                         757.6     its amplifier's tail 785.9
Shift amplifier DA          697.7     its amplifier's tail 747.1
==========================  ========  =========================

- The five-transistor amplifiers of the shift and VBN loops sit one VSG of
  their low-threshold pair above VCTRL, about 0.37 V on fast, hot silicon.
  Their 1/0.5 mirror diode DA sat at 0.70 V, so the DA side of each pair had
  only 0.05 to 0.09 V across it and left saturation.
- VBN had to rise within 28 mV of the VBN amplifier's tail node, because
  four 10/1 tail fingers need 0.3 V of overdrive there and the ring's low
  level leaves the tail little drain voltage.
- So the diode's gate shift and the tail current stopped following VTUNE,
  and the swing and the frequency with them.

**Fix.**

- The shift and VBN loops get amplifiers of their own (``aveloq_amp_shift``,
  ``aveloq_amp_tail``). Both keep the five-transistor form. Their input
  pairs are 8/0.7 in place of 16/0.35, with the same gate area: the longer
  low-threshold device has a higher threshold, which lifts the tail node by
  0.17 V.
- The shift amplifier's mirror is 2/1, the W/L of a shift sink at the ratio
  of their currents and of its length, so DA follows ISN at the corners
  run.
- The ring and replica tails have twice the fingers (eight and four of
  10/1), so VBN needs 0.06 V less.
- The buffers' VBN units are 2/0.5 in place of 1/0.5, so their current
  follows the lower VBN.

Study runs of the schematic with its wire estimates (ngspice operating point
and a 400 ns transient from it at each VTUNE, ff, 1.62 V, 85 C, R and C low)
give these replica errors at VTUNE = 1.2 V, and the frequency of I:

======  ========  ========  ==============================
Code    DR, mV    RN, mV    MHz at VTUNE 0.8 / 1.0 / 1.2 V
======  ========  ========  ==============================
0       +3.6      -1.7      322.5 / 385.8 / 409.3
10      +2.5      +0.5      368.2 / 432.2 / 464.4
31      +0.8      +5.9      484.9 / 550.3 / 596.9
======  ========  ========  ==============================

The old circuit gave +47.4 and +77.9 mV at code 10 in the same study.

The fix makes the ring faster at a given current, mostly through the shift
loop, whose old offset held DR about 4 mV above VCTRL at tt. In the same
study, code 16 at tt and VTUNE 1.0 V gives 442.5 MHz against 407.6 MHz
before, and code 0 at ff, 1.98 V, 85 C gives 385.5 MHz, 2.5 % below the
span_low limit. The trim range therefore sits higher (datasheet section 7).

``signoff sim`` on the extracted core gave these figures for the fixed
circuit: every loop at least 60.7 degrees at tt, ss and ff (codes 0 and 31,
VTUNE 0.8 and 1.2 V), 65.7 at ss with 85 C, 61.2 at ff with 1.98 V and
0 C, and 70.9 at ff with 1.62 V and 85 C; supply pushing -0.41, -0.23 and -1.10 % at tt, ss and ff, so the
stretch row (1 %) now misses at ff, where it gave -0.10 % before; bias
start-up 482.4 ns at ss. The macro testbench on the schematic gave a
start-up of 1084.3 ns at ss, code 0 and VTUNE 0.8 V, against 1045.5 ns
before.

**Trials not kept.** Each was judged on the frequency of I from the same
study runs, and the start-up and loop testbenches where named.

- A 4/0.5 mirror in all three five-transistor amplifiers: the reference
  loop's output VGR then sat above its mirror diode and NB fell 50 mV off
  VCTRL. The reference amplifier keeps the 1/0.5 mirror.
- A 3/0.5 mirror in the shift amplifier with the 16/0.35 pair: DR within
  8 mV at codes 0 and 10 but 13 mV below VCTRL at code 31. With it, and a
  2/0.35 pair in the VBN amplifier, the pushing testbench at tt gave
  -1.05 % on the extracted core (``signoff sim`` pushing), against -0.20 %
  before. In the study (tt, code 16, VTUNE 1.0 V), that mirror alone moved
  the frequency by -1.6 % from 1.62 to 1.98 V, and the present circuit
  moves it by -0.2 %: with the 3/0.5 diode
  the mirror's drain voltages differ by 40 mV, and the offset they cause
  moves with VCTRL.
- A narrower 2/0.35 pair in the VBN amplifier: its tail node rose by only
  0.09 V, and RN stayed 31 mV above VCTRL at code 31.
- The same shift amplifier with a 16/0.5 tail, to slew ISN faster at
  start-up: start-up at ss, code 0 and VTUNE 0.8 V fell to 765 ns, but the
  shift loop on the extracted core crossed at 49 MHz with 40.5 degrees
  (tt, code 31, VTUNE 1.2 V).
- A longer reference resistor (64 and 68 um in place of 55 um), to bring the
  frequency at code 16 and tt back to that of the old circuit. The lower
  current narrowed the ring's swing at ss, 0 C and 1.62 V: at code 0 and
  VTUNE 0.8 V the output buffer no longer resolved it, and at code 16 the
  frequency rose only 5 % from VTUNE 1.0 to 1.2 V, against 12 % before.

**Result.** The trim testbench on the extracted core of the present circuit at
ff, 1.62 V and 85 C (``signoff sim`` as above) picked code 2, 406.34 MHz
(+0.70 %), and the tuning points gave 341.45, 375.60, 406.34, 431.49 and
434.55 MHz at VTUNE 0.8, 0.9, 1.0, 1.1 and 1.2 V, so the three rows are
met there. The curve still flattens above 1.1 V, and the search ends two
codes above the bottom of the range. The README's results table gives every
corner.
