# Output stage load pull

Several faults were met while the output stage and its load pull were set up.

- Loads were first defined at the `c` port. The 18 pH collector wiring adds +j6.9 ohm at f0,
  so the grid was misleading. The reflection coefficient is now taken at `arr_c`, on the array
  side of the wiring, against a 5 ohm reference.
- At extreme loads (peaks of 2.1 to 2.5 V) a 2.5 to 5 GHz envelope wobble left points
  unsettled by 0.056 dB. The grid no longer visits those loads. The wobble was not cured, so
  such a point still fails the run.
- A base feed of 150 ohm let its drop rise 8 to 12 mV at the compressed drive, because the
  base current climbs as the collector current nears the high-injection knee. At 90 ohm it
  rises 3.2 mV, which is 10.7 times the base impedance and costs about 0.5 dB of gain.
- A plain low-pass match presented a lossy low impedance at 2f0 that overrode the trap. The
  match's shunt arm now resonates near 2f0 and the trap is tuned to cancel the wiring.

The figures come from `make loadpull` and scratch AC runs of the output stage on the schematic netlists at typ.
