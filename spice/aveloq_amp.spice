* ==============================================================================
* aveloq_amp.spice   Loop amplifiers with PMOS inputs
* ==============================================================================
* OUT rises with INA - INB. The inputs sit at VCTRL, from 0.42 to 1.18 V.
* A five-transistor amplifier holds its inputs equal only while both input
* devices stay saturated: its diode node DA and its output must both sit
* below the tail node, which is one VSG above VCTRL. The three below are
* sized for where their outputs sit: the reference loop's VGR, the shift
* loop's ISN and the VBN loop's VBN.

.subckt aveloq_amp VDD VSS INA INB BIAS OUT

* half the ISP diode's current: about 6 uA at tt and VTUNE = 1.0 V
xtail   TAIL  BIAS  VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* low-threshold PMOS: VCTRL reaches 0.82 V at ss and 1.62 V, where a
* standard pfet_01v8 pair keeps 0.2 uA at most and the loops take microseconds
* to slew, while this pair passes the whole tail; 0.35 um is the device's
* shortest length, for gain; 16 um wide keeps the pair in weak inversion
xina    DA    INA   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xinb    OUT   INB   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* 0.5 um, so the mirror's pole sits above 300 MHz, out of every loop
xmira   DA    DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirb   OUT   DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends aveloq_amp

* ==============================================================================
* Shift loop amplifier
* ==============================================================================
* aveloq_amp with a longer input pair, so that its tail node sits higher,
* and a mirror that copies the shift sinks, so that DA sits near ISN.

.subckt aveloq_amp_shift VDD VSS INA INB BIAS OUT

* half the ISP diode's current: about 6 uA at tt and VTUNE = 1.0 V
xtail   TAIL  BIAS  VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* low-threshold PMOS, 8/0.7: the longer device has a higher threshold,
* which lifts the tail node by 0.17 V over aveloq_amp's pair, so at ff,
* 1.62 V, 85 C and VTUNE 1.2 V (VCTRL 0.42 V) both input devices stay
* saturated; at ss, 0 C, 1.62 V and VTUNE 0.8 V the tail node stays 0.17 V
* below VDD.
xina    DA    INA   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xinb    OUT   INB   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* 2/1, the W/L of a shift sink (4/1) at the ratio of their currents, and
* of its length: DA sits within 0.06 V of ISN at the corners, supplies and
* VTUNEs run, so the mirror's drain voltages stay close, and 0.26 V below
* the tail node at ff, 1.62 V, 85 C and VTUNE 1.2 V.
xmira   DA    DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirb   OUT   DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends aveloq_amp_shift

* ==============================================================================
* VBN loop amplifier
* ==============================================================================
* aveloq_amp with a longer input pair, so that its tail node sits higher.

.subckt aveloq_amp_tail VDD VSS INA INB BIAS OUT

* half the ISP diode's current: about 6 uA at tt and VTUNE = 1.0 V
xtail   TAIL  BIAS  VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* low-threshold PMOS, 8/0.7, as in aveloq_amp_shift: VBN rises to 0.75 V
* at ff, 1.62 V, 85 C, VTUNE 1.2 V and code 31, and the tail node sits
* 0.18 V above it there
xina    DA    INA   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xinb    OUT   INB   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* 0.5 um, so the mirror's pole sits above 300 MHz, out of every loop
xmira   DA    DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirb   OUT   DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends aveloq_amp_tail

* ==============================================================================
* Symmetric amplifier for the VBP loop
* ==============================================================================
* OUT rises with INA - INB, as in aveloq_amp. The input currents return through
* NMOS diodes and reach OUT through mirrors, so OUT can rise to within a
* saturation voltage of VDD. VGP needs up to 0.81 V at ff, 1.62 V and 85 C
* with VTUNE = 1.2 V, where VCTRL is 0.42 V and the five-transistor output
* stops near 0.7 V.

.subckt aveloq_ota VDD VSS INA INB BIAS OUT

xtail   TAIL  BIAS  VDD   VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

xina    DA    INA   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xinb    DB    INB   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* Two units in each diode and one at OUT, so OUT carries half the difference
* current of a tail twice as wide as aveloq_amp's. The loop then crosses
* where it did with aveloq_amp, while the DB and DC nodes carry twice the
* current and keep their poles further out. The ratio is built of equal
* units, because the kit's width dependence would offset a 1/0.5 device
* against a 2/0.5 one by tens of mV.
xmda1   DA    DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmda2   DA    DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoa    OUT   DA    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xmdb1   DB    DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb2   DB    DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmob1   DC    DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmob2   DC    DB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

xmpc1   DC    DC    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc2   DC    DC    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpo    OUT   DC    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends aveloq_ota
