# Wake-up boost held on in steady state

Two trial sizes of the wake-up boost, on a trial mirror with L = 1 um, left the reference
currents far above their set value. With the probe's sense resistor at 26 kohm the references
settled 27% high at fast_cold and 3% high at typ. At 22 kohm, with a boost half again as wide,
they settled 51% high at fast_cold and 23% high at typ. The wake-up times looked good (21 to
96 ns), so only the settled currents showed it.

## Cause
The boost stops when the probe's sense node crosses the NOR's threshold, which is about half
the mirror rail and so rises with it. With the smaller resistor the settled probe current could
not lift the sense node over that threshold at 1.32 V. The boost, the gate line and the probe
then formed a loop that held the sense node at the threshold, with the boost sinking a steady
current from the gate line beside IREF.

## Fix
The sense resistor is 55 kohm, so the settled sense node sits 0.99 to 1.12 V, close to the rail
and about twice the threshold at every corner. The boost now turns off at 54 to 86% of the
final current and the settled references match the mirror without a boost to 0.01%.

The figures come from scratch transient runs of pa_bias alone with three npn13G2 reference
loads, at typ, slow_hot, slow_cold and fast_cold. The bias deck at every corner, crossings
included, is the check that shows a boost stuck on, since it prints each mirror output's error.
