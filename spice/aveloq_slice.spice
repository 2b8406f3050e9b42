* ==============================================================================
* aveloq_slice.spice   Unit load slice of the delay cell
* ==============================================================================
* One unit of tuning load, about 1/150 of the base load current. Every trim
* weight is built from this unit. GATE is VBP when the slice is on and VDD when
* it is off, so no switch carries load current.

.subckt aveloq_slice VDD OUT GATE

* two 0.42 um devices; the replica half-cell takes one. Separate devices,
* because nf = 2 at this size stalled the transient solver at ss.
xunita  OUT   GATE  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunitb  OUT   GATE  VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends aveloq_slice
