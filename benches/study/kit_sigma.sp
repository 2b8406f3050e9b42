Aveloq kit mismatch: gate voltage of single devices and finger groups at fixed current

.include models.spice
.option seed=@SEED@
.temp @TEMP@
.param vdd=@VDD@

vdd     vdd    0 {vdd}

.include devices.spice

.control
set filetype=ascii
op
write op.raw
.endc

.end
