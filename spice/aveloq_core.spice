* ==============================================================================
* aveloq_core.spice   Drawn core: bias generator, ring and trim drivers
* ==============================================================================
* The loop break points (NB/NBS, DR/DRS, LR/LRS, RN/RNS) are ports of the
* drawn core, joined in the macro, so the loop testbench can open each loop.

.include aveloq_bias.spice
.include aveloq_ring.spice

.subckt aveloq_core VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ I IB Q QB VBN ENB NB NBS DR DRS LR LRS RN RNS

* ------------------------------------------------------------------ enable inverter
xeninvp ENB   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xeninvn ENB   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------ trim drivers
* two inverters per bit give both polarities and keep the switch gates off the port
xtb4p   TB4   TRIM4 VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb4n   TB4   TRIM4 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt4p    T4    TB4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4n    T4    TB4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb3p   TB3   TRIM3 VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb3n   TB3   TRIM3 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt3p    T3    TB3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n    T3    TB3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb2p   TB2   TRIM2 VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb2n   TB2   TRIM2 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt2p    T2    TB2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n    T2    TB2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb1p   TB1   TRIM1 VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb1n   TB1   TRIM1 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt1p    T1    TB1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1n    T1    TB1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtb0p   TB0   TRIM0 VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb0n   TB0   TRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xt0p    T0    TB0   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0n    T0    TB0   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------ slice gate switches
* VBP through a transmission gate when the bit is set, VDD when not; each
* line reaches every slice of its bit in both cells and the replica
xgt4n   VBP   T4    GT4   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt4p   VBP   TB4   GT4   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt4u   VDD   T4    GT4   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt3n   VBP   T3    GT3   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt3p   VBP   TB3   GT3   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt3u   VDD   T3    GT3   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt2n   VBP   T2    GT2   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt2p   VBP   TB2   GT2   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt2u   VDD   T2    GT2   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt1n   VBP   T1    GT1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt1p   VBP   TB1   GT1   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt1u   VDD   T1    GT1   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt0n   VBP   T0    GT0   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt0p   VBP   TB0   GT0   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgt0u   VDD   T0    GT0   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------ bias and ring
xbias   VDD VSS VCTRL EN ENB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0
+ GT4 GT3 GT2 GT1 GT0 VBN VBP ISN ISP REL NB NBS DR DRS LR LRS RN RNS aveloq_bias
xring   VDD VSS VBN VBP ISN ISP REL I IB Q QB GT4 GT3 GT2 GT1 GT0 aveloq_ring

.ends aveloq_core
