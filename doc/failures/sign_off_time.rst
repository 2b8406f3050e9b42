Sign-off longer than the CI time limit
======================================

**Seen.** The CI run of commit 057fe8d, on a machine with 2 cores, was
stopped at its limit of 7200 s inside ``signoff run signoff/aveloq.toml``.
On 8 shared cores the same sign-off had taken 102.1 minutes and 542
CPU-minutes with three trim runs (CI run of commit 7ea0b91), and the trim
runs at ff, 1.62 V and 85 C added a fourth. The trim runs took 82 to 107
CPU-minutes each on the shared cores (CI runs of commits 7ea0b91 and
97af0ba) and 46 CPU-minutes alone on the machine (commit dda9b0e).

**Cause.** Every Newton iteration evaluates each MOSFET instance, and
that is most of the CPU time. The steps are held to 62.5 ps in the trim
run and to 50 to 100 ps in the macro, pushing and bias runs. The extracted core held 616 MOSFET instances and
the schematic core 374, because every finger and every slice unit is its
own instance. 40 of the extracted ones are dummies with all four terminals
on one net, and most of the rest are copies of one another on the same
nets: 31 slice units on each side of each delay cell, and four or eight
fingers of every ring device.

**Fix.** ``scripts/reduce.tcl`` writes each run's netlist with transistors
that share all four nets, model, size and diffusion as one instance, with m
and mult set to their count, and drops the dummies. The extracted core
falls to 189 MOSFET instances and the schematic core to 175. The command
benches include the merged netlist, and the pushing, loop and bias decks
run through ``benches/deck.tcl`` to get it. At tt the macro testbench's
steady run took 24 s against 106 s, with the same frequency, phase and duty
to every printed digit. A 125 ps step cap in the trim run was tried as
well. It saved a fifth of the CPU and ran 0.30 % slower than 62.5 ps, so it
was not kept.

**Result.** ``.ci/run`` on a fresh clone of commit 138b413, held to 2 cores,
passed in 87.2 minutes and 148.6 CPU-minutes. The trim runs took 20.8 to
27.4 CPU-minutes each (ngspice's analysis time) and picked the codes of the
CI run of commit 97af0ba, with the trimmed error within 0.001 % of it (tt
code 6, +0.436 %). The pushing, loop and bias figures agree with that run
to the three or four digits recorded from it, and start-up on the
schematic moved by 2.5 to 3.6 ns. The mismatch samples draw other values, because a merged
device draws one value for its count. A trim run is still longer than the
15 CPU-minutes planned for one run (pending row trim_cpu).
