ricker-tx quiescent supply power
.include circuits/ricker_tx.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2
iref iref 0 dc 100u
rref iref 0 1meg

* ENABLE
* held high by the control's 1.2 V level through its 1 kohm
ven enable 0 1.2
ren enable en 1k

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
tran 10p 20n 0 50p
meas tran isupply avg i(vsup) from=15n to=20n
let pdc_mw = -1000 * mean(v(sup)) * isupply
echo "pdc_mw = $&pdc_mw"
.endc
.end
