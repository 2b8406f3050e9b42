Aveloq bias loops: return ratio of each amplifier loop by double injection

.include ../spice/aveloq.spice
.include fixture.spice

.param vdd=1.8 vtune=1.0 code=16

* ------------------------------------------------------------------ macro
* The core as the macro connects it, with its output buffers, their loads,
* its own loop filter and its own kit drivers, and with the four loop breaks
* brought out. Each loop is opened in a macro of its own, so no injection
* reaches another loop through a shared VCTRL.
.subckt loop_macro VDD VSS NB NBS DR DRS LR LRS RN RNS
ven     ENSRC  VSS {vdd}
xen     VDD VSS ENSRC EN enable_drive
xtrim   VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_drive
xvctrl  VDD VSS VCTRL vctrl_filter
xcore   VDD VSS VCTRL EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RI RIB RQ RQB VBN ENB
+ NB NBS DR DRS LR LRS RN RNS aveloq_core
xbufi   VDD VSS RI RIB VBN EN ENB I aveloq_buffer
xbufq   VDD VSS RQ RQB VBN EN ENB Q aveloq_buffer
xload   VDD VSS I Q lo_load
.ends loop_macro

vdd     vdd    0 {vdd}

* ------------------------------------------------------------------ loops
* Each break keeps both of its sides loaded. A series source drives the
* amplifier side (amp_*) from the replica side (ret_*), and a shunt source
* feeds the replica side. The first run drives the series sources, the second
* the shunt sources.
xref    vdd 0 ret_ref amp_ref dr1 dr1 lr1 lr1 rn1 rn1 loop_macro
xshift  vdd 0 nb2 nb2 ret_shift amp_shift lr2 lr2 rn2 rn2 loop_macro
xload   vdd 0 nb3 nb3 dr3 dr3 ret_load amp_load rn3 rn3 loop_macro
xtail   vdd 0 nb4 nb4 dr4 dr4 lr4 lr4 ret_tail amp_tail loop_macro

vinj_ref    amp_ref    ret_ref    dc 0 ac 1
vinj_shift  amp_shift  ret_shift  dc 0 ac 1
vinj_load   amp_load   ret_load   dc 0 ac 1
vinj_tail   amp_tail   ret_tail   dc 0 ac 1
iinj_ref    0  ret_ref    dc 0 ac 0
iinj_shift  0  ret_shift  dc 0 ac 0
iinj_load   0  ret_load   dc 0 ac 0
iinj_tail   0  ret_tail   dc 0 ac 0

.ac dec 40 10k 10g

.control
* voltage injection
run
foreach loop ref shift load tail
  let ret_re_$loop = real(v(ret_$loop))
  let ret_im_$loop = imag(v(ret_$loop))
  let amp_re_$loop = real(v(amp_$loop))
  let amp_im_$loop = imag(v(amp_$loop))
  alter vinj_$loop acmag=0
  alter iinj_$loop acmag=1
end

* current injection, 1 A into each replica side
run
foreach loop ref shift load tail
  let ret_re_$loop = ac1.ret_re_$loop
  let ret_im_$loop = ac1.ret_im_$loop
  let amp_re_$loop = ac1.amp_re_$loop
  let amp_im_$loop = ac1.amp_im_$loop
  let series_re_$loop = real(i(vinj_$loop))
  let series_im_$loop = imag(i(vinj_$loop))
end

set wr_singlescale
set wr_vecnames
wrdata loop.txt
+ ret_re_ref ret_im_ref amp_re_ref amp_im_ref series_re_ref series_im_ref
+ ret_re_shift ret_im_shift amp_re_shift amp_im_shift series_re_shift series_im_shift
+ ret_re_load ret_im_load amp_re_load amp_im_load series_re_load series_im_load
+ ret_re_tail ret_im_tail amp_re_tail amp_im_tail series_re_tail series_im_tail
.endc

.end
