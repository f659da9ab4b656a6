ricker-tx output collector peak over both enable edges at the P1dB drive
.include circuits/ricker_tx.spice

* DRIVE LEVEL
* 0.2 dB over the input P1dB at fast_cold and 1.32 V from the compress bench (-16.90 dBm,
* extracted core, schematic elsewhere)
.param pin_dbm = -16.7
.param emf = {sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}

* SUPPLY
vsup sup 0 {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2

* ENABLE AND REFERENCE
* en through the control's 1 kohm with 100 ps edges, IREF ramped with it over 1 ns. The
* on-phase covers the wake-up at fast_cold and about 20 ns of settled drive.
ven enable 0 pwl(0 0 1n 0 1.1n 1.2 151n 1.2 151.1n 0)
ren enable en 1k
iref iref 0 pwl(0 0 1n 0 2n 100u 151n 100u 152n 0)
rref iref 0 1meg

* DRIVE
* 50 ohm source with a 100 ps envelope ramp, applied before en rises and kept through shut-down
bdrive src 0 v = {emf} * min(time / 100p, 1) * sin(2 * pi * 61.5e9 * time)
rsrc src rfin 50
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
save i(vsup) v(enable) v(xdut.core_out_c)
tran 0.25p 165n 0 0.25p
write mode.raw
.endc
.end
