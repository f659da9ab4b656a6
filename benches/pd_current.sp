ricker-tx supply current in power-down
.include circuits/ricker_tx.spice

* SUPPLY
vsup sup 0 {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2

* ENABLE AND REFERENCE
* en held low by the control through its 1 kohm, and the reference generator gated off
ven enable 0 0
ren enable en 1k
iref iref 0 dc 0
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

* An operating point that fails becomes a transient one without a word, so the current is
* read at the end of a transient, and the post script fails the run if it still moves.
.control
set num_threads=1
set filetype=binary
save i(vsup) v(enable)
tran 1n 300n 0 5n
write pd.raw
.endc
.end
