Aveloq delay cell: supply current at a fixed tail bias, one side steered on

* ==============================================================================
* cell_dc.sp   Supply current of one delay cell at a fixed bias
* ==============================================================================
* VBN is fixed here. The replica loop that sets it in the core is not part of
* this bench.

.include ../spice/aveloq_cell.spice
.include fixture.spice

.param vdd=1.8 vtune=1.0 code=16 vbn=0.9

* ------------------------------------------------------------------ supplies and bias
vdd     vdd    0    {vdd}
vnw     vnw    0    {vdd}
vbn     vbn    0    {vbn}
vbp     vbp    0    {vdd - vtune}

* ------------------------------------------------------------------ inputs at the swing's ends
vinp    inp    0    {vdd}
vinn    inn    0    {vdd - vtune}

* ------------------------------------------------------------------ trim code and complement
xcode   0 t4 t3 t2 t1 t0 trim_code
bt4 tb4 0 v = {vdd} - v(t4)
bt3 tb3 0 v = {vdd} - v(t3)
bt2 tb2 0 v = {vdd} - v(t2)
bt1 tb1 0 v = {vdd} - v(t1)
bt0 tb0 0 v = {vdd} - v(t0)

xdut    vdd 0 inp inn outp outn vbn vbp vnw t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 aveloq_cell

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc

.end
