* ==============================================================================
* reduce.spice   Parallel transistors for the netlist reducer test
* ==============================================================================

.include reduce_leaf.spice

.subckt pair VDD VSS A B OUT
* three copies, one written with drain and source exchanged
xa1  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xa2  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
+ 
xa3  VSS  A  OUT  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.15 as=0.29 pd=1.3 ps=2.58
* same nets, other diffusion: kept apart
xa4  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1.3 ps=1.3
* other gate, other length, other model
xb1  OUT  B  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xb2  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.15 pd=2.58 ps=1.3
xb3  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
* dummies: all four nets one, and one whose body differs
xd1  VSS  VSS  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=5 pd=2.58 ps=30
xd2  VDD  VDD  VDD  VNW  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* already multiplied, and other elements
xm1  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2
xm2  OUT  A  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2
r1   OUT  VDD  10k
c1   OUT  VSS  1f
xs1  VDD  OUT  A  slice
xs2  VDD  OUT  A  slice
xs3  VDD  OUT  A  slice
xn1  VDD  OUT  A  inner
xn2  VDD  OUT  A  inner
.ends pair

* a second definition, which ngspice ignores
.subckt slice VDD OUT GATE
xunit  OUT  GATE  VDD  VDD  sky130_fd_pr__pfet_01v8 w=9 l=9
.ends slice
