Aveloq supply pushing testbench: VDD stepped from 1.62 V to 1.98 V

.include ../spice/aveloq.spice
.include fixture.spice

* The supply is stepped here, so the corner's vdd does not apply; vtune and
* code come from the corner.
.param vtune=1.0 code=16

vdd     vdd    0 pwl(0 1.62 300n 1.62 320n 1.98)
xvctrl  vdd 0 vctrl vctrl_filter
ven     ensrc  0 pwl(0 1.62 300n 1.62 320n 1.98)
xen     vdd 0 ensrc en enable_drive
xtrim   vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive

xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq
xload   vdd 0 i q lo_load

* From the operating point at 1.62 V with one ring output pair set apart, so
* the ring oscillates at once on settled bias
.ic v(xdut.ri)=1.62 v(xdut.rib)=0.62

.tran 50p 620n 0 50p

.control
save v(i)
run
set wr_singlescale
set wr_vecnames
wrdata pushing.txt v(i)
.endc

.end
