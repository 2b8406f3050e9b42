* ==============================================================================
* aveloq_core.spice   Drawn core: bias generator, ring and trim drivers
* ==============================================================================

.include aveloq_bias.spice
.include aveloq_ring.spice

.subckt aveloq_core VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ I IB Q QB VBN ENB

* ------------------------------------------------------------------ trim drivers
* two inverters per bit give both polarities and keep the slice gates off the port
xtb4p TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb4n TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4p  T4  TB4   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4n  T4  TB4   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3p TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb3n TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3p  T3  TB3   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n  T3  TB3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb2p TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb2n TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2p  T2  TB2   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n  T2  TB2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb1p TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb1n TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt1p  T1  TB1   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n  T1  TB1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb0p TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb0n TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt0p  T0  TB0   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0n  T0  TB0   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------ bias and ring
xbias VDD VSS VCTRL EN ENB VBN VBN VBP VG VG VNW REL T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0
+ aveloq_bias
xring VDD VSS VBN VBP VNW REL I IB Q QB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 aveloq_ring

* ------------------------------------------------------------------ wire
* trim and bias lines run the length of the core
cwvbn VBN VSS 10f
cwvbp VBP VSS 10f
cwvg  VG  VSS 2f
cwenb ENB VSS 3f
cwt4  T4  VSS 5f
cwt3  T3  VSS 5f
cwt2  T2  VSS 5f
cwt1  T1  VSS 5f
cwt0  T0  VSS 5f
cwtb4 TB4 VSS 5f
cwtb3 TB3 VSS 5f
cwtb2 TB2 VSS 5f
cwtb1 TB1 VSS 5f
cwtb0 TB0 VSS 5f

.ends aveloq_core
