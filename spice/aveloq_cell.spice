* ==============================================================================
* aveloq_cell.spice   Differential delay cell with shifted symmetric load
* ==============================================================================
* OUTP - OUTN follows INP - INN. Each side carries a diode and the
* cross-coupled device on shifted gates (GP, GN), the base tuning load on VBP,
* and five binary trim weights of the unit slice on GT4 to GT0. Every device is
* four fingers of the replica's device, written as four instances, so the
* replicas copy it finger for finger and each finger draws its own mismatch.

.include aveloq_slice.spice
.include aveloq_shift.spice

.subckt aveloq_cell VDD VSS INP INN OUTP OUTN VBN VBP ISN ISP GT4 GT3 GT2 GT1 GT0

* ------------------------------------------------------------------ input pair
* W/L 25 steers the whole tail with a 0.4 V input swing; the gate area is
* most of the ring's node capacitance, so the frequency tracks the oxide
xinp1   OUTN  INP   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xinp2   OUTN  INP   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xinp3   OUTN  INP   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xinp4   OUTN  INP   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xinn1   OUTP  INN   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xinn2   OUTP  INN   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xinn3   OUTP  INN   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xinn4   OUTP  INN   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58

* ------------------------------------------------------------------ tail
* eight 10/1 fingers, long to match, and wide enough that VBN stays 0.18 V
* below the VBN amplifier's tail node where VCTRL is lowest (ff, 1.62 V,
* 85 C, VTUNE 1.2 V, code 31, low level 0.42 V)
xtail1  TAIL  VBNF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail2  TAIL  VBNF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail3  TAIL  VBNF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail4  TAIL  VBNF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail5  TAIL  VBNF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail6  TAIL  VBNF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail7  TAIL  VBNF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xtail8  TAIL  VBNF   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------ cross-coupled pair
* ten times the diode, so it regenerates at the crossing; gates shifted
* with the diodes so both keep one effective threshold
xccp1   OUTP  GN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xccp2   OUTP  GN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xccp3   OUTP  GN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xccp4   OUTP  GN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xccn1   OUTN  GP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xccn2   OUTN  GP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xccn3   OUTN  GP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xccn4   OUTN  GP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92

* ------------------------------------------------------------------ diodes
* 0.55 of the base load current at the swing bottom
xdp1    OUTP  GP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp2    OUTP  GP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp3    OUTP  GP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp4    OUTP  GP    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdn1    OUTN  GN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdn2    OUTN  GN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdn3    OUTN  GN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdn4    OUTN  GN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xshp    VDD   VSS   OUTP  GP    ISNF ISP  aveloq_shift
xshn    VDD   VSS   OUTN  GN    ISNF ISP  aveloq_shift

* ------------------------------------------------------------------ base tuning load
* the rest of the base load current; short, so it adds conductance at the
* swing bottom and the low level settles within a quarter period
xtp1    OUTP  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xtp2    OUTP  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xtp3    OUTP  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xtp4    OUTP  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xtn1    OUTN  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xtn2    OUTN  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xtn3    OUTN  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xtn4    OUTN  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44

* ------------------------------------------------------------------ trim slices, OUTP
xs4p1   VDD   OUTP  GT4  aveloq_slice
xs4p2   VDD   OUTP  GT4  aveloq_slice
xs4p3   VDD   OUTP  GT4  aveloq_slice
xs4p4   VDD   OUTP  GT4  aveloq_slice
xs4p5   VDD   OUTP  GT4  aveloq_slice
xs4p6   VDD   OUTP  GT4  aveloq_slice
xs4p7   VDD   OUTP  GT4  aveloq_slice
xs4p8   VDD   OUTP  GT4  aveloq_slice
xs4p9   VDD   OUTP  GT4  aveloq_slice
xs4p10  VDD   OUTP  GT4  aveloq_slice
xs4p11  VDD   OUTP  GT4  aveloq_slice
xs4p12  VDD   OUTP  GT4  aveloq_slice
xs4p13  VDD   OUTP  GT4  aveloq_slice
xs4p14  VDD   OUTP  GT4  aveloq_slice
xs4p15  VDD   OUTP  GT4  aveloq_slice
xs4p16  VDD   OUTP  GT4  aveloq_slice
xs3p1   VDD   OUTP  GT3  aveloq_slice
xs3p2   VDD   OUTP  GT3  aveloq_slice
xs3p3   VDD   OUTP  GT3  aveloq_slice
xs3p4   VDD   OUTP  GT3  aveloq_slice
xs3p5   VDD   OUTP  GT3  aveloq_slice
xs3p6   VDD   OUTP  GT3  aveloq_slice
xs3p7   VDD   OUTP  GT3  aveloq_slice
xs3p8   VDD   OUTP  GT3  aveloq_slice
xs2p1   VDD   OUTP  GT2  aveloq_slice
xs2p2   VDD   OUTP  GT2  aveloq_slice
xs2p3   VDD   OUTP  GT2  aveloq_slice
xs2p4   VDD   OUTP  GT2  aveloq_slice
xs1p1   VDD   OUTP  GT1  aveloq_slice
xs1p2   VDD   OUTP  GT1  aveloq_slice
xs0p1   VDD   OUTP  GT0  aveloq_slice

* ------------------------------------------------------------------ trim slices, OUTN
xs4n1   VDD   OUTN  GT4  aveloq_slice
xs4n2   VDD   OUTN  GT4  aveloq_slice
xs4n3   VDD   OUTN  GT4  aveloq_slice
xs4n4   VDD   OUTN  GT4  aveloq_slice
xs4n5   VDD   OUTN  GT4  aveloq_slice
xs4n6   VDD   OUTN  GT4  aveloq_slice
xs4n7   VDD   OUTN  GT4  aveloq_slice
xs4n8   VDD   OUTN  GT4  aveloq_slice
xs4n9   VDD   OUTN  GT4  aveloq_slice
xs4n10  VDD   OUTN  GT4  aveloq_slice
xs4n11  VDD   OUTN  GT4  aveloq_slice
xs4n12  VDD   OUTN  GT4  aveloq_slice
xs4n13  VDD   OUTN  GT4  aveloq_slice
xs4n14  VDD   OUTN  GT4  aveloq_slice
xs4n15  VDD   OUTN  GT4  aveloq_slice
xs4n16  VDD   OUTN  GT4  aveloq_slice
xs3n1   VDD   OUTN  GT3  aveloq_slice
xs3n2   VDD   OUTN  GT3  aveloq_slice
xs3n3   VDD   OUTN  GT3  aveloq_slice
xs3n4   VDD   OUTN  GT3  aveloq_slice
xs3n5   VDD   OUTN  GT3  aveloq_slice
xs3n6   VDD   OUTN  GT3  aveloq_slice
xs3n7   VDD   OUTN  GT3  aveloq_slice
xs3n8   VDD   OUTN  GT3  aveloq_slice
xs2n1   VDD   OUTN  GT2  aveloq_slice
xs2n2   VDD   OUTN  GT2  aveloq_slice
xs2n3   VDD   OUTN  GT2  aveloq_slice
xs2n4   VDD   OUTN  GT2  aveloq_slice
xs1n1   VDD   OUTN  GT1  aveloq_slice
xs1n2   VDD   OUTN  GT1  aveloq_slice
xs0n1   VDD   OUTN  GT0  aveloq_slice

* ------------------------------------------------------------------ bias filters
* The tail and sink gates couple the ring's swing back into VBN and ISN. A
* local RC on each line keeps that ripple off the shared lines, where it let
* the ring settle into a slower full-swing mode.
xrfbn   VBN   VBNF  VSS  sky130_fd_pr__res_high_po w=0.35 l=20
xcfbn   VBNF  VSS        sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrfsn   ISN   ISNF  VSS  sky130_fd_pr__res_high_po w=0.35 l=50
xcfsn   ISNF  VSS        sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends aveloq_cell
