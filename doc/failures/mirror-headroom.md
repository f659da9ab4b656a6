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

The pre-driver and driver references later moved to 1 mA in one emitter and the output
reference to 0.625 mA, which raised their Vbe by up to 18 mV, and the three references got 6, 7
and 9% less than set at slow_cold.

## Second fix
- Every reference runs at 0.5 mA an emitter (Nx = 2 for 1 mA), so the stages run at their
  references' density and the output array idles at 16 mA. The cold references sit at 0.893 to
  0.894 V.
- The mirror devices are 2 um long instead of 1.5 um, with the width scaled to keep W/L.

The error is now -2.6% at slow_cold and +2.4% at fast_cold, and the mirror outputs keep 0.167 V
against a |Vdsat| of 0.134 V.

The first figures come from scratch DC and transient runs of the schematic netlists. The second
fix's come from the bias deck (`signoff sim benches/crossings.toml bias --corner slow_cold,fast_cold`).
