* ==============================================================================
* aveloq_core_wire.spice   Core schematic with its estimated wire loads
* ==============================================================================
* Schematic runs only. The drawn core's netlists hold no capacitor, so that
* they match the layout, and its extraction carries the real wiring. Nets
* inside the core are reached by their instance paths (xcore.xbias.vgr), which
* ngspice resolves once the subcircuits are expanded; a port net is written by
* its port name, since an inner path to it would be a new, floating node.
* Needs aveloq_core.

.subckt aveloq_core_wire VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ I IB Q QB VBN ENB NB NBS DR DRS LR LRS RN RNS

xcore   VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I IB Q QB VBN ENB
+ NB NBS DR DRS LR LRS RN RNS aveloq_core

* ------------------------------------------------------------------ core
* bias and trim lines run the length of the core
cwvbn     VBN                      VSS  20f
cwvbp     xcore.vbp                VSS  20f
cwisn     xcore.isn                VSS  20f
cwisp     xcore.isp                VSS  10f
cwenb     ENB                      VSS  5f
cwt4      xcore.t4                 VSS  5f
cwtb4     xcore.tb4                VSS  5f
cwgt4     xcore.gt4                VSS  15f
cwt3      xcore.t3                 VSS  5f
cwtb3     xcore.tb3                VSS  5f
cwgt3     xcore.gt3                VSS  15f
cwt2      xcore.t2                 VSS  5f
cwtb2     xcore.tb2                VSS  5f
cwgt2     xcore.gt2                VSS  15f
cwt1      xcore.t1                 VSS  5f
cwtb1     xcore.tb1                VSS  5f
cwgt1     xcore.gt1                VSS  15f
cwt0      xcore.t0                 VSS  5f
cwtb0     xcore.tb0                VSS  5f
cwgt0     xcore.gt0                VSS  15f

* ------------------------------------------------------------------ bias generator
cwbnf     xcore.xbias.nf           VSS  2f
cwbsum    xcore.xbias.sum          VSS  1f
cwbisp    xcore.isp                VSS  5f
cwbrel    xcore.rel                VSS  2f
cwbna     xcore.xbias.na           VSS  3f
cwbnb     NB                       VSS  2f
cwblr     LR                       VSS  3f
cwbdr     DR                       VSS  3f
cwbrn     RN                       VSS  3f
cwbrt     xcore.xbias.rt           VSS  2f
cwbvgr    xcore.xbias.vgr          VSS  5f
cwbvgp    xcore.xbias.vgp          VSS  2f
cwbisn    xcore.isn                VSS  10f
cwbvbp    xcore.vbp                VSS  10f
cwbvbn    VBN                      VSS  10f
cwbcg0    xcore.xbias.cg0          VSS  3f
cwbcg1    xcore.xbias.cg1          VSS  3f
cwbcg2    xcore.xbias.cg2          VSS  3f
cwbcg3    xcore.xbias.cg3          VSS  3f
cwbcg4    xcore.xbias.cg4          VSS  3f

* ------------------------------------------------------------------ loop amplifiers
cwreftail xcore.xbias.xaref.tail   VSS  1f
cwrefda   xcore.xbias.xaref.da     VSS  1f
cwshtail  xcore.xbias.xashift.tail VSS  1f
cwshda    xcore.xbias.xashift.da   VSS  1f
cwldtail  xcore.xbias.xaload.tail  VSS  1f
cwldda    xcore.xbias.xaload.da    VSS  1f
cwtltail  xcore.xbias.xatail.tail  VSS  1f
cwtlda    xcore.xbias.xatail.da    VSS  1f

* ------------------------------------------------------------------ ring
* cell-to-cell routing, both cells mirrored about the centre line
cwri      I                        VSS  4f
cwrib     IB                       VSS  4f
cwrq      Q                        VSS  4f
cwrqb     QB                       VSS  4f
cwrrel    xcore.rel                VSS  1f

* ------------------------------------------------------------------ delay cells
* cell 1 drives I and IB, cell 2 drives Q and QB
cw1op     I                        VSS  25f
cw1on     IB                       VSS  25f
cw1gp     xcore.xring.xcell1.gp    VSS  2f
cw1gn     xcore.xring.xcell1.gn    VSS  2f
cw1tail   xcore.xring.xcell1.tail  VSS  3f
cw2op     Q                        VSS  25f
cw2on     QB                       VSS  25f
cw2gp     xcore.xring.xcell2.gp    VSS  2f
cw2gn     xcore.xring.xcell2.gn    VSS  2f
cw2tail   xcore.xring.xcell2.tail  VSS  3f

.ends aveloq_core_wire
