Bias generator slow to start at the slow corner
===============================================

**Seen.** The bias testbench (``signoff sim signoff/aveloq.toml bias --corner
ss`` at commit 23e81cc) settled in 1220 ns against the 1000 ns limit. VGR, the
reference mirror's gate, rose at about 1.6 V/us for 300 ns before the
reference drew any current, and at VTUNE = 0.8 V the reference had not
settled after 1.4 us.

**Cause.** The loop amplifiers' inputs sit at VCTRL, 0.62 V at ss, 1.62 V and
VTUNE = 1.0 V, and 0.82 V at VTUNE = 0.8 V. A pfet_01v8 input pair (16/0.3)
then has at most 0.8 to 1.0 V of VSG, where the kit gives it 0.3 to 6.6 uA
at 0 C, so each amplifier slews its 1 to 3.5 pF output at that current
whatever its tail carries. The start-up detector, a PMOS between NB and
VCTRL, was just as weak and released early.

**Fix.** The amplifier inputs are pfet_01v8_lvt (16/0.35), which pass 0.2 mA
at VSG = 0.8 V at ss, so the loops slew at the tail current. The start-up
senses VGR itself: a weak PMOS pull-up (off while EN is low) against an NMOS
on VGR raises REL while the reference is dead, and REL charges VGR through a
follower and pulls ISP down so every amplifier tail conducts. The low
threshold lowers the amplifiers' output ceiling to VCTRL plus the pair's
|VT| (about 1.0 V at ss, VTUNE = 1.2 V), where the VBP loop's output VGP
had stood at 1.01 V and the loop had lost its gain, so the VGP device went
from 2/1 to 8/1 (VGP 0.88 V). The bias bench then settled in 467 ns at ss,
and the loop bench gave at least 60 degrees of phase margin at every corner,
VTUNE 0.8 and 1.2 V and codes 0 and 31 (commit 41a4f4e).
