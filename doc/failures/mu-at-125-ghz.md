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
