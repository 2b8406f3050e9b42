Aveloq macro testbench: start-up, duty and I/Q phase from enable

.include ../spice/aveloq.spice
.include fixture.spice

.param vdd=1.8 vtune=1.0 code=16

vdd     vdd    0 {vdd}
xvctrl  vdd 0 vctrl vctrl_filter
xcode   0 trim4 trim3 trim2 trim1 trim0 trim_code

* enable through 50 ohm with 100 ps edges
ven     ensrc  0 pulse(0 {vdd} 10n 100p 100p 1 2)
ren     ensrc  en 50

xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq
xload   vdd 0 i q lo_load

.tran 50p 700n

.control
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(i) v(q) v(en)
meas tran supply_a avg i(vdd) from=400n to=700n
let idd_ma = -supply_a*1e3
print idd_ma
.endc

.end
