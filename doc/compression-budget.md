# Compression budget

We split the amplifier's 1 dB of compression between its stages at the two corners that bound
output power. slow_hot has the least current and supply, and fast_cold the most current and the
highest collector peak. Each stage's share is the change of its voltage gain, collector over
base at the fundamental, between the small-signal reference and the amplifier's P1dB. The
shares of the stages do not add up to 1 dB exactly, because the matches between them also move
as the stages' impedances change with drive.

## At the amplifier's P1dB

| Figure | slow_hot, attempt 5 | slow_hot, final | fast_cold, final |
|---|---|---|---|
| input P1dB (dBm) | -11.13 | -11.17 | -18.05 |
| output P1dB (dBm) | 2.05 | 4.27 | 9.90 |
| pre-driver gain change (dB) | +0.16 | -0.05 | -0.30 |
| driver gain change (dB) | -0.40 | -0.11 | +0.34 |
| output stage gain change (dB) | -0.78 | -0.88 | -1.36 |
| driver collector swing, peak (V) | 0.12 | 0.14 | 0.28 |
| array fundamental current (mA) | 22.9 | 28.3 | 50.7 |
| array DC current, idle to P1dB (mA) | 15.4 to 20.8 | 15.3 to 19.7 | 17.1 to 34.3 |
| array base bias sag (mV) | 3.5 | 2.7 | 1.1 |
| output network loss (dB) | 0.89 | 1.51 | 1.17 |

Attempt 5 is the design with the 8 ohm network and a 12 mA driver (`doc/failures/op1db-short.md`).
The final design has the load pull's network and a 16 mA driver.

## What it shows

- At slow_hot in attempt 5 the driver gave 0.40 dB of the 1 dB. The output stage compresses
  softly, about 0.1 dB of gain for each dB of drive near P1dB, so the driver's share pulled the
  amplifier's P1dB down by well over a dB. At 16 mA the driver's share is 0.11 dB, and the
  output stage sets the P1dB, as the plan intends.
- The array's base bias sags under 5 mV at every corner, so the base feed does not throttle the
  class-AB current rise. The array's DC current rises 29% at slow_hot and doubles at fast_cold.
- At fast_cold the pre-driver compresses 0.3 dB and the driver expands 0.34 dB, so the two
  cancel and the output stage alone sets the P1dB.
- The final network loses more than the 8 ohm one at slow_hot (1.51 against 0.89 dB), but the
  higher load lets the array deliver 28 mA at about 12 ohm instead of 23 mA at 8 ohm, which is
  worth more.

## Runs

The stage shares come from copies of the compress bench's final decks from the whole
`signoff run`s of attempt 5 and of commit 24080b5, the final design before the pre-driver's base
feed moved to 135 ohm (which gave 4.30 dBm at slow_hot in the README's run), with the stage
nodes saved as well, run again
in ngspice and read by a scratch script with `ricker_tx.fft`. The P1dB, currents, sag and loss
come from the compress bench itself. All are on the extracted core with the schematic
pre-driver.
