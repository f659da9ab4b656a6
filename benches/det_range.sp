pa_detector at 61.5 GHz, driven as from the antenna port
.include circuits/pa_detector.spice

* SUPPLY
vsup sup 0 {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2

* ENABLE
* held high by the control's 1.2 V level through its 1 kohm
ven enable 0 1.2
ren enable en 1k

* DRIVE
* The EMF is twice the port voltage of each level, so the port sees 25 ohm as it does with the
* amplifier's network behind it. The levels come from ricker_tx.detector, which writes this deck.
venv env 0 pwl(
+ 0.000000e+00 0.000000e+00
+ 8.000000e-09 0.000000e+00
+ 8.100000e-09 2.000000e-01
+ 1.610000e-08 2.000000e-01
+ 1.620000e-08 2.517851e-01
+ 2.420000e-08 2.517851e-01
+ 2.430000e-08 3.169786e-01
+ 3.230000e-08 3.169786e-01
+ 3.240000e-08 3.990525e-01
+ 4.040000e-08 3.990525e-01
+ 4.050000e-08 5.023773e-01
+ 4.850000e-08 5.023773e-01
+ 4.860000e-08 6.324555e-01
+ 5.660000e-08 6.324555e-01
+ 5.670000e-08 7.096268e-01
+ 6.470000e-08 7.096268e-01
+ 6.480000e-08 7.962143e-01
+ 7.280000e-08 7.962143e-01
+ 7.290000e-08 8.933672e-01
+ 8.090000e-08 8.933672e-01
+ 8.100000e-08 1.002374e+00
+ 8.900000e-08 1.002374e+00
+ 8.910000e-08 1.124683e+00
+ 9.710000e-08 1.124683e+00
+ 9.720000e-08 1.261915e+00
+ 1.052000e-07 1.261915e+00
+ 1.053000e-07 1.415892e+00
+ 1.133000e-07 1.415892e+00
+ 1.134000e-07 1.588656e+00
+ 1.214000e-07 1.588656e+00
+ 1.215000e-07 1.782502e+00
+ 1.295000e-07 1.782502e+00
+ 1.296000e-07 2.000000e+00
+ 1.376000e-07 2.000000e+00
+ 1.377000e-07 2.244037e+00
+ 1.457000e-07 2.244037e+00
+ 1.458000e-07 2.517851e+00
+ 1.538000e-07 2.517851e+00
+ 1.539000e-07 2.825075e+00
+ 1.619000e-07 2.825075e+00
+ 1.620000e-07 3.169786e+00
+ 1.700000e-07 3.169786e+00
+ 1.701000e-07 3.357608e+00
+ 1.781000e-07 3.357608e+00
+ )
bdrive src 0 v = v(env) * sin(2*pi*61.5e9*time)
rsrc src rf 50
rload rf 0 50

* ADC INPUTS
cdet det 0 1p
radc_det det 0 1meg
cref ref 0 1p
radc_ref ref 0 1meg

xdut rf det ref en vcc 0 pa_detector

.control
set num_threads=1
set filetype=binary
save v(det) v(ref) v(rf) v(env) vsup#branch
tran 5.000000e-13 1.781000e-07 0 5.000000e-13
write det_range.raw v(det) v(ref) v(rf) v(env) i(vsup)
.endc
.end
