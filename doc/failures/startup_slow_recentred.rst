Start-up at the slow corner after the re-centring
=================================================

**Seen.** After the reference resistor went from 21.6 to 18 kohm and the
wire estimates were set from the extraction, the outputs at ss, code 0 and
VTUNE 0.8 V reached full swing about 1.07 us after EN, against 911 ns
before. In the CI run of commit 55ac2fb, whose start-up run lasted only
1.05 us, the macro testbench gave no value there (``signoff sim
signoff/aveloq.toml macro --corner ss --samples 0 --at code=0 --at
vtune=0.8``).

**Cause.** The ring is released once ISN has settled, and ISN carries the
1.8 pF filter capacitor. At ss and 1.62 V the start-up pull-up (0.42/8)
charges it at about 1 mV/ns, and the larger reference current of the
re-centred core moves ISN's final level further from its starting point.

**Fix.** Not in the netlist yet. A trial with a pull-up of 1.68/8 and a
sense device of 8/1 (from 2/1), with the estimates taken again from its
extraction, reached full swing in 946.9 ns at the same point, which leaves
little margin against 1 us. The start-up run is back at 1.2 us, so the
testbench prints the figure, and the row stands in the pending list.
