* ==============================================================================
* trim_logic.spice   Trim RTL in d_cosim behind kit cells
* ==============================================================================

.subckt trim_logic VDD VSS REF RST_N START LOAD
+ CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 VCO
+ EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DONE ERROR RANGE
+ CODE4 CODE3 CODE2 CODE1 CODE0
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0

* ------------------------------------------------------------------------------
* Input cells
* ------------------------------------------------------------------------------

* VCO comes from the divider's clock buffer in the LO load.
xref    REF      VSS VSS VDD VDD ref_in      sky130_fd_sc_hd__clkbuf_1
xrst    RST_N    VSS VSS VDD VDD rst_n_in    sky130_fd_sc_hd__clkbuf_1
xstart  START    VSS VSS VDD VDD start_in    sky130_fd_sc_hd__clkbuf_1
xload   LOAD     VSS VSS VDD VDD load_in     sky130_fd_sc_hd__clkbuf_1
xcode4  CODE_IN4 VSS VSS VDD VDD code_in4_in sky130_fd_sc_hd__clkbuf_1
xcode3  CODE_IN3 VSS VSS VDD VDD code_in3_in sky130_fd_sc_hd__clkbuf_1
xcode2  CODE_IN2 VSS VSS VDD VDD code_in2_in sky130_fd_sc_hd__clkbuf_1
xcode1  CODE_IN1 VSS VSS VDD VDD code_in1_in sky130_fd_sc_hd__clkbuf_1
xcode0  CODE_IN0 VSS VSS VDD VDD code_in0_in sky130_fd_sc_hd__clkbuf_1

cref    ref_in      VSS 1f $ wire
crst    rst_n_in    VSS 1f $ wire
cstart  start_in    VSS 1f $ wire
cload   load_in     VSS 1f $ wire
ccode4  code_in4_in VSS 1f $ wire
ccode3  code_in3_in VSS 1f $ wire
ccode2  code_in2_in VSS 1f $ wire
ccode1  code_in1_in VSS 1f $ wire
ccode0  code_in0_in VSS 1f $ wire

ainputs [VCO ref_in rst_n_in start_in load_in
+ code_in4_in code_in3_in code_in2_in code_in1_in code_in0_in]
+ [vco_bit ref_bit rst_n_bit start_bit load_bit
+ code_in4_bit code_in3_bit code_in2_bit code_in1_bit code_in0_bit] to_logic

* ------------------------------------------------------------------------------
* RTL
* ------------------------------------------------------------------------------

* Ports map by order: inputs, then outputs, each vector MSB first. d_cosim cuts
* a step back when an output falls more than its delay before the step's end,
* and one such cut made the Icarus shim report a time reversal. The delay is
* therefore kept above the bench's step cap of 70 ps.
artl [ref_bit rst_n_bit vco_bit start_bit load_bit
+ code_in4_bit code_in3_bit code_in2_bit code_in1_bit code_in0_bit]
+ [en_bit trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit
+ done_bit error_bit range_bit
+ code4_bit code3_bit code2_bit code1_bit code0_bit
+ count7_bit count6_bit count5_bit count4_bit
+ count3_bit count2_bit count1_bit count0_bit] aveloq_trim_rtl

.model aveloq_trim_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/aveloq_trim.vvp"] delay=100p

* ------------------------------------------------------------------------------
* EN and TRIM drivers
* ------------------------------------------------------------------------------

acontrol [en_bit trim4_bit trim3_bit trim2_bit trim1_bit trim0_bit]
+ [en_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] to_pin

* buf_2 drives the long EN and TRIM routes into the core
xen    en_drive    VSS VSS VDD VDD EN    sky130_fd_sc_hd__buf_2
xtrim4 trim4_drive VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xtrim3 trim3_drive VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xtrim2 trim2_drive VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xtrim1 trim1_drive VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xtrim0 trim0_drive VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2

cen    en_drive    VSS 1f $ wire
ctrim4 trim4_drive VSS 1f $ wire
ctrim3 trim3_drive VSS 1f $ wire
ctrim2 trim2_drive VSS 1f $ wire
ctrim1 trim1_drive VSS 1f $ wire
ctrim0 trim0_drive VSS 1f $ wire

* ------------------------------------------------------------------------------
* Tester read-back
* ------------------------------------------------------------------------------

astatus [done_bit error_bit range_bit code4_bit code3_bit code2_bit code1_bit code0_bit
+ count7_bit count6_bit count5_bit count4_bit
+ count3_bit count2_bit count1_bit count0_bit]
+ [DONE ERROR RANGE CODE4 CODE3 CODE2 CODE1 CODE0
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] to_pin

* ------------------------------------------------------------------------------
* Bridge models
* ------------------------------------------------------------------------------

* One threshold at mid-supply leaves no unknown band, which the clocked RTL
* would take as an extra rising edge.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends trim_logic
