Duty loop in the output buffers
===============================

**Tried.** Each output buffer got a loop that holds OUT at 50 % duty, so
that a duty error from the ring or from the buffer's own offsets no longer
moves the rising edge. Two unloaded inverters copy OUT and drive a pair of
pfet switches. A pump current of two VBN units charges the node CTRL while
OUT is low and is mirrored (nfet, 2/4) out of CTRL while OUT is high, onto a
160 fF MIM capacitor. CTRL drives the gate of one of the two references that
pull CONVN down, in series with a limit of two VBN units, so the correction
stays within one VBN unit each way and a static input still decides the
output at the operating point. A first version without the limit had no
operating point at ss (gmin and source stepping failed). A second version,
the loop without filter below, fed the reference from CTRL directly. The
version of commit 5f26f1d adds a 37 kohm and 50 fF filter between CTRL and
the reference, because the pump ripple (about 20 mV each half period) moved
the output edges by up to 0.5 degree between windows at code 31.

**Seen.** The pulse centres set the floor. The phase between the centres of
the high pulses of I and Q is what a perfect duty correction leaves, and
``tclsh benches/study/edge_centre.tcl`` gives it from the runs of the macro
testbench. The following table lists the phase error over the 20 mismatch
samples at VTUNE 1.0 V and code 16 (17 at ss, see below). The phase of a
sample that the testbench rejected as not settled is included, taken from
its own waveform.

   Buffer                        Corner  Rising edges      Centres           Duty (%)
                                         mean, sigma (deg) mean, sigma (deg)
   open loop (commit 84c12d5)    tt      1.96, 19.91       -0.28, 6.26       24.1 to 63.1
   loop without filter           tt      1.29, 6.78        1.43, 6.69        47.8 to 51.2
   loop with filter (5f26f1d)    tt      1.36, 7.65        0.43, 6.47        44.8 to 51.4
   loop without filter           ss      -0.72, 9.79       -0.25, 9.42       47.8 to 53.3

At ss, 3 of the 20 samples still gave no phase. In sample 4, I stayed low,
and in samples 9 and 14, Q rose on only a third of the cycles. In the CI run
of commit b744ecc, 6 of 20 samples of the open-loop buffer held an output
still. The loop moved the sigma of the rising-edge phase to that of the
centres, as planned, but the centres alone give a mean plus three sigma of
about 20 degrees at tt, four times the specification's limit of 5 degrees.

The loops also upset the testbench's settle check. The loop without filter
left 2 of 20 samples and code 31 not settled at tt, and 3 of 20 at ss. The
loop with filter settled at code 31 but left 4 of 20 samples not settled at
tt, and at ff the nominal run (code 16) moved from 0.910 to 0.384 degree
between the two halves of the window, so the duty and startup rows lost
their ff values. In study decks run directly in ngspice at ff (the first two
versions, not kept), the phase over 25 ns windows wandered by 1.5 degrees with
a period of 100 to 200 ns. It settled when both buffer inputs were fed
through ideal followers of the ring nodes, when only the I loop was closed,
and when CTRL was frozen at its average.

The nominal figures of the loops were as follows. The open-loop figures at
tt come from the same testbench, and those at ss from the README results of
commit b744ecc (note 1).

   Figure                   tt open   tt loop   ss loop (1)  ff loop
   Duty, I and Q (%)        49.14     50.00     51.47        not settled
                            49.18     50.14     51.53
   Phase error (deg)        0.06      0.22      0.04         0.910, 0.384
   Frequency (MHz)          425.12    425.17    421.29       409.8
   Supply (mA)              0.928     0.960     0.879        none
   Start-up (ns)            464       471       383          not run
   Start-up, tuning (ns)    359-657   192-654   307-902      119-189

(1) Loop without filter. The open-loop buffer gave 651.9 ns and 479.6 to
911 ns of start-up at ss.

In a testbench of one buffer driven by one period of the ring waveform, a
20 mV step of input offset moved the duty by 2.6, 4.7 and 1.7 % at tt, ss
and ff. The loop with filter brought it back within 0.1 % in 31, 60 and
37 ns, with an undershoot of 2, 16 and 0 % of the step (about 50 degrees of
phase margin at ss), and left 0.11 to 0.16 % of it. With EN low for 50 ns
and high again, the output restarted at once at ff and after 70 ns at ss,
since CTRL is cleared to ground while EN is low.

The runs were ``signoff sim signoff/aveloq.toml macro --corner tt`` (open
loop 46.0 CPU-minutes, loop without filter 45.9, loop with filter 40.9),
``--corner ss`` (loop without filter, 35.0) and ``--corner ff --samples 0``
(loop with filter, 21.0). The open loop at ss was not rerun.

**Cause.** A duty error in one ring cell shifts the rising and falling
edges of the next cell in opposite directions, and the loop removes that
part. What remains is a shift of both edges together, from the crossings of
the ring cells and from the delay of the buffers (about a third of a period)
and its mismatch, and no duty loop can see it. The loop also changes how
CONVN slews in every cycle, which kicks back through the input pair into
the ring. With both loops closed, each buffer's correction moves the other
buffer's input, and the two loops drift against each other over the ring's
slower settling.

**Next.** A loop does not reach the row. The delay of the buffers and its
mismatch, and the crossing error of the ring cells, must come down first.
A duty loop would then need a correction point that does not kick back into
the ring, such as a second gain stage behind the conversion nodes, with its
start state set near balance so that a slower loop still settles before the
measurement window.
