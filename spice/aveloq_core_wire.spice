* ==============================================================================
* aveloq_core_wire.spice   Core schematic with its estimated wire loads
* ==============================================================================
* Schematic runs only. The drawn core's netlists hold no capacitor, so that
* they match the layout, and its extraction carries the real wiring. Nets
* inside the core are reached by their instance paths (xcore.xbias.vgr), which
* ngspice resolves once the subcircuits are expanded; a port net is written by
* its port name, since an inner path to it would be a new, floating node.
* Needs aveloq_core.
*
* Every value is the total wiring capacitance of its net in signoff's
* extraction (capacitance only) of the drawing of commit e325d29, except the
* symmetric amplifier's mirror nodes (da, db, dc of xaload), which come from
* make pex on its first drawing. Coupling to
* the supplies and to nets that hold still is lumped to VSS. A ring node's
* coupling to its complement and to its own cell's shifted gates is kept as
* coupling, because those nets swing against it or with it, and is left out
* of the node's lumped value.

.subckt aveloq_core_wire VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ I IB Q QB VBN ENB NB NBS DR DRS LR LRS RN RNS

xcore   VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I IB Q QB VBN ENB
+ NB NBS DR DRS LR LRS RN RNS aveloq_core

* ------------------------------------------------------------------ core
cwvbn     VBN                      VSS  137.1f
cwvbp     xcore.vbp                VSS  124.5f
cwisn     xcore.isn                VSS  186.0f
cwisp     xcore.isp                VSS  106.1f
cwrel     xcore.rel                VSS   78.9f
cwvctrl   VCTRL                    VSS   33.8f
cwen      EN                       VSS   40.9f
cwenb     ENB                      VSS   50.1f

* ------------------------------------------------------------------ trim lines
cwtrim4   TRIM4                    VSS    7.2f
cwt4      xcore.t4                 VSS   24.6f
cwtb4     xcore.tb4                VSS   48.9f
cwgt4     xcore.gt4                VSS  229.5f
cwtrim3   TRIM3                    VSS    9.2f
cwt3      xcore.t3                 VSS   25.0f
cwtb3     xcore.tb3                VSS   49.6f
cwgt3     xcore.gt3                VSS  196.9f
cwtrim2   TRIM2                    VSS    8.5f
cwt2      xcore.t2                 VSS   22.8f
cwtb2     xcore.tb2                VSS   42.3f
cwgt2     xcore.gt2                VSS  167.6f
cwtrim1   TRIM1                    VSS    7.7f
cwt1      xcore.t1                 VSS   29.0f
cwtb1     xcore.tb1                VSS   50.0f
cwgt1     xcore.gt1                VSS  145.3f
cwtrim0   TRIM0                    VSS    8.4f
cwt0      xcore.t0                 VSS   29.9f
cwtb0     xcore.tb0                VSS   52.5f
cwgt0     xcore.gt0                VSS  118.8f

* ------------------------------------------------------------------ bias generator
cwbvgr    xcore.xbias.vgr          VSS  257.9f
cwbna     xcore.xbias.na           VSS   76.4f
cwbnb     NB                       VSS   40.3f
cwbnbs    NBS                      VSS   29.5f
cwbnf     xcore.xbias.nf           VSS   34.6f
cwbsum    xcore.xbias.sum          VSS    0.6f
cwbrt     xcore.xbias.rt           VSS   19.9f
cwblr     LR                       VSS   69.6f
cwblrs    LRS                      VSS   25.7f
cwbdr     DR                       VSS   56.7f
cwbdrs    DRS                      VSS   30.3f
cwbrn     RN                       VSS   58.6f
cwbrns    RNS                      VSS   30.2f
cwbglr    xcore.xbias.glr          VSS   50.5f
cwbgdr    xcore.xbias.gdr          VSS   38.9f
cwbgrn    xcore.xbias.grn          VSS   42.6f
cwbgrh    xcore.xbias.grh          VSS   48.5f
cwbvgp    xcore.xbias.vgp          VSS   85.6f
cwbcg0    xcore.xbias.cg0          VSS   30.4f
cwbcg1    xcore.xbias.cg1          VSS   29.4f
cwbcg2    xcore.xbias.cg2          VSS   47.6f
cwbcg3    xcore.xbias.cg3          VSS   65.7f
cwbcg4    xcore.xbias.cg4          VSS   80.2f

* ------------------------------------------------------------------ loop amplifiers
cwreftail xcore.xbias.xaref.tail   VSS    5.3f
cwrefda   xcore.xbias.xaref.da     VSS   32.1f
cwshtail  xcore.xbias.xashift.tail VSS    5.5f
cwshda    xcore.xbias.xashift.da   VSS   32.2f
cwldtail  xcore.xbias.xaload.tail  VSS    5.8f
cwldda    xcore.xbias.xaload.da    VSS   32.7f
cwlddb    xcore.xbias.xaload.db    VSS   31.1f
cwlddc    xcore.xbias.xaload.dc    VSS   23.7f
cwtltail  xcore.xbias.xatail.tail  VSS    5.1f
cwtlda    xcore.xbias.xatail.da    VSS   26.6f

* ------------------------------------------------------------------ ring nodes
* cell 1 drives I and IB, cell 2 drives Q and QB
cwi       I                        VSS   48.6f
cwib      IB                       VSS   51.1f
cwq       Q                        VSS   47.4f
cwqb      QB                       VSS   49.7f

* complement and shifted gates
cci       I                        IB                        2.1f
ccq       Q                        QB                        2.1f
cc1pp     I                        xcore.xring.xcell1.gp     6.0f
cc1pn     I                        xcore.xring.xcell1.gn     4.1f
cc1np     IB                       xcore.xring.xcell1.gp     3.6f
cc1nn     IB                       xcore.xring.xcell1.gn     5.4f
cc1g      xcore.xring.xcell1.gp    xcore.xring.xcell1.gn     2.2f
cc2pp     Q                        xcore.xring.xcell2.gp     6.1f
cc2pn     Q                        xcore.xring.xcell2.gn     4.0f
cc2np     QB                       xcore.xring.xcell2.gp     3.6f
cc2nn     QB                       xcore.xring.xcell2.gn     5.4f
cc2g      xcore.xring.xcell2.gp    xcore.xring.xcell2.gn     2.2f

* ------------------------------------------------------------------ delay cells
cw1gp     xcore.xring.xcell1.gp    VSS   28.3f
cw1gn     xcore.xring.xcell1.gn    VSS   22.0f
cw1tail   xcore.xring.xcell1.tail  VSS   14.6f
cw1vbnf   xcore.xring.xcell1.vbnf  VSS   37.8f
cw1isnf   xcore.xring.xcell1.isnf  VSS   26.8f
cw2gp     xcore.xring.xcell2.gp    VSS   24.1f
cw2gn     xcore.xring.xcell2.gn    VSS   21.2f
cw2tail   xcore.xring.xcell2.tail  VSS   14.6f
cw2vbnf   xcore.xring.xcell2.vbnf  VSS   37.8f
cw2isnf   xcore.xring.xcell2.isnf  VSS   26.8f

.ends aveloq_core_wire
