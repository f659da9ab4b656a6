# Output P1dB short of 2 dBm

The specification asks for at least 2 dBm of output 1 dB compression at every corner. Three
attempts have been recorded, each measured by the compress bench (`signoff sim ... compress`,
schematic netlists).

| Attempt | Change | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 1 | load pull's load, 2.5 ohm at the array, 16 mA idle | -1.31 | -4.69 | -3.35 | 4.06 |
| 2 | 4.5 ohm at the array, 20 mA idle | 1.51 | -1.31 | 0.13 | 5.54 |
| 3 | as 2, with the output match's arm resistor cut from 3 to 1.6 ohm | 1.58 | -1.21 | not run | not run |

Figures are dBm at the 50 ohm port.

## Cause
The load pull ran at a fixed drive of 0 dBm, deep in compression, and picked the load with the
most power there. At 2.5 ohm the output stage is current limited: it compresses by 1 dB near
28 mA of fundamental current, about 1 mW at the collector. Sweeping the stage alone to its own
P1dB showed that the power grows steeply with the load while the collector peak at 1.32 V
grows about 0.08 V per ohm.

| Load at the array | Idle | Stage P1dB at the collector | Peak at 1.32 V |
|---|---|---|---|
| 2.5 ohm | 16 mA | 0.85 dBm | 1.42 V |
| 4 ohm | 16 mA | 4.80 dBm | 1.51 V |
| 5 ohm | 16 mA | 7.01 dBm | 1.59 V |
| 6 ohm | 16 mA | 9.15 dBm | 1.70 V |
| 4.5 ohm | 20 mA | 6.24 dBm | 1.54 V |

In the whole amplifier at typ, the output stage's gain has dropped 0.7 dB and the driver's
0.4 dB at the amplifier's P1dB, so both stages share the compression. The output match loses
1.8 dB, of which the lossy 2f0 arm takes about 0.7 dB, and the 18 pH collector wiring with Q of
15 adds more. At slow_hot the stage compresses at only about 31 mA of fundamental current.

## Fix so far
Attempt 2 is kept: 4.5 ohm at the array and the output reference at 0.625 mA for 20 mA of idle
current. Attempt 3 gained only 0.07 dB and cut the least mu from 1.11 to 1.06, so it was
reverted. The quiescent power is now 47.8 mW against 50 mW, which leaves no room for more
idle current in the driver.

The row stays in `signoff/pending`. What is left to try: a lower-loss output match (a separate
lossless shunt capacitor with a larger arm inductor), a driver at 16 mA paid for by a smaller
pre-driver, and a load that tracks the collector peak at fast_cold rather than at typ.

Attempt 1 is from the first whole `signoff run`, attempts 2 and 3 from `signoff sim signoff/ricker_tx.toml compress` at the named corners, and the stage table from scratch transient runs of the output stage alone at typ, all on the schematic netlists.
