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
any width, so the 0.1 V target of the architecture (section Bias) is not met as the model reports it.

The pre-driver and driver references later moved to 1 mA and the output reference to
0.625 mA, which raises their Vbe by up to 18 mV, and the filtered mirror rail drops another
10 mV. In a scratch operating point at slow_cold the three references get 6, 7 and 9% less
than set, and the output units run at 2.36 mA against 2.5 mA. Every corner of the benches runs
with that error. The mirror needs more headroom or a lower-Vdsat output device, and the case is
kept in the crossings row of `signoff/pending`.

The figures come from scratch DC and transient runs of the schematic netlists at each corner.
