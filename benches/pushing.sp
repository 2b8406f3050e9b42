Aveloq supply pushing testbench: VDD stepped from 1.62 V to 1.98 V

.include ../spice/aveloq.spice
.include fixture.spice

.param vtune=1.0

* The supply is stepped here, so the corner's vdd does not apply. Code 16 is
* wired directly: TRIM4 to VDD, the other bits to ground.
vdd     vdd    0 pwl(0 1.62 0.8u 1.62 0.82u 1.98)
ven     ensrc  0 pwl(0 0 10n 0 10.1n 1.62 0.8u 1.62 0.82u 1.98)
ren     ensrc  en 50
xvctrl  vdd 0 vctrl vctrl_filter

xdut    vdd 0 vctrl en vdd 0 0 0 0 i q aveloq
xload   vdd 0 i q lo_load

.tran 50p 1.6u

.control
run
set wr_singlescale
set wr_vecnames
wrdata pushing.txt v(i)
.endc

.end
