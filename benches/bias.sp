Aveloq bias start-up: supply ramp from zero

.include ../spice/aveloq.spice
.include fixture.spice

.param vdd=1.8 vtune=1.0 code=16

* supply and VTUNE ramp from zero in 100 ns; EN and TRIM come from kit
* buffers on the same supply, so they ramp with it
vdd     vdd    0 pwl(0 0 100n {vdd})
vtune   vdd    vset pwl(0 0 100n {vtune})
xrf     vset   vctrl 0 sky130_fd_pr__res_high_po w=0.35 l=10.8
xcf     vctrl  vdd     sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xen     vdd 0 vdd en enable_drive
xtrim   vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive

xdut    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i q aveloq
xload   vdd 0 i q lo_load

.tran 50p 1.6u 0 100p

.control
save v(xdut.nb) v(xdut.dr) v(xdut.lr) v(xdut.rn) v(vctrl)
run
let nb_error = v(xdut.nb) - v(vctrl)
let dr_error = v(xdut.dr) - v(vctrl)
let lr_error = v(xdut.lr) - v(vctrl)
let rn_error = v(xdut.rn) - v(vctrl)
set wr_singlescale
set wr_vecnames
wrdata bias.txt nb_error dr_error lr_error rn_error
.endc

.end
