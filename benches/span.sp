Aveloq trim span testbench: code 0 then code 31 at VTUNE = 1.0 V

.include ../spice/aveloq.spice
.include fixture.spice

.param vdd=1.8 vtune=1.0

vdd     vdd    0 {vdd}
xvctrl  vdd 0 vctrl vctrl_filter
ven     ensrc  0 pulse(0 {vdd} 10n 100p 100p 1 2)
ren     ensrc  en 50

* every bit steps from 0 to 1 at 700 ns, through 50 ohm, once the VBP loop has
* settled
vcode   codesrc 0 pwl(0 0 700n 0 700.1n {vdd})
rcode   codesrc code31 50

xdut    vdd 0 vctrl en code31 code31 code31 code31 code31 i q aveloq
xload   vdd 0 i q lo_load

.tran 50p 1u

.control
run
set wr_singlescale
set wr_vecnames
wrdata span.txt v(i)
.endc

.end
