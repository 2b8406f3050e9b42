* ==============================================================================
* aveloq_slice.spice   Unit load slice of the delay cell
* ==============================================================================
* One unit of tuning load. The base tuning load and every trim weight are built
* from this unit, so their ratio holds at every corner. GATE is VBP when the
* slice is on and VDD when it is off, so no switch carries load current.

.subckt aveloq_slice VDD OUT GATE

* 0.84/0.84 carries about 1 uA at tt, 1/150 of the base load
xunit   OUT  GATE VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.84
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends aveloq_slice
