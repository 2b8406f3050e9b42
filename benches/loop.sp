Aveloq bias-loop testbench: AC return ratio of the VBN and VBP loops

.include ../spice/aveloq_bias.spice
.include ../spice/aveloq_ring.spice
.include fixture.spice

.param vdd=1.8 vtune=1.0 code=16

vdd     vdd    0 {vdd}
xvctrl  vdd 0 vctrl vctrl_filter
ven     ensrc  0 {vdd}
ren     ensrc  en 50

* code and its complement, as the core's trim drivers give them
xcode   0 t4 t3 t2 t1 t0 trim_code
bt4 tb4 0 v = {vdd} - v(t4)
bt3 tb3 0 v = {vdd} - v(t3)
bt2 tb2 0 v = {vdd} - v(t2)
bt1 tb1 0 v = {vdd} - v(t1)
bt0 tb0 0 v = {vdd} - v(t0)

* Each copy opens one loop where it leaves the bias block: a large inductor
* keeps the DC bias and a large capacitor injects the test signal. The ring
* loads each copy as in the core.
xbias1  vdd 0 vctrl en enb1 vbn1 vbnr1 vbp1 vg1 vg1 vnw1 rel1
+ t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 aveloq_bias
xring1  vdd 0 vbn1 vbp1 vnw1 rel1 i1 ib1 q1 qb1 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 aveloq_ring
lbreak1 vbn1   vbnr1 1e6
cinj1   vbnr1  inj   1
xbias2  vdd 0 vctrl en enb2 vbn2 vbn2 vbp2 vg2 vgr2 vnw2 rel2
+ t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 aveloq_bias
xring2  vdd 0 vbn2 vbp2 vnw2 rel2 i2 ib2 q2 qb2 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 aveloq_ring
lbreak2 vg2    vgr2  1e6
cinj2   vgr2   inj   1
vinj    inj    0 dc 0 ac 1

.ac dec 40 1k 10g

.control
run
let ratio1 = -v(vbn1)/v(vbnr1)
let ratio2 = -v(vg2)/v(vgr2)
let gain1  = db(ratio1)
let gain2  = db(ratio2)
let phase1 = 180/pi*cph(ratio1)
let phase2 = 180/pi*cph(ratio2)
meas ac unity1 when gain1=0 fall=1
meas ac unity2 when gain2=0 fall=1
meas ac lag1 find phase1 at=unity1
meas ac lag2 find phase2 at=unity2
let pm_deg = 180 + lag1
print pm_deg
let pm_deg = 180 + lag2
print pm_deg
.endc

.end
