# Output P1dB short of 2 dBm

The specification asks for at least 2 dBm of output 1 dB compression at every corner. The first
cut missed it at typ, slow_hot and slow_cold. Each attempt below was measured by the compress
bench, and the figures are dBm at the 50 ohm port.

| Attempt | Change | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 1 | load pull's load at a fixed drive, 2.5 ohm at the array, 16 mA idle | -1.31 | -4.69 | -3.35 | 4.06 |
| 2 | 4.5 ohm at the array, 20 mA idle | 1.51 | -1.31 | 0.13 | 5.54 |
| 3 | as 2, with the output match's arm resistor cut from 3 to 1.6 ohm | 1.58 | -1.21 | not run | not run |
| 4 | 8 ohm at the array through an 8 ohm rppd collector feed, 20 mA idle, first-cut interstage matches | 6.96 | 3.96 | not run | 9.81 |
| 5 | 16 mA idle with every reference at 0.5 mA an emitter, interstage matches retuned on the extracted core | 5.65 | 2.05 | 2.34 | 9.86 |
| 6 | a load pull run's load through an 11 ohm feed, and a 16 mA driver | 7.32 | 4.27 | 5.14 | 9.90 |
| 6, final | as 6, with the pre-driver's base feed at 135 ohm (design review, case 20) | 7.32 | 4.30 | 5.15 | 9.88 |

Attempts 1 to 3 were measured against the gain at -35 dBm, which reads P1dB up to 1.5 dB high
(design review, case 12). Attempts 4 to 6 use the flat two-level reference.

## Cause
Three faults held the first cut back.
- The load pull ran at a fixed drive, so it chose a low load that was far into compression.
- The 4.5 ohm network lost 1.9 to 2.7 dB, much of it in a lossy 2f0 arm across the fundamental
  path.
- At 4.5 ohm the fast_cold collector peak capped the load, and slow_hot could not deliver its
  current into it.

Attempt 5 lost ground at slow_hot for two further reasons. The extracted core adds about 45 fF at
the array's collector, which made the 8 ohm load slightly capacitive. The driver also gave
0.4 dB of the amplifier's 1 dB at slow_hot (`doc/compression-budget.md`). Since the output
stage compresses softly, each 0.1 dB that the driver takes moves the amplifier's P1dB down by
several tenths of a dB.

## Fix
- The collector feed drops more as the rectified current rises, so the fast_cold peak stays
  under 1.6 V at a load that lets slow_hot deliver its current.
- The load pull sweeps every grid point to its own P1dB. The network was sized for an
  intermediate run's choice, 12.6 + j4.0 ohm with the 11 ohm feed, with the core's collector
  capacitance resonated out, and presents about 12.1 + j6.3 ohm at typ.
- The driver runs at 16 mA in eight units.

The slow_hot comparison behind attempt 6 came from `signoff sim ... compress --corner slow_hot
--samples 0` on copies of the circuits. It gave 2.24 dBm with the schematic core and 2.92 dBm
with a 16 mA driver. With the extracted core it gave 2.38 dBm at 8 ohm with the capacitance
resonated out, 2.86 dBm at 9.0 + j2.7 ohm and 2.87 dBm at the intermediate load pull choice.

Attempts 1 to 3 are from the first cut's runs. Attempts 5 and 6 are from whole `signoff run`s on
the extracted core with the schematic pre-driver (the final row is the run that the README
names), and attempt 4 is from `signoff sim` on the schematic netlists.
