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

* 100 fF, about twice the gate load on GATE
xcs     GATE OUT      sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* 16 um2, because a sink offset moves GATE by eight times itself and the
* two cells' shifts set the I/Q phase; four times the area of 4/1
xsink   GATE ISN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* about 3 uA from the bias mirror's diode, so the shift can run 0.3 V above
* OUT where the diode alone is too strong (ff, 85 C, 1.2 V); 12 um2 for the
* same reason as the sink, four times the area of 6/0.5
xsource GATE  ISP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=12 l=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends aveloq_shift

* ------------------------------------------------------------------ replica copy
* The replicas take the same shift without the capacitor, which only matters
* at the ring frequency; without it the shift loop has no pole at 15 MHz.
.subckt aveloq_shift_dc VDD VSS OUT GATE ISN ISP
xrs     OUT  GATE VSS sky130_fd_pr__res_high_po w=0.35 l=100
xsink   GATE  ISN   VSS   VSS  sky130_fd_pr__nfet_01v8 w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsource GATE  ISP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=12 l=1
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends aveloq_shift_dc
