# Mirror output low at slow_cold

With a plain diode-connected input, the mirror's outputs gave 4.7% less than the set current at
slow_cold and 1.08 V.

## Cause
The input device sat at a Vds equal to its Vsg, about 0.52 V, while the outputs sat at about
0.18 V under the npn13G2 references, so channel-length modulation pulled the ratio.

## Fix
The input drain is held about 0.16 V above its gate by a 1.55 kohm rppd, which puts its Vds in
the middle of the range the outputs see, and L went from 1 um to 1.5 um. The error fell to
2.6% at slow_cold. The kit's model keeps |Vdsat| above 0.1 V (about five thermal voltages) at
any width, so the 0.1 V target of the plan is not met as the model reports it.

The pre-driver and driver references later moved to 1 mA, which raises their Vbe by about
18 mV, and the filtered mirror rail drops another 10 mV. At slow_cold those two references now
get about 6% less than set. The quiescent bench at typ and the compress bench at every corner
run with that error.
