Well-bias shape loop left the spread beyond the trim range
==========================================================

**Seen.** The second attempt at the frequency spread held the load current
with the VBP loop and the load shape with a VNW body-bias loop on a diode
replica, every load PMOS in the one well. The study deck with ideal loops
(``JOBS=7 tclsh benches/study/study.tcl well sweep`` and ``... well locked``,
benches/study at commit 0e341b2) gave, over ss, tt and ff, R high and low,
0 and 85 C and VTUNE 0.8, 1.0 and 1.2 V:

    Figure                                    Sweep (72 runs)    Locked corners (27 runs)
    Frequency spread, code 0, VTUNE 1.0 V     2.70 : 1           1.42 : 1
    Frequency spread, code 31, VTUNE 1.0 V    2.82 : 1           1.45 : 1
    Runs without oscillation                  16                 6

With N1 = 60 and N0 = 150 the trim range is 1.83 : 1, short of 1.05 times
the spread.

**Cause.** The shape loop can only strengthen the PMOS, through forward bias
of the well. At ss, 0 C and VTUNE 0.8 V the diode needs 40 to 80 times the
strength it has at ff, 85 C, and VNW sat at its clamp (1.02 V at ss, 0.6 V
below VDD) in every failing run. The diode share then fell to 0.16 to 0.25,
below the share at which the cross-coupled pair still lets the ring
oscillate, and at the hot corners the same loop swung the other way. Nothing
short of a forward bias well beyond 0.4 V closes the gap.

**Fix.** The third attempt shifts the gates instead of the well: the diode
and the cross-coupled PMOS take their gates from a node a controlled drop
below their own output (a res_high_po resistor carrying a loop-set current),
so the diode's strength is set by a voltage the loop can move both ways,
and every well stays at VDD. The same study in shift mode gave spreads of
1.31 and 1.55 and 5 runs without oscillation at a diode share of 0.6, and
after the retune to a share of 0.55 none of 45 tuning runs stalled. The
trim design note gives the figures of the transistor circuit.
