ricker-tx two-port S-parameters in power-down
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
set filetype=binary
ac lin 15 58e9 65e9
write sp1.raw v(p1) v(p2)
alter vport1 ac=0
alter vport2 ac=1
ac lin 15 58e9 65e9
write sp2.raw v(p1) v(p2)
.endc
.end
