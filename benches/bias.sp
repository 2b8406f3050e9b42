Aveloq bias start-up testbench: supply ramp from zero

.include ../spice/aveloq_core.spice
.include fixture.spice

.param vdd=1.8 vtune=1.0 code=16

* supply, enable and VTUNE all ramp from zero in 100 ns
vdd     vdd    0 pwl(0 0 100n {vdd})
ren     vdd    en 50
vtune   vdd    vset pwl(0 0 100n {vtune})
xrf     vset   vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=10.8
xcf     vctrl  vdd     sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcode   0 trim4 trim3 trim2 trim1 trim0 trim_code

xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i ib q qb vbn enb aveloq_core

.tran 50p 2u

.control
run
let rn_error = v(xdut.xbias.rn) - v(vctrl)
let na_error = v(xdut.xbias.na) - v(vctrl)
set wr_singlescale
set wr_vecnames
wrdata bias.txt rn_error na_error v(vbn)
.endc

.end
