# Driver collector crest over 1.6 V at fast_cold

After the core's ground retune raised the output P1dB at fast_cold to 11 dBm, the driver's
collector crest at that drive reached 1.66 V at fast_cold and 1.59 V at typ at 1.32 V. Every
collector is held to 1.6 V at the P1dB drive and 1.32 V, aiming at 1.55 V. The driver_peak row
now judges it at every corner.

## Cause
The driver's collector swing at the amplifier's P1dB is set by the drive that the array's base
needs, through the interstage match. The choke and the rail feed sit in shunt at the collector
and do not change that swing. At fast_cold the array delivers the most power, so the driver
swings about 0.41 V each way around its DC level. With the matches of that design, only a
lower DC level could bring the crest down, and the attempts below all work that way.

The driver runs near class A. At fast_cold its DC current rises by only about 2.5 mA from idle
to P1dB, to about 20 mA, so a feed resistor cannot follow the drive as the output's feed does, and
almost all of its drop is static. Whatever it takes off the crest at fast_cold it also takes off
the trough at slow_hot and 1.08 V, which was 0.776 V against a driver base near 0.80 V.

The old feed was 3.3 ohm of rsil 8 um wide. rsil's +3100 ppm/K and its process spread make it
2.6 ohm at fast_cold and 4.3 ohm at slow_hot, the wrong way round for this job.

## Resistor choice
The kit's three poly resistors compare as follows for a feed near 8 ohm at fast_cold (operating
point runs of the kit's models at each corner's temperature).

| Feed | typ | fast_cold | slow_hot | slow_cold | slow_hot over fast_cold |
|---|---|---|---|---|---|
| rsil 8 x 2.5 um, as it was | 3.29 ohm | 2.57 ohm | 4.27 ohm | 3.09 ohm | 1.66 |
| rsil 12 x 16.8 um | 10.47 ohm | 7.83 ohm | 14.06 ohm | 10.18 ohm | 1.80 |
| rppd 24 x 0.5 um, or two 48 x 0.5 um in series | 8.34 ohm | 7.89 ohm | 8.78 ohm | 8.96 ohm | 1.11 |
| rhigh 100 x 0.5 um | 8.45 ohm | 7.47 ohm | 8.84 ohm | 11.26 ohm | 1.18 |

- rsil moves with both process (6.02 to 7.98 ohm a square) and temperature (+3100 ppm/K).
- rppd's body moves 10 % either way over process and little with temperature (+170 ppm/K). Its contacts
  (35 ohm um an end) have no process spread and a negative temperature coefficient
  (-950 ppm/K), so at the shortest length, where they carry over a third of the value, the
  feed spreads only 11 % from fast_cold to slow_hot.
- rhigh falls with temperature (-2300 ppm/K), but its sheet spreads 1020 to 1700 ohm a square
  over process. At the shortest length an 8 ohm rhigh feed is 100 um wide, spreads 18 % from
  fast_cold to slow_hot, and rises to 11.3 ohm at slow_cold, where the cold and the slow sheet
  add. It was not run.

The rppd feed is sized for 0.42 mA/um, against the kit's 1.2 mA/um. A single 24 um device
would put 0.29 mA through each of its 70 contacts, at the kit's 0.3 mA, so it is drawn as two
48 um halves in series, which gives the same resistance at every corner.

## Attempts
Each figure is from `signoff sim signoff/ricker_tx.toml compress --corner CORNER --at vdd=V
--samples 0` on a scratch copy (extracted core, schematic elsewhere), at fast_cold and 1.32 V,
typ at 1.32 V and slow_hot at 1.08 V. drv_margin_db is a lower bound in every run, since the
driver's own 1 dB point lies beyond the sweep.

| Attempt | Feed | Corner | vdd (V) | Crest (V) | Trough (V) | op1db (dBm) | vc_peak (V) | drv_margin_db | S21 at 61.5 GHz (dB) | S22 in band (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| as built | rsil 8 x 2.5 um | fast_cold | 1.32 | 1.66 | 0.83 | 11.0 | 1.54 | | 27.36 | -5.29 |
| as built | rsil 8 x 2.5 um | typ | 1.32 | 1.59 | 0.882 | | | | | |
| as built | rsil 8 x 2.5 um | slow_hot | 1.08 | 1.215 | 0.776 | 4.32 | 1.169 | 0.40 | 13.55 | -9.94 |
| as built | rsil 8 x 2.5 um | slow_cold | 1.08 | 1.23 | 0.803 | 5.35 | | | | |
| 1 | rppd 24 x 0.5 um | fast_cold | 1.32 | 1.551 | 0.730 | 10.97 | 1.540 | 0.31 | 27.20 | -5.28 |
| 1 | rppd 24 x 0.5 um | typ | 1.32 | 1.486 | 0.790 | 9.24 | 1.499 | 0.36 | | |
| 1 | rppd 24 x 0.5 um | slow_hot | 1.08 | 1.138 | 0.705 | 4.22 | 1.168 | 0.40 | 13.49 | -9.69 |
| 2 | rppd 35 x 0.5 um | fast_cold | 1.32 | 1.601 | 0.776 | 10.99 | 1.540 | 0.30 | 27.26 | -5.29 |
| 2 | rppd 35 x 0.5 um | slow_hot | 1.08 | 1.185 | 0.748 | 4.28 | 1.169 | 0.40 | 13.53 | -9.82 |
| 3 | rsil 12 x 16.8 um | fast_cold | 1.32 | 1.552 | 0.731 | 10.97 | 1.540 | 0.31 | 27.20 | -5.27 |
| 3 | rsil 12 x 16.8 um | slow_hot | 1.08 | 1.049 | 0.623 | 4.08 | 1.165 | 0.40 | 13.41 | -9.54 |
| fix | two rppd 48 x 0.5 um | fast_cold | 1.32 | 1.551 | 0.730 | 10.97 | 1.540 | 0.31 | 27.20 | -5.28 |
| fix | two rppd 48 x 0.5 um | typ | 1.32 | 1.486 | 0.790 | 9.24 | 1.499 | 0.36 | | |
| fix | two rppd 48 x 0.5 um | slow_hot | 1.08 | 1.138 | 0.705 | 4.22 | 1.168 | 0.40 | 13.49 | -9.69 |
| fix | two rppd 48 x 0.5 um | slow_cold | 1.08 | 1.134 | 0.710 | 5.26 | 1.190 | 0.40 | | |

The as-built figures at fast_cold, at typ at 1.32 V and at slow_cold are from the CI run of commit cb041e3,
whose circuits are those of the attempts, and the rest from scratch runs. S21 and S22 come from
`signoff sim signoff/ricker_tx.toml sparams` at slow_hot and fast_cold on the same copies.

- Attempt 2 aimed at 1.60 V and missed by 0.6 mV.
- Attempt 3 reaches the same crest as attempt 1 with rsil, and costs slow_hot twice the trough
  (153 against 71 mV) and 0.24 dB of P1dB against 0.09 dB.
- In every attempt the driver swings 0.41 V each way at fast_cold, and the output's figures
  there do not move. The crest follows the feed's static drop alone, 20 mV an ohm.

## Fix
None of the feeds above is used. Every attempt ran on the design with the shared core ground,
where the array's 3 pH of emitter return took part of its base drive. With the driver's and
the array's returns drawn apart (the array's at 1.0 pH of its own) and the matches retuned for
the crossings (note "Crossing stability"), the array needs less base drive at the same output,
and the driver swings about 0.24 V each way at fast_cold's P1dB instead of 0.41 V. The rail
keeps its 3.3 ohm rsil feed.

| Corner | vdd (V) | Crest (V) | Trough (V) | op1db (dBm) | vc_peak (V) |
|---|---|---|---|---|---|
| fast_cold | 1.32 | 1.491 | 1.012 | 10.78 | 1.536 |
| capacitors_slow | 1.32 | 1.392 | 1.108 | 9.72 | 1.558 |
| typ | 1.32 | 1.417 | 1.057 | 8.21 | 1.474 |
| slow_hot | 1.32 | 1.373 | 1.070 | 5.46 | 1.426 |
| slow_cold | 1.32 | 1.378 | 1.117 | 5.91 | 1.434 |
| slow_hot | 1.08 | 1.126 | 0.850 | 4.33 | 1.168 |
| typ | 1.2 | 1.290 | 0.950 | 7.60 | 1.342 |

These figures are from `signoff sim signoff/ricker_tx.toml compress --samples 0` on commit
0eb1b7d (extracted core, schematic elsewhere), at 1.32 V at the five CI corners and at their
own supply at slow_hot and typ. The crest is at most 1.49 V, 0.11 V under the limit, and the
driver_peak row judges it at every corner.

## Which corner pays
No corner pays. The trough at slow_hot and 1.08 V rose from 0.776 to 0.850 V, and op1db there
is 4.33 dBm against 4.32 dBm before. Had the crest needed a static feed, slow_hot would have
paid, as the attempts show: a feed that brings fast_cold to 1.55 V lowers the slow_hot trough
to 0.705 V in rppd and to 0.623 V in rsil.

A lower driver gain at the fast corners was not tried. The crest follows the drive that the
array needs at its own P1dB, not the driver's gain, so it would help only by letting the driver
compress first at fast_cold, which gives up the driver's margin that the budget asks for.
