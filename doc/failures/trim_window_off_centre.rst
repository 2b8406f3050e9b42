Trim window off centre, duty and slow-corner rows missed after the third attempt
===============================================================================

**Seen.** The CI run of commit 6ca1726 (14.7 kohm reference resistor, first
output buffer) missed five rows that the third attempt had been expected to
meet: lo_typical at tt (+2.99 %, the search ended at code 0 because code 0
already ran at 415.8 MHz), the duty cycle at ff (45.65 %), pushing at ss
(-3.17 %), start-up at ss, VTUNE 0.8 V (no full swing on I or Q), and
tune_high at ff (the trim run ended in an ngspice error, whose cause was
not traced; since the trim bench changed its supplies and step settings the
run at ff completes).

**Cause.** Two faults for the other four. The corner spread had closed, but the whole window sat
about 22 % high, so 403.5 MHz lay below code 0. And at ss and 1.62 V the ring
swings only 0.4 to 0.5 V on each node (see the failure note on the ring's
partial swing), where the first buffer's conversion nodes, fed by 6 uA, never
crossed the threshold of its latch: the outputs stopped at the rails or
toggled only now and then.

**Fix.** The reference resistor went to 21.6 kohm (w=1, l=66), which puts
403.5 MHz near code 11 to 15 at every corner. The buffer's tail was doubled
to four VBN units with two-unit references, and its first inverters were
sized so that their threshold sits mid-swing. In the CI run of commit
b744ecc every one of these rows is met: trim errors of -0.82, +0.83 and
+0.43 %, duty 48.8 to 51.0 %, pushing -1.31 to +0.02 %, start-up at most
911 ns.
