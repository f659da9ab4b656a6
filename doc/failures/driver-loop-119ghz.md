# Driver input loop near 119 GHz

After the power-down mirror (L = 0.9 um) was merged with the retuned matches, the stability
bench stopped at fast_cold. In the series-loss form the phase of 1 + G at the driver base probe
turned 0.30 turn between two points near 119.4 GHz, which the bench refuses as a sweep too
coarse to count.

## Cause
The shorter mirror gives the references about 1.4% more current at fast_cold, which moved a
narrow feature of the driver's input loop onto the edge. At the earlier 400 points a decade it
showed only as the phase jump. A scratch copy of the stability bench at 12800 points a decade
counted two encirclements at the driver base and collector probes without a damper, so the
loop was unstable there and not merely under-sampled. A 10 um shunt switch at the pre-driver
base, tried for pd_isolation, gave the same two encirclements even with the damper.

## Fix
pa_match_12 carries a 27 ohm rsil in series with 280 pH and 6.3 fF from the driver base to vss,
resonant near 119 GHz and a small capacitance in band. With it the fine sweep counts no
encirclement at any CI corner, and the smallest |1 + G| near 119 GHz is 0.38. The stability
probes now sweep at 12800 points a decade (49 s of CPU at fast_cold). S22 at fast_cold moved from
-5.72 to -5.29 dB, against the -5 dB limit. The figures are from scratch `signoff sim` runs of
commit 9122c73 and its copies (extracted core, schematic elsewhere) and from the CI run of
cb041e3.

## Later
With the driver's return drawn apart from the array's, the feature near 119 GHz no longer
encircles at any of the nine corners of the crossings, and the 119 GHz arm was removed (note
"Crossing stability"). The probes still sweep at 12800 points a decade.
