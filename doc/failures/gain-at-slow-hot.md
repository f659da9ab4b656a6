# Gain at slow_hot short of 13 dB

With the output network from the load pull and the stage densities of the architecture (ricker-tx architecture, section Bias), S21 at 61.5 GHz came
to 12.4 dB at slow_hot, under the specification's 13 dB.

## Cause
The load pull's load (2.5 ohm at the array) gives the output stage less gain than the 8 ohm of
the architecture's budget (section Budgets), and the match to it loses 1.2 dB. The stages also ran at 2 mA per Nx = 4
unit, well under the density of peak fT. The available gain of one unit at 61.5 GHz rises from
12.1 to 13.6 dB (typ) when its current goes from 2 to 4 mA.

## Fix
The pre-driver (one unit) and the driver (three units) run at twice the density, with their
references at 1 mA. Their stage currents stay at 4 and 12 mA, so the supply power grows only by
the extra 1 mA of reference current. S21 at slow_hot is now 14.5 dB.

The figures come from scratch AC runs of the schematic netlists and from the sparams bench at slow_hot (`signoff sim`).
