* ==============================================================================
* aveloq_buffer.spice   Differential-to-CMOS quadrature output buffer
* ==============================================================================

.subckt aveloq_buffer VDD VSS INP INN VBN EN ENB OUT

* ------------------------------------------------------------------------------
* Tail bias and enable
* ------------------------------------------------------------------------------
* VBN passes through a transmission gate, so that one of the two devices
* conducts at every corner and supply whatever level VBN sits at.
* The bias generator holds VBN near 0.71 V at tt and VTUNE 1.0 V, where one
* 2/0.5 unit carries only 4.7 uA. The tail therefore takes four units. With
* two, the conversion nodes were too slow against their own mismatch, and
* some samples stopped toggling. The four units have a fifth of the W/L of a
* ring cell's tail, so the buffer's tail follows the ring's.
XPASS_N   BIAS  EN    VBN   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ no DC current, minimum
XPASS_P   BIAS  ENB   VBN   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ no DC current, minimum
XGROUND   BIAS  ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ only discharges gates
XTAIL1    TAIL  BIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ VBN unit, four give 19 uA at tt
XTAIL2    TAIL  BIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ VBN unit, four give 19 uA at tt
XTAIL3    TAIL  BIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ VBN unit, four give 19 uA at tt
XTAIL4    TAIL  BIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ VBN unit, four give 19 uA at tt

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
XINP      LOADP INP   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.25 ad=0.377 as=0.377 pd=3.18  ps=3.18  $ as much gate as the ring node allows
XINN      LOADN INN   TAIL  VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.25 ad=0.377 as=0.377 pd=3.18  ps=3.18  $ as much gate as the ring node allows
XLOADP    LOADP LOADP VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small node, fast mirror
XLOADN    LOADN LOADN VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small node, fast mirror
XOFFP     LOADP EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum, static when off
XOFFN     LOADN EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum, static when off

* ------------------------------------------------------------------------------
* Single-ended conversion
* ------------------------------------------------------------------------------
* Each reference sinks half the tail current. A conversion node therefore
* changes state when its side of the pair carries half the tail, which
* happens at the input crossing.
XUPP      CONVP LOADP VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1:1 with the load
XUPN      CONVN LOADN VDD   VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1:1 with the load
XREFP1    CONVP BIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ VBN unit, two give half the tail
XREFP2    CONVP BIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ VBN unit, two give half the tail
XREFN1    CONVN BIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ VBN unit, two give half the tail
XREFN2    CONVN BIAS  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ VBN unit, two give half the tail
XHOLDP    CONVP ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum, static when off
XHOLDN    CONVN EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum, static when off

* ------------------------------------------------------------------------------
* First inverters and latch
* ------------------------------------------------------------------------------
* The weak latch pulls the complementary edges together, which averages out
* the rise and fall skew of the conversion nodes.
XLATCHP_N LATCHP CONVN VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78  $ threshold at the middle of the CONV swing
XLATCHP_P LATCHP CONVN VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ threshold at the middle of the CONV swing
XLATCHN_N LATCHN CONVP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78  $ threshold at the middle of the CONV swing
XLATCHN_P LATCHN CONVP VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ threshold at the middle of the CONV swing
XKEEPP_N  LATCHP LATCHN VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ weaker than the first inverter
XKEEPP_P  LATCHP LATCHN VDD VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ weaker than the first inverter
XKEEPN_N  LATCHN LATCHP VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ weaker than the first inverter
XKEEPN_P  LATCHN LATCHP VDD VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ weaker than the first inverter

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* TWIN has no load of its own. It gives LATCHN the same load as LATCHP.
XOUTB_N   OUTB  LATCHP VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78  $ fanout near 4 into the driver
XOUTB_P   OUTB  LATCHP VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78  $ fanout near 4 into the driver
XTWIN_N   TWIN  LATCHN VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78  $ copy of XOUTB_N
XTWIN_P   TWIN  LATCHN VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78  $ copy of XOUTB_P
XOUT_N    OUT   OUTB  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38  $ 100 fF within the current limit
XOUT_P    OUT   OUTB  VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ equal rise and fall delay at tt

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CBIAS     BIAS   VSS 1f  $ wire
CTAIL     TAIL   VSS 1f  $ wire
CLOADP    LOADP  VSS 1f  $ wire
CLOADN    LOADN  VSS 1f  $ wire
CCONVP    CONVP  VSS 1f  $ wire
CCONVN    CONVN  VSS 1f  $ wire
CLATCHP   LATCHP VSS 1f  $ wire
CLATCHN   LATCHN VSS 1f  $ wire
COUTB     OUTB   VSS 2f  $ wire
CTWIN     TWIN   VSS 2f  $ wire

.ends aveloq_buffer
