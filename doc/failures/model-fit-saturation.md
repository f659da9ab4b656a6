# The model's first fit failed at slow_cold and fast_cold

The first cut of the model bench fitted Rapp's AM-AM with a cubic term to every level of its
sweeps. At typ and slow_hot it passed. At slow_cold the fitted output folded over inside the
sweep, and at fast_cold the fit missed a level by 6.3 dB.

## Cause
The sweeps run on one grid up to -9 dBm at every corner. At fast_cold the input P1dB is near
-18 dBm, so the top levels are 9 dB past compression, where the output is flat at its
saturated power. Rapp's form with a cubic term cannot follow both the soft compression under
P1dB and that flat top. With a negative k3 the fit bent the curve down at the top levels, and
at slow_cold it turned it over before the last level.

## Fix
The fit takes only the levels up to 4 dB past each sweep's own input P1dB, and a penalty keeps
the fitted output rising up to 1 dB above the highest of them. The model refuses inputs above
that level. The 16-QAM peaks stay 0.4 dB under the input P1dB, so the EVM never reaches the
unfitted part. The worst miss over the fitted levels is now 0.22 dB (fast_cold), and a miss over
0.5 dB stops the bench.

The figures come from scratch model bench runs of the first cut at the four corners, and the
fixed fit's from the results' run of commit 2cccad2, both on the extracted core with every
other block from its schematic. `doc/behavioural-model.md` has the rest.
