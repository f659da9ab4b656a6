# Load pull at a fixed drive chose too low a load

The first load pull drove every load at 0 dBm and picked 2.5 ohm at the array, the most power
at that drive whose peak stayed at 1.6 V at 1.32 V. In the whole amplifier this load gave an
output P1dB of -1.3 dBm at typ.

## Cause
At a fixed drive, low loads are compressed deep into the current limit while high loads are
not, so the peak limit was met by loads that are far past their own 1 dB point. The criterion
of the specification is the power at P1dB.

## Fix
The output stage was swept to its own P1dB at each load (table in `op1db-short.md`), and the
load was moved to 4.5 ohm at the array, where the peak at the stage's P1dB is 1.54 V at 1.32 V.
The load pull now drives every grid point by a staircase to its own P1dB, at slow_hot for
power and at fast_cold and 1.32 V for the peak (`make loadpull`, README section Output network
and load pull).

The figures come from `make loadpull` and the compress bench at typ, on the schematic netlists.
