* ==============================================================================
* aveloq_amp.spice   Five-transistor loop amplifier with PMOS inputs
* ==============================================================================
* OUT rises with INA - INB. The inputs sit at VCTRL, from 0.42 to 1.18 V.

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
