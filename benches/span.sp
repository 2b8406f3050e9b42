Aveloq span testbench: frequency at one code and tuning voltage

.include ../spice/aveloq.spice
.include fixture.spice

* vtune and code come from the run's parameters
.param vtune=1.0 code=16

vdd     vdd    0 {vdd}
xvctrl  vdd 0 vctrl vctrl_filter
ven     ensrc  0 {vdd}
xen     vdd 0 ensrc en enable_drive
xtrim   vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive

xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq
xload   vdd 0 i q lo_load

* From the operating point with one ring output pair set apart, so the ring
* oscillates at once on settled bias
.ic v(xdut.ri)={vdd} v(xdut.rib)={vdd-1.0}

.tran 50p 250n 0 50p

.control
save v(i)
run
set wr_singlescale
set wr_vecnames
wrdata span.txt v(i)
.endc

.end
