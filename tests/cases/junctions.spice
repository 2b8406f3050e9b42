* ==============================================================================
* junctions.spice   Known-answer netlist for check_netlist.tcl
* ==============================================================================
* Synthetic and written by hand for tests/netlist.test. It is never
* simulated. Devices named good must pass and every other one must fail.

.subckt unit A B
xdev    A B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends unit

.subckt junctions D G S B

* ------------------------------------------------------------------ good
* one finger, continued after a comment line
xgood1  D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15
* areas follow the width
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* upper case, spaces around the signs and an inline comment
XGOOD2  D G S B SKY130_FD_PR__PFET_01V8 W = 0.42 L=0.15 AD=0.12 AS=0.12 PD=1.42 PS=1.42 $ rounded
* two fingers of 2 um, drain on the inner strip
xgood3  D G S B sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* three fingers of 1 um, two strips each
xgood4  D G S B sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
* four fingers of 1 um, drain on two strips and source on three
xgood5  D G S B sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* ad 1.7% high, inside the tolerance
xgood6  D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.295 as=0.29 pd=2.58 ps=2.58
* a kit device may carry m
xgood7  D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* other MOSFET flavours are held to the same rule
xgood8  D G S B sky130_fd_pr__pfet_01v8_hvt w=1 nf=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a project subcircuit without a multiplier, and a kit resistor
xgood9  D G unit
xgood10 D S B sky130_fd_pr__res_high_po w=0.35 l=10

* ------------------------------------------------------------------ bad
* areas of a 40 um device on a 14 um one
xwide   D G S B sky130_fd_pr__pfet_01v8 w=14 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
* ad 3.4% high
xhigh   D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.29 pd=2.58 ps=2.58
* no junctions at all
xbare   D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
* no length and no ps
xshort  D G S B sky130_fd_pr__pfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58
* single-finger values on two fingers
xsplit  D G S B sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* width from a parameter, which the check cannot evaluate
xparam  D G S B sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half a finger
xhalf   D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* multipliers on a project subcircuit
xcopy1  D G unit m=2
xcopy2  D G unit MULT=4

.ends junctions
