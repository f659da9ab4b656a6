ricker-tx two-port S-parameters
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

* PORTS
vport1 emf1 0 dc 0 ac 1
rport1 emf1 p1 50
vport2 emf2 0 dc 0 ac 0
rport2 emf2 p2 50
xdut p1 p2 vcc iref en 0 det ref ricker_tx
* DETECTOR OUTPUTS
* Each into an ADC input
cadc_det det 0 1p
radc_det det 0 1meg
cadc_ref ref 0 1p
radc_ref ref 0 1meg

.control
set num_threads=1
ac lin 259 1e9 130e9
write sp1.raw v(p1) v(p2)
alter vport1 ac=0
alter vport2 ac=1
ac lin 259 1e9 130e9
write sp2.raw v(p1) v(p2)
.endc
.end
