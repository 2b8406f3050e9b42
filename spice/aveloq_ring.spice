* ==============================================================================
* aveloq_ring.spice   Two-cell quadrature ring with start release
* ==============================================================================
* Cell 1 takes Q crossed, so the loop has one inversion and the two cells sit
* a quarter period apart: I follows the inverse of Q and Q follows I, so Q
* lags I by 90 degrees (a cell's OUTP follows its INP). REL holds IB low until the bias is up, so the
* ring starts from one known state in silicon and in a noiseless simulator.

.include aveloq_cell.spice

.subckt aveloq_ring VDD VSS VBN VBP ISN ISP REL I IB Q QB GT4 GT3 GT2 GT1 GT0

* ------------------------------------------------------------------ cells
xcell1  VDD VSS QB Q  I  IB VBN VBP ISN ISP GT4 GT3 GT2 GT1 GT0 aveloq_cell
xcell2  VDD VSS I  IB Q  QB VBN VBP ISN ISP GT4 GT3 GT2 GT1 GT0 aveloq_cell

* ------------------------------------------------------------------ release
* only has to beat the cross-coupled device while the bias rises
xrel    IB   REL  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends aveloq_ring
