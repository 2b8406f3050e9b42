Aveloq macro testbench: start-up, duty and I/Q phase from enable

.include ../spice/aveloq.spice
.include fixture.spice

* vtune and code come from the corner, or from a row's own conditions
.param vdd=1.8 vtune=1.0 code=16

vdd     vdd    0 {vdd}
xvctrl  vdd 0 vctrl vctrl_filter

* EN through a kit buffer from a 100 ps edge at 10 ns; TRIM from kit buffers
* on the same supply, as the trim logic drives them
ven     ensrc  0 pulse(0 {vdd} 10n 100p 100p 1 2)
xen     vdd 0 ensrc en enable_drive
xtrim   vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive

xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq
xload   vdd 0 i q lo_load

* 50 ps steps at most: a degree of I/Q phase is 7 ps at 403.5 MHz
.tran 50p 1.2u 0 50p

.control
save v(i) v(q) v(en) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata macro.txt v(i) v(q) v(en) i(vdd)
.endc

.end
