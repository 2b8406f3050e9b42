Aveloq bias loops: AC return ratio of each amplifier loop

.include ../spice/aveloq_core.spice
.include fixture.spice

.param vdd=1.8 vtune=1.0 code=16

vdd     vdd    0 {vdd}
xvctrl  vdd 0 vctrl vctrl_filter
ven     ensrc  0 {vdd}
xen     vdd 0 ensrc en enable_drive
xtrim   vdd 0 trim4 trim3 trim2 trim1 trim0 trim_drive
vinj    inj    0 dc 0 ac 1

* One core for each loop. The loop is opened between its replica node and the
* amplifier input: the inductor keeps the DC bias, the capacitor injects. The
* other break points are joined, and I and Q carry the buffers' input pairs.
xref    vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i1 ib1 q1 qb1 vbn1 enb1
+ nb1 nbs1 dr1 dr1 lr1 lr1 rn1 rn1 aveloq_core
lref    nb1    nbs1  1e6
cref    nbs1   inj   1
xshift  vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i2 ib2 q2 qb2 vbn2 enb2
+ nb2 nb2 dr2 drs2 lr2 lr2 rn2 rn2 aveloq_core
lshift  dr2    drs2  1e6
cshift  drs2   inj   1
xload   vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i3 ib3 q3 qb3 vbn3 enb3
+ nb3 nb3 dr3 dr3 lr3 lrs3 rn3 rn3 aveloq_core
lload   lr3    lrs3  1e6
cload   lrs3   inj   1
xtail   vdd 0 vctrl en trim4 trim3 trim2 trim1 trim0 i4 ib4 q4 qb4 vbn4 enb4
+ nb4 nb4 dr4 dr4 lr4 lr4 rn4 rns4 aveloq_core
ltail   rn4    rns4  1e6
ctail   rns4   inj   1

.ac dec 40 10k 10g

.control
run
let t1 = -v(nb1)/v(nbs1)
let t2 = -v(dr2)/v(drs2)
let t3 = -v(lr3)/v(lrs3)
let t4 = -v(rn4)/v(rns4)
let g1 = db(t1)
let g2 = db(t2)
let g3 = db(t3)
let g4 = db(t4)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let p3 = 180/pi*cph(t3)
let p4 = 180/pi*cph(t4)
meas ac unity_ref   when g1=0 fall=1
meas ac unity_shift when g2=0 fall=1
meas ac unity_load  when g3=0 fall=1
meas ac unity_tail  when g4=0 fall=1
meas ac lag_ref   find p1 at=unity_ref
meas ac lag_shift find p2 at=unity_shift
meas ac lag_load  find p3 at=unity_load
meas ac lag_tail  find p4 at=unity_tail
let pm_deg = 180 + lag_ref
print pm_deg
let pm_deg = 180 + lag_shift
print pm_deg
let pm_deg = 180 + lag_load
print pm_deg
let pm_deg = 180 + lag_tail
print pm_deg
.endc

.end
