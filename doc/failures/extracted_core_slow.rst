Extracted core slower than its schematic
========================================

**Seen.** Once the benches ran on the extracted core (commit a3daef1), the
ring at tt and code 16 gave 357.6 MHz at 1.62 V against 427.5 MHz on the
schematic with its wire estimates (``signoff sim signoff/aveloq.toml pushing
--corner tt``), and code 31 at ff gave 409.4 MHz at 1.98 V (``--corner ff
--at code=31``), below the 411.6 MHz that span_high asks for. Each ring node
carried 67 to 69 fF of wiring in the core against an estimate of 29 fF: 28 fF
to VDD, 10 to 12 fF to VSS, 10 to 11 fF to its own cell's shifted gates,
4 fF to its complement and 4 to 9 fF to the bias lines (ISP, ISN, ISNF, VBN
and VBNF).

**Cause.** The ring nodes' wiring accounts for all of the loss. In a copy of
the pushing testbench held at 1.8 V (tt, code 16), the extracted netlist
gave 353.4 MHz, and 446.7 MHz with the ring nodes' capacitors scaled down to
29 fF each, so one fF on a ring node costs about 0.7 % (0.9 % for coupling to
the complement, which swings against it). The wasteful shapes were these:

- The inputs of each cell (QB and Q in cell 1, I and IB in cell 2) dropped
  27 um on metal3 from the input pair through the tail row and the poly
  region to the ring's gap, beside each other and beside the ISP riser.
- Every riser stood at the 0.8 um pitch, so OUTP and OUTN ran beside GN,
  ISNF and their complement's drops.
- The OUTN end of the shift resistor shared a poly-region channel with the
  ISNF track over 28 um (5.5 fF).
- The bottom plate of each shift capacitor (metal3, 63 um2 over the well) was
  on the ring node.

The slice array and the load rows hold 17 and 8 fF of the share to VDD.
Those are the devices' own drain straps and tracks, and they stay.

**Fix.** The delay cell's risers for OUTP, OUTN, INP and INN keep a free
position on each side, the input pair is the bottom row of its region, the
shift resistors lie below the filter resistors, and the ring nodes sit on the
shift capacitors' top plates (commit 57565fd). The ring nodes then carry 59.5
to 62.2 fF in the core, and the ring ran 6.4 % faster (380.4 MHz at tt, code
16, 1.62 V). The remaining gap was closed by the reference resistor, which
went from 21.6 to 18 kohm (w=1, l=55) and puts 403.5 MHz between codes 15 and
16 at tt. The larger reference current lifted the VBN loop's gain step above
the ring's filter corners to a crossing at 118 MHz with 46 degrees (tt, code
0, VTUNE 1.2 V), so the VBN capacitor went from 10 to 20 um. The divider ends
on NB and NA were turned towards the risers, which added 3 degrees to the
reference loop (commit 874b16e). The wire estimates were set to the
extraction (commit 471b180), after which the schematic runs 2.4 % slower than
the extracted core at tt and code 16 (396.8 against 406.8 MHz at 1.8 V). The
extracted netlist with the schematic's junction areas gives 396.1 MHz, so the
rest is the diffusions that the drawing shares. The results on the extracted
core are listed in the layout description, section 7.4.
