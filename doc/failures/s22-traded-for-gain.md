# S22 fell to -3.2 dB when the interstage matches were tuned for gain

With the 8 ohm output network in place, S22 was -9.1 dB at typ. The interstage and input matches
were then retuned on the whole amplifier for the most S21 at slow_hot, with S11 at typ and
slow_hot and mu in the cost. S21 at slow_hot rose from 10.5 to 17.3 dB, but S22 fell to -3.2 dB
at typ and S11 at fast_cold to -4.8 dB.

## Cause
The output array's output impedance depends on the source impedance that match_23 gives its base,
through its collector-base capacitance. A match that drives the array's base harder makes the
array look more negative-resistive from the port. The tuning cost held neither S22 nor any corner
but typ and slow_hot for S11, so it traded both away.

## Fix
The cost holds S11 at or under -10.5 dB and S22 at or under -6.5 dB at typ, slow_hot and
fast_cold in both inductor loss forms, and mu at or over 1.08. The matches were tuned again, the
last time with the extracted core in place. S21 at slow_hot settled near 14.2 dB with S22 at
-6.5 dB, and S22 improved again when the output network was set to the load pull's load.

The figures come from scratch AC runs of the whole amplifier (schematic netlists, later the
extracted core) and from `signoff sim signoff/ricker_tx.toml sparams` at the four corners.
