ricker-tx bias at idle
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

* IDLE VALUES
* An operating point that fails becomes a transient one without a word, so the values are
* read at the end of a transient, and the post script fails the run if they still move.
.control
set num_threads=1
set filetype=binary
* mirror devices, then the inductors that carry each stage's collector current
save v(xdut.ib_pre) v(xdut.ib_drv) v(xdut.ib_out)
+ @n.xdut.xbias.xmpre.nsg13_lv_pmos[ids] @n.xdut.xbias.xmpre.nsg13_lv_pmos[vds]
+ @n.xdut.xbias.xmpre.nsg13_lv_pmos[vdss]
+ @n.xdut.xbias.xmdrv.nsg13_lv_pmos[ids] @n.xdut.xbias.xmdrv.nsg13_lv_pmos[vds]
+ @n.xdut.xbias.xmdrv.nsg13_lv_pmos[vdss]
+ @n.xdut.xbias.xmout.nsg13_lv_pmos[ids] @n.xdut.xbias.xmout.nsg13_lv_pmos[vds]
+ @n.xdut.xbias.xmout.nsg13_lv_pmos[vdss]
+ l.xdut.xmatch_12.xlchoke.lcore#branch l.xdut.xwire_drv_c.lcore#branch
+ l.xdut.xwire_out_c.lcore#branch
tran 10p 4n 0 20p
write bias.raw
.endc
.end
