# Transient results moved with the step size

On a two-stage test circuit, the gain at -17 dBm moved by 0.8 dB with the step size, the supply
current by 10% and the delivered input power by a factor of 2.

## Cause
ngspice's default reltol of 1e-3 lets the rectified bias current drift during the long
transients that the HBT's thermal time constant needs.

## Fix
Every bench runs with reltol = 1e-4 (the `[spice]` options of the configuration, and the
compress and load pull decks). With it, a step of T/64 agrees with reltol = 1e-5 to 0.02 dB.
T/32 reads 0.06 dB low, so T/64 stays.

The figures come from compress bench runs on a two-stage test circuit (`tests/cases/compress_standin.spice`), schematic.
