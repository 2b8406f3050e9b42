* ==============================================================================
* aveloq_shift.spice   Gate shift below an output node
* ==============================================================================
* GATE sits Vs = (In - Ip) R below OUT. The sink current In follows ISN, which
* the shift loop sets; the source current Ip is fixed by ISP, so the shift can
* also run a little above OUT where a diode is too strong on its own. The
* capacitor couples the swing into GATE, so the shifted gates follow OUT at the
* ring frequency while the loop sets the DC shift.

.subckt aveloq_shift VDD VSS OUT GATE ISN ISP

* 100 kohm gives 0.5 V of shift at 5 uA
xrs     OUT  GATE VSS sky130_fd_pr__res_high_po w=0.35 l=100

* 100 fF, about twice the gate load on GATE; OUT on the top plate, so the
* bottom plate's wiring to the well loads GATE rather than the ring node
xcs     OUT  GATE     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* long, so the shift current copies ISN closely; saturated above 0.15 V
xsink   GATE ISN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* 3 uA, three eighths of the bias mirror's diode, so the shift can run
* 0.3 V above OUT where the diode alone is too strong (ff, 85 C, 1.2 V)
xsource GATE  ISP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends aveloq_shift

* ------------------------------------------------------------------ replica copy
* The replicas take the same shift without the capacitor, which only matters
* at the ring frequency; without it the shift loop has no pole at 15 MHz.
.subckt aveloq_shift_dc VDD VSS OUT GATE ISN ISP
xrs     OUT  GATE VSS sky130_fd_pr__res_high_po w=0.35 l=100
xsink   GATE  ISN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource GATE  ISP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends aveloq_shift_dc
