* ==============================================================================
* fixture.spice   Testbench sources and loads around the macro
* ==============================================================================

* ------------------------------------------------------------------ VCTRL
* VTUNE below VDD through the PLL's loop-filter RC, which is returned to VDD
.subckt vctrl_filter VDD VSS VCTRL
vtune   VDD    VSET {vtune}
xrf     VSET   VCTRL VSS sky130_fd_pr__res_high_po w=0.35 l=10.8
xcf     VCTRL  VDD       sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vctrl_filter

* ------------------------------------------------------------------ trim code
* static code from the parameter code, at the supply's level
.subckt trim_code VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
vt4 TRIM4 VSS {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 TRIM3 VSS {vdd*(floor(code/8)  - 2*floor(code/16))}
vt2 TRIM2 VSS {vdd*(floor(code/4)  - 2*floor(code/8))}
vt1 TRIM1 VSS {vdd*(floor(code/2)  - 2*floor(code/4))}
vt0 TRIM0 VSS {vdd*(code - 2*floor(code/2))}
.ends trim_code

* ------------------------------------------------------------------ LO loads
* mixer switch gates on each output, and the divider's clock buffer on I with
* its equal dummy on Q. The trim logic counts the clock buffer's output CLKI.
.subckt lo_load_clock VDD VSS I Q CLKI
cmixi   I VSS 100f
cmixq   Q VSS 100f
xclki   I VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_1
xclkq   Q VSS VSS VDD VDD clkq sky130_fd_sc_hd__clkbuf_1
cwclki  CLKI VSS 3f
cwclkq  clkq VSS 3f
.ends lo_load_clock

* the same load where nothing counts the divider's clock
.subckt lo_load VDD VSS I Q
xload   VDD VSS I Q clki lo_load_clock
.ends lo_load

* ------------------------------------------------------------------ kit drivers
* EN and TRIM reach the macro through kit buffers on the macro's supply, as
* the trim logic drives them, so they ramp with VDD
.subckt trim_drive VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcode   VSS t4 t3 t2 t1 t0 trim_code
xbuf4   t4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xbuf3   t3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xbuf2   t2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xbuf1   t1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xbuf0   t0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
.ends trim_drive

.subckt enable_drive VDD VSS ENSRC EN
ren     ENSRC  enin 50
xbuf    enin VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
.ends enable_drive
