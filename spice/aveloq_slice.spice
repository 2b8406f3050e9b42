* ==============================================================================
* aveloq_slice.spice   Unit trim slice of the symmetric load
* ==============================================================================
* One unit of diode PMOS beside one unit of tuning PMOS. Trim weights are built
* from this unit only: bit 2 is one unit, bits 3 and 4 are parallel units, and
* bits 0 and 1 use the tuning devices of one and two units with their diodes
* held off. A slice is switched at its gates: GD and GT are pulled to VDD when
* it is off, so no switch carries load current.

.subckt aveloq_slice VDD S D GD GT

* diode unit, minimum width so the smallest step stays drawable
xdiode  D GD S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* tuning unit, same geometry as the VBP reference device
xtune   D GT S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends aveloq_slice
