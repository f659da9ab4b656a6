# mu fell to 1.02 near 125 GHz

With the series-loss inductor form at fast_cold, mu reached only 1.02 between 115 and 130 GHz,
against the specification's 1.05. |S22| was 0.98 there.

## Cause
The shunt arm of the output match is tuned to resonate near 2f0, so that the port does not
spoil the collector's 2f0 termination. At resonance the arm shorted the match's inner node
with almost no loss, and the port saw only the DC block in front of a short. mu can be no more
than 1/|S22|.

## Fix
A 3 ohm rsil in series with the arm (`xrarm` in `pa_match_out`) bounds |S22| near 0.93 at
resonance. It costs about 0.4 dB of gain in band.

The figures come from the stability bench on the schematic netlists at fast_cold (`signoff sim signoff/ricker_tx.toml stability --corner fast_cold`).

## The same limit with the final network
The load pull's network has no lossy arm, and its low-pass section is almost lossless near
130 GHz. With it, |S22| reached 0.96 there at slow_hot in the series-loss form and mu fell to
1.04. A 1.5 ohm resistor in the 2f0 trap made it worse (1.03), because the trap then stopped
holding the port's reflection down. A 50 ohm arm at the port (`xrhf`, `xlhf`, `xchf` in
pa_match_out), series resonant near 125 GHz, brought mu to 1.12 or more at every corner and in
both loss forms. It costs 0.05 dB of S21 at 61.5 GHz.

A tuning run of the interstage matches on the way there checked fast_cold in the series-loss
form only. Its result was unstable at fast_cold in the parallel-loss form (mu of -2.7 at
42 GHz, |S11| of 1.13). The tuning cost now holds mu in both forms at typ, slow_hot and
fast_cold.

These figures come from scratch AC runs of the whole amplifier with the extracted core, and
from the stability bench at the four corners.
