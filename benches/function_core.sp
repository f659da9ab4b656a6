ricker-tx carrier at -35 dBm, extracted core
* As benches/function.sp, for signoff/pa_core.toml, where pa_core is the only listed cell: signoff supplies
* its extracted netlist, and this deck includes every other block's schematic itself.
.include circuits/ind_q15.spice
.include circuits/pa_bias.spice
.include circuits/pa_predriver.spice
.include circuits/pa_match_in.spice
.include circuits/pa_match_12.spice
.include circuits/pa_match_23.spice
.include circuits/pa_match_out.spice
.include circuits/pa_detector.spice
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

* DRIVE
* 11.25 mV peak EMF behind 50 ohm is -35 dBm available, ramped over 100 ps
venv env 0 pwl(0 0 100p 11.25m)
bdrive src 0 v = v(env) * sin(2 * 3.14159265358979 * 61.5e9 * time)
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
tran 0.254p 2n 0 0.254p
write function.raw v(rfout) v(env)
.endc
.end
