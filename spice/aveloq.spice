* ==============================================================================
* aveloq.spice   Quadrature ring VCO macro with I and Q buffers
* ==============================================================================

.include aveloq_core.spice
.include aveloq_buffer.spice

.subckt aveloq VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 I Q

xcore VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RI RIB RQ RQB VBN ENB
+ NB NB DR DR LR LR RN RN aveloq_core

* ------------------------------------------------------------------ output buffers
* identical copies, so both ring cells see the same load
xbufi VDD VSS RI RIB VBN EN ENB I aveloq_buffer
xbufq VDD VSS RQ RQB VBN EN ENB Q aveloq_buffer

* ------------------------------------------------------------------ wire
* I, Q and EN run from the core edge to the macro pins
cwri  RI  VSS 3f
cwrib RIB VSS 3f
cwrq  RQ  VSS 3f
cwrqb RQB VSS 3f
cwi   I   VSS 10f
cwq   Q   VSS 10f
cwen  EN  VSS 10f
cwvct VCTRL VSS 10f

.ends aveloq
