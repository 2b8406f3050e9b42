* ==============================================================================
* aveloq_ring.spice   Two-cell quadrature ring with start release
* ==============================================================================
* Cell 2 is fed back crossed, so the loop has one inversion and the two cells
* sit a quarter period apart. REL holds I low until the bias is up, so the ring
* starts from one known state in silicon and in a noiseless simulator alike.

.include aveloq_cell.spice

.subckt aveloq_ring VDD VSS VBN VBP VNW REL I IB Q QB
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0

* ------------------------------------------------------------------ cells
xcell1  VDD VSS Q  QB I  IB VBN VBP VNW T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 aveloq_cell
xcell2  VDD VSS IB I  Q  QB VBN VBP VNW T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 aveloq_cell

* ------------------------------------------------------------------ release
* small, since it only has to beat one cell's tail current while the bias rises
xrel    I REL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------ wire
* cell-to-cell routing, both cells mirrored about the centre line
cwi     I   VSS 4f
cwib    IB  VSS 4f
cwq     Q   VSS 4f
cwqb    QB  VSS 4f
cwrel   REL VSS 1f

.ends aveloq_ring
