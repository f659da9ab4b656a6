ricker-tx wake-up and shut-down without drive
.include circuits/ricker_tx.spice

* SUPPLY
vsup sup 0 {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2

* ENABLE AND REFERENCE
* en through the control's 1 kohm with 100 ps edges. The chip's reference generator is gated
* by en, so IREF ramps with it over 1 ns. The on-phase is long enough for the post script to
* take the final idle current from its last 100 ns and check that it has settled.
ven enable 0 pwl(0 0 50n 0 50.1n 1.2 650n 1.2 650.1n 0)
ren enable en 1k
iref iref 0 pwl(0 0 50n 0 51n 100u 650n 100u 651n 0)
rref iref 0 1meg

* NO DRIVE
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc iref en 0 det ref ricker_tx
* DETECTOR OUTPUTS
* Each into an ADC input
cadc_det det 0 1p
radc_det det 0 1meg
cadc_ref ref 0 1p
radc_ref ref 0 1meg

.control
set num_threads=1
set filetype=binary
save i(vsup) v(enable)
tran 100p 850n 0 1n
write wake.raw
.endc
.end
