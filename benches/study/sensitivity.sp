Aveloq macro study: phase, duty and frequency with one device group offset

.include ../models.spice
.option seed=1
.temp @TEMP@
.param vdd=@VDD@ vtune=@VTUNE@ code=@CODE@
.include ../macro.spice
.include ../kit_cells.spice
.include @ROOT@/benches/fixture.spice
.include params.spice

vdd     vdd    0 {vdd}
xvctrl  vdd 0 vctrl vctrl_filter

* EN through the kit buffer, as in the macro testbench
ven     ensrc  0 @ENABLE@
xen     vdd 0 ensrc en enable_drive
xtrim   vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive

xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq
xload   vdd 0 i q lo_load

@KICK@

.tran 50p @STOP@ 0 50p

.control
save v(i) v(q) i(vdd) @SAVE@
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(i) v(q) i(vdd) @SAVE@
.endc

.end
