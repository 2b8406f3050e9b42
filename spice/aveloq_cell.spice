* ==============================================================================
* aveloq_cell.spice   Differential delay cell with trimmed symmetric load
* ==============================================================================
* OUTP - OUTN follows INP - INN. The swing runs from VDD down to VCTRL, set by
* the replica loop through VBN. Trim bit k is on when Tk is high. The diode
* gates of each bit are switched per side, the tuning gates once per cell.

.include aveloq_slice.spice

.subckt aveloq_cell VDD VSS INP INN OUTP OUTN VBN VBP VNW
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0

* ------------------------------------------------------------------ input pair
* wide and short, so the on device is a switch and the pair steers the whole tail
xinp    OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn    OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------ tail
* long for output resistance; VDS is only VCTRL - 0.1 V at the slow corner
xtail   TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------ negative resistance
* gm must exceed the load conductance at the crossing, where VSG is only 0.5 to
* 0.7 V. The pair sits in its own n-well at VNW, forward-biased about 0.4 V
* below VDD to lower its threshold.
xccp    OUTP OUTN VDD VNW sky130_fd_pr__pfet_01v8 w=14 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xccn    OUTN OUTP VDD VNW sky130_fd_pr__pfet_01v8 w=14 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------ base load
* 11.6 units each, so codes 0 to 31 span 1.67:1 in load conductance
xbdp    OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=4.86 l=0.15
+ ad=1.41 as=1.41 pd=10.3 ps=10.3
xbtp    OUTP VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4.86 l=0.15
+ ad=1.41 as=1.41 pd=10.3 ps=10.3
xbdn    OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=4.86 l=0.15
+ ad=1.41 as=1.41 pd=10.3 ps=10.3
xbtn    OUTN VBP  VDD VDD sky130_fd_pr__pfet_01v8 w=4.86 l=0.15
+ ad=1.41 as=1.41 pd=10.3 ps=10.3

* ------------------------------------------------------------------ trim slices, OUTP side
* bits 0 and 1: the tuning devices of one and two units, with their diodes
* held off, because a stacked diode loads the output with more gate than it
* adds conductance
xs0p1   VDD  VDD  OUTP VDD  GT0 aveloq_slice
xs1p1   VDD  VDD  OUTP VDD  GT1 aveloq_slice
xs1p2   VDD  VDD  OUTP VDD  GT1 aveloq_slice
* bit 2: one unit
xs2p1   VDD  VDD  OUTP GD2P GT2 aveloq_slice
* bit 3: two units
xs3p1   VDD  VDD  OUTP GD3P GT3 aveloq_slice
xs3p2   VDD  VDD  OUTP GD3P GT3 aveloq_slice
* bit 4: four units
xs4p1   VDD  VDD  OUTP GD4P GT4 aveloq_slice
xs4p2   VDD  VDD  OUTP GD4P GT4 aveloq_slice
xs4p3   VDD  VDD  OUTP GD4P GT4 aveloq_slice
xs4p4   VDD  VDD  OUTP GD4P GT4 aveloq_slice

* ------------------------------------------------------------------ trim slices, OUTN side
xs0n1   VDD  VDD  OUTN VDD  GT0 aveloq_slice
xs1n1   VDD  VDD  OUTN VDD  GT1 aveloq_slice
xs1n2   VDD  VDD  OUTN VDD  GT1 aveloq_slice
xs2n1   VDD  VDD  OUTN GD2N GT2 aveloq_slice
xs3n1   VDD  VDD  OUTN GD3N GT3 aveloq_slice
xs3n2   VDD  VDD  OUTN GD3N GT3 aveloq_slice
xs4n1   VDD  VDD  OUTN GD4N GT4 aveloq_slice
xs4n2   VDD  VDD  OUTN GD4N GT4 aveloq_slice
xs4n3   VDD  VDD  OUTN GD4N GT4 aveloq_slice
xs4n4   VDD  VDD  OUTN GD4N GT4 aveloq_slice

* ------------------------------------------------------------------ diode gate switches
* transmission gate to the output when on, pull-up to VDD when off; minimum size
* because they only charge gates
xgd2pn  OUTP T2  GD2P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2pp  OUTP TB2 GD2P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2pu  VDD  T2  GD2P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3pn  OUTP T3  GD3P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3pp  OUTP TB3 GD3P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3pu  VDD  T3  GD3P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4pn  OUTP T4  GD4P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4pp  OUTP TB4 GD4P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4pu  VDD  T4  GD4P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2nn  OUTN T2  GD2N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2np  OUTN TB2 GD2N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2nu  VDD  T2  GD2N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3nn  OUTN T3  GD3N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3np  OUTN TB3 GD3N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3nu  VDD  T3  GD3N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4nn  OUTN T4  GD4N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4np  OUTN TB4 GD4N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4nu  VDD  T4  GD4N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------ tuning gate switches
xgt0n   VBP  T0  GT0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt0p   VBP  TB0 GT0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt0u   VDD  T0  GT0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1n   VBP  T1  GT1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1p   VBP  TB1 GT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1u   VDD  T1  GT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2n   VBP  T2  GT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2p   VBP  TB2 GT2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2u   VDD  T2  GT2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3n   VBP  T3  GT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3p   VBP  TB3 GT3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3u   VDD  T3  GT3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt4n   VBP  T4  GT4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt4p   VBP  TB4 GT4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt4u   VDD  T4  GT4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------ wire
cwop    OUTP VSS 6f
cwon    OUTN VSS 6f
cwtail  TAIL VSS 2f
cwgd2p  GD2P VSS 1f
cwgd3p  GD3P VSS 1f
cwgd4p  GD4P VSS 1f
cwgd2n  GD2N VSS 1f
cwgd3n  GD3N VSS 1f
cwgd4n  GD4N VSS 1f
cwgt0   GT0 VSS 2f
cwgt1   GT1 VSS 2f
cwgt2   GT2 VSS 2f
cwgt3   GT3 VSS 2f
cwgt4   GT4 VSS 2f

.ends aveloq_cell
