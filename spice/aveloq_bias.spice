* ==============================================================================
* aveloq_bias.spice   Replica-bias generator with VBP reference
* ==============================================================================
* Two loops. The first drives VBN until the replica half-cell's low level RN
* equals VCTRL. The second drives VG until VTUNE sits across a res_high_po, and
* mirrors that current into the diode that makes VBP. Each loop leaves the block
* at its amplifier (VBN, VG) and returns at the devices it drives (VBNR, VGR);
* the core joins the pairs, and the loop testbench opens them.

.include aveloq_slice.spice

.subckt aveloq_bias VDD VSS VCTRL EN ENB VBN VBNR VBP VG VGR VNW REL
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0

* ------------------------------------------------------------------ enable inverter
xeninvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------ replica half-cell
* one side of aveloq_cell in its low state: input on, cross-coupled device off
xrin    RN    VDD  RTAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtail  RTAIL VBNR VSS   VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcc    RN    VDD  VDD   VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xrbd    RN    RN   VDD   VDD sky130_fd_pr__pfet_01v8 w=4.86 l=0.15
+ ad=1.41 as=1.41 pd=10.3 ps=10.3
xrbt    RN    VBP  VDD   VDD sky130_fd_pr__pfet_01v8 w=4.86 l=0.15
+ ad=1.41 as=1.41 pd=10.3 ps=10.3

* replica slices, weighted as in the cell
xs01    VDD  VDD  RN   VDD GT0 aveloq_slice
xs11    VDD  VDD  RN   VDD GT1 aveloq_slice
xs12    VDD  VDD  RN   VDD GT1 aveloq_slice
xs21    VDD  VDD  RN   GD2 GT2 aveloq_slice
xs31    VDD  VDD  RN   GD3 GT3 aveloq_slice
xs32    VDD  VDD  RN   GD3 GT3 aveloq_slice
xs41    VDD  VDD  RN   GD4 GT4 aveloq_slice
xs42    VDD  VDD  RN   GD4 GT4 aveloq_slice
xs43    VDD  VDD  RN   GD4 GT4 aveloq_slice
xs44    VDD  VDD  RN   GD4 GT4 aveloq_slice

* replica gate switches
xgd2n   RN  T2  GD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2p   RN  TB2 GD2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd2u   VDD T2  GD2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3n   RN  T3  GD3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3p   RN  TB3 GD3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd3u   VDD T3  GD3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4n   RN  T4  GD4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4p   RN  TB4 GD4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgd4u   VDD T4  GD4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt0n   VBP T0  GT0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt0p   VBP TB0 GT0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt0u   VDD T0  GT0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1n   VBP T1  GT1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1p   VBP TB1 GT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt1u   VDD T1  GT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2n   VBP T2  GT2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2p   VBP TB2 GT2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt2u   VDD T2  GT2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3n   VBP T3  GT3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3p   VBP TB3 GT3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt3u   VDD T3  GT3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt4n   VBP T4  GT4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt4p   VBP TB4 GT4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgt4u   VDD T4  GT4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------ amplifier bias
* self-biased from VBN, with a floor mirrored from the res_high_po reference
xmpb    VBPA VBPA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* a twentieth of a ring tail, with the tail's length so that it tracks it
xmnbn   VBPA VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnbr   VBPA VGR  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ VBN amplifier
* PMOS pair in weak inversion, so inputs down to VCTRL = 0.42 V still work.
* Short PMOS throughout, since the kit's |Vtp| rises steeply above L = 0.15 um.
xa1t    A1S  VBPA VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1m1   A1D  RN    A1S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1m2   VBN  VCTRL A1S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1m3   A1D  A1D  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1m4   VBN  A1D  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------ VBP reference
* 83 kohm puts 12 uA through the reference at VTUNE = 1.0 V
xrref1  VDD  NR1 VSS sky130_fd_pr__res_high_po w=0.35 l=44.5
xrref2  NR1  NA  VSS sky130_fd_pr__res_high_po w=0.35 l=44.5
xmna    NA   VGR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb    VBP  VGR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit tuning geometry at 6 uA/um
xmpref  VBP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ VBP amplifier
xa2t    A2S  VBPA VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2m1   A2D  NA    A2S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2m2   VG   VCTRL A2S VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2m3   A2D  A2D  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2m4   VG   A2D  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------ n-well bias
* forward bias for the cross-coupled pairs: one PMOS VSG at 1.5 uA, which
* grows at the slow corner where the threshold is highest
xpnw    VNW  VNW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xnnw    VNW  VGR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------ start-up
* Sensed between the reference node NA and VBN. While either loop is dead, NA
* sits near VDD or VBN near ground; once both hold, NA = VCTRL lies below VBN
* and the PMOS is off. The PMOS has its own n-well at NA, to avoid body effect.
* The same node holds the ring's release, so the ring waits for the bias. The
* PMOS is small, because its well and junctions load the reference node.
xmps    REL  VBN   NA  NA  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns    VBPA REL   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsu    REL  VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=1075

* ------------------------------------------------------------------ enable
xenvbn  VBN  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenvg   VG   ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenrel  REL  ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenvbpa VBPA EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenvbp  VBP  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------ loop capacitors
* VBN to ground and VBP to VDD, so each bias holds its device current when VDD steps
xcvbn   VBN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvbp   VBP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* dominant pole of the VBP loop, which crosses below the pole at NA
xcvg    VG  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------ wire
cwrn    RN    VSS 3f
cwvnw   VNW   VSS 5f
cwrtail RTAIL VSS 1f
cwvbpa  VBPA  VSS 2f
cwa1s   A1S   VSS 1f
cwa1d   A1D   VSS 1f
cwa2s   A2S   VSS 1f
cwa2d   A2D   VSS 1f
cwna    NA    VSS 2f
cwnr1   NR1   VSS 1f
cwgd2   GD2   VSS 1f
cwgd3   GD3   VSS 1f
cwgd4   GD4   VSS 1f
cwgt0   GT0   VSS 2f
cwgt1   GT1   VSS 2f
cwgt2   GT2   VSS 2f
cwgt3   GT3   VSS 2f
cwgt4   GT4   VSS 2f

.ends aveloq_bias
