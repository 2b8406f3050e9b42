* ==============================================================================
* reduce_leaf.spice   Subcircuits for the netlist reducer test
* ==============================================================================

* only transistors on its ports, so it is written out where it is used
.subckt slice VDD OUT GATE
xunita  OUT  GATE  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunitb  OUT  GATE  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends slice

* an inner net, so it stays a subcircuit
.subckt inner VDD OUT GATE
xup    MID  GATE  VDD  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdown  OUT  GATE  MID  VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends inner
