* ==============================================================================
* aveloq_bias.spice   Replica-bias generator with R-referenced load current
* ==============================================================================
* Four loops hold the ring at VCTRL. The reference loop sets
* I1 = (VTUNE - V_OFF) / R1, with V_OFF a share of an NMOS gate voltage,
* and two unit arrays scale I1 by (36 + code) / 36 into the load replica and,
* at 0.55 of that, into the diode replica. The shift loop holds the diode
* replica at VCTRL, the VBP loop the load replica, and the VBN loop the low
* level of the replica half-cell. Each loop can be opened between its replica
* node and the amplifier input (NB/NBS, DR/DRS, LR/LRS, RN/RNS); the core joins
* the pairs.

.include aveloq_shift.spice
.include aveloq_amp.spice

.subckt aveloq_bias VDD VSS VCTRL EN ENB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0
+ GT4 GT3 GT2 GT1 GT0 VBN VBP ISN ISP REL NB NBS DR DRS LR LRS RN RNS

* ==============================================================================
* Amplifier bias and start-up
* ==============================================================================
* A fifth of I1 biases every amplifier through ISP, so the amplifiers and the
* reference loop can both sit dead at zero current; the start-up below lifts
* VGR off that point.
xmamp   ISP   VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=6.84 l=2
+ ad=1.984 as=1.984 pd=14.26 ps=14.26
* 0.5 um long, so the amplifier tails copy it although their drains differ;
* wide, so VSG stays below 0.95 V at ss, 0 C and 1.62 V
xp2     ISP   ISP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------ start-up
* REL is high while VGR carries no reference current. Two long PMOS pull REL
* up weakly, and only while EN is high; the sense NMOS sees VGR and pulls REL
* low once VGR nears its working point. While REL is high, the follower
* charges VGR directly and the kick device pulls ISP down, so every amplifier
* tail conducts: the amplifiers' PMOS inputs pass only a few uA at ss with
* VCTRL at 0.62 to 0.82 V, and alone would take 0.5 to 2 us to slew the
* 3.5 pF on VGR. REL also holds the ring until the reference is up.
* two 0.42/8 in series (the kit's 0.42/20 bin fails its own parameter check
* at ss): about 0.4 uA at ss, 0 C and 1.62 V and 1.2 uA at ff and 1.98 V
xsu_p1  SUM   ENB   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_p2  REL   ENB   SUM   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/1 outpulls the pull-up from VGR = 0.64 V at ss and 0.58 V at ff 85 C,
* below the working point of VGR (0.66 to 0.8 V) at every corner and code,
* where it carries four times the pull-up and holds REL near VSS
xsu_d   REL   VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the follower sources tens of uA until VGR reaches the sense threshold
xsu_n   VDD   REL   VGR   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the kick turns on every amplifier tail while REL is high
xsu_k   ISP   REL   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Reference
* ==============================================================================
* NB is held at VCTRL. The divider from NA to the follower's source NF puts NB
* a share of VGS(MF) below NA, and its own current also flows in R1, so the
* base current is (VTUNE - V_OFF) / R1 with V_OFF = VGS(MF) (RA + R1) /
* (RA + RB), about 0.35 V. A share of a gate voltage does not follow VDD.
* 18 kohm, 36 uA at VTUNE = 1.0 V
xr1     VDD   NA    VSS  sky130_fd_pr__res_high_po w=1 l=55
xmf     VDD   NA    NF    VSS  sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmfs    NF    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=3.42 l=2
+ ad=0.9918 as=0.9918 pd=7.42 ps=7.42
* 177 kohm and 123 kohm
xra     NA    NB    VSS  sky130_fd_pr__res_high_po w=0.35 l=177
xrb     NB    NF    VSS  sky130_fd_pr__res_high_po w=0.35 l=123
* Across RA: the divider's 72 kohm on the amplifier gate and wiring made NB
* lag NA by about 20 degrees at the reference loop's crossover (18 MHz at tt,
* code 0, VTUNE 1.2 V). This capacitor carries NA's swing to NB past the
* crossover, and above 10 um the margin no longer grows.
xcdiv   NB    NA   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xaref   VDD VSS NBS VCTRL ISP VGR aveloq_amp
* I1 flows in 18 double units (1.52/2) of the load array
xmref1  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref2  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref3  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref4  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref5  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref6  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref7  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref8  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref9  NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref10 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref11 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref12 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref13 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref14 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref15 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref16 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref17 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xmref18 NA    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62

* ------------------------------------------------------------------ code arrays
* 36 + code unit currents into the load replica, and 0.55 of each into the
* diode replica. The base and bits 1 to 4 are built of double units (1.52/2
* and 0.84/2) and bit 0 of one unit (0.76/2 and 0.42/2), so the ratios hold
* between devices of one size except for bit 0, whose weight the kit's
* width dependence moves by 4 to 12% of an LSB. The total areas keep the
* 15-to-16 step within a sixth of a unit at one sigma, and the load on VGR
* small enough for the reference amplifier to slew it. Each bit's gates see
* VGR when set and VSS when not.
xlb1    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb2    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb3    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb4    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb5    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb6    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb7    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb8    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb9    LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb10   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb11   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb12   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb13   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb14   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb15   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb16   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb17   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xlb18   LR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xdb1    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb2    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb3    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb4    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb5    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb6    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb7    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb8    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb9    DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb10   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb11   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb12   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb13   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb14   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb15   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb16   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb17   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb18   DR    VGR   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl0_1   LR    CG0   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.76 l=2
+ ad=0.2204 as=0.2204 pd=2.1 ps=2.1
xd0_1   DR    CG0   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1_1   LR    CG1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xd1_1   DR    CG1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2_1   LR    CG2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl2_2   LR    CG2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xd2_1   DR    CG2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2_2   DR    CG2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl3_1   LR    CG3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl3_2   LR    CG3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl3_3   LR    CG3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl3_4   LR    CG3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xd3_1   DR    CG3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3_2   DR    CG3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3_3   DR    CG3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3_4   DR    CG3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl4_1   LR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl4_2   LR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl4_3   LR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl4_4   LR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl4_5   LR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl4_6   LR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl4_7   LR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xl4_8   LR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.52 l=2
+ ad=0.4408 as=0.4408 pd=3.62 ps=3.62
xd4_1   DR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4_2   DR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4_3   DR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4_4   DR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4_5   DR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4_6   DR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4_7   DR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4_8   DR    CG4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xcg0n   VGR   T0    CG0   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg0p   VGR   TB0   CG0   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg0d   CG0   TB0   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg1n   VGR   T1    CG1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg1p   VGR   TB1   CG1   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg1d   CG1   TB1   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg2n   VGR   T2    CG2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg2p   VGR   TB2   CG2   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg2d   CG2   TB2   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg3n   VGR   T3    CG3   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg3p   VGR   TB3   CG3   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg3d   CG3   TB3   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg4n   VGR   T4    CG4   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg4p   VGR   TB4   CG4   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg4d   CG4   TB4   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==============================================================================
* Replicas at a quarter of a ring side
* ==============================================================================
* load replica: base diode and base tuning load
xldr    LR    GLR   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xshl    VDD VSS LR GLR ISN ISP aveloq_shift_dc
xltr    LR    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
* diode replica: base diode alone
xddr    DR    GDR   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xshd    VDD VSS DR GDR ISN ISP aveloq_shift_dc

* ==============================================================================
* Replica half-cell at half a ring side
* ==============================================================================
* input on and cross-coupled device off, as one side of a cell in its low
* state, with half the fingers of each device
xrin1   RN    VDD   RT    VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xrin2   RN    VDD   RT    VSS  sky130_fd_pr__nfet_01v8 w=4.5 l=0.72
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
xrtail1 RT    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xrtail2 RT    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xrtail3 RT    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xrtail4 RT    VBN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xrd1    RN    GRN   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrd2    RN    GRN   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xshr    VDD VSS RN GRN ISN ISP aveloq_shift_dc
xrt1    RN    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xrt2    RN    VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xrcc1   RN    GRH   VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xrcc2   RN    GRH   VDD   VDD  sky130_fd_pr__pfet_01v8 w=5.67 l=0.15
+ ad=1.644 as=1.644 pd=11.92 ps=11.92
xshh    VDD VSS VDD GRH ISN ISP aveloq_shift_dc
* one finger of each slice unit, weighted as in the cell
xrs0_1  RN    GT0   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs1_1  RN    GT1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs1_2  RN    GT1   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs2_1  RN    GT2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs2_2  RN    GT2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs2_3  RN    GT2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs2_4  RN    GT2   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs3_1  RN    GT3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs3_2  RN    GT3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs3_3  RN    GT3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs3_4  RN    GT3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs3_5  RN    GT3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs3_6  RN    GT3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs3_7  RN    GT3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs3_8  RN    GT3   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_1  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_2  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_3  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_4  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_5  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_6  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_7  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_8  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_9  RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_10 RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_11 RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_12 RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_13 RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_14 RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_15 RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs4_16 RN    GT4   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==============================================================================
* Loop amplifiers
* ==============================================================================
* shift loop: DR above VCTRL means the diode is too strong, so ISN falls
xashift VDD VSS VCTRL DRS ISP ISN aveloq_amp_shift
* VBP loop: LR above VCTRL means the load is too strong, so less current
* flows in the VBP diode and VBP rises
xaload  VDD VSS VCTRL LRS ISP VGP aveloq_ota
* 8/1: VGP reaches 0.87 V at ss, VTUNE 1.2 V and code 31
xmgp    VBP   VGP   VSS   VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* two fingers of the base tuning load: VBP sits where the ring needs it, and
* the VBP node's pole stays above the VBP loop's crossover
xpbp1   VBP   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xpbp2   VBP   VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.43 l=0.15
+ ad=0.4147 as=0.4147 pd=3.44 ps=3.44
* VBN loop: RN above VCTRL means the tail carries too little
xatail  VDD VSS RNS VCTRL ISP VBN aveloq_amp_tail

* ------------------------------------------------------------------ loop capacitors
* dominant poles; VBP's own pole sits on the ring's tuning gates
xcgr    VGR   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcisn   ISN   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcgp    VGP   VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcvbp   VBP   VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Above the ring's filter corners (17 MHz) the filter capacitors leave VBN,
* so the loop gain steps up there. With 10 um the VBN loop crossed at 120 MHz
* with 46 degrees (tt, code 0, VTUNE 1.2 V, extracted core); 20 um lowers the
* step, so it crosses near 60 MHz, where the phase has recovered.
xcvbn   VBN   VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ==============================================================================
* Enable
* ==============================================================================
* EN low stops every current: the amplifiers, the reference, the shift,
* the tails and the VBP diode, and keeps the start-up from injecting
xen_isp ISP   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_vgr VGR   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_isn ISN   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_vgp VGP   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_vbn VBN   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_vbp VBP   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_rel REL   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends aveloq_bias
