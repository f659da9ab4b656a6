# First cut oscillated near 12 and 25 GHz

The first whole-amplifier transient with no drive oscillated at about 11.5 GHz, and the
quiescent bench read 54 mW instead of about 40 mW. Its matches had been tuned on a cascade of
the stages' own two-port data, which predicted mu above 1.1 at every frequency.

## Cause
Two reverse paths that the cascade left out closed a loop from the output stage back to the
pre-driver.

- The mirror's wide output devices couple their source rail into the reference nodes through
  their drain junctions. The output stage's supply ripple on vcc reached the pre-driver base
  that way.
- All chokes returned to the one vcc node, so the output stage's collector current modulated
  the pre-driver and driver collectors.

With the mirror replaced by ideal current sources and the interstage chokes fed from ideal
supplies, the same matches gave mu of 1.04, as the cascade had predicted.

## Fix
- `pa_bias` runs from its own rail behind 3.9 ohm and 3.8 pF.
- The chokes of `pa_match_12` and `pa_match_23` return to local rails fed through 22 and
  8 ohm, each with its own damped bypass.
- The matches were then tuned on the whole amplifier in ngspice, with mu over 1 to 130 GHz at
  typ, slow_hot and fast_cold (both inductor loss forms) in the cost, and the gain below
  40 GHz held 12 dB under the in-band gain.

The stability bench (`make stability`, and `signoff run` at every corner) covers it.

All figures in this note come from the schematic netlists, in `signoff sim` runs of the quiescent and stability benches and in scratch AC runs of the whole amplifier at typ and fast_cold.
