# Crossing corners

CI runs the benches at typ, slow_hot, slow_cold and fast_cold. Before the corners count as
closed, each block's shortest bench also runs once at the crossings that the specification's
ranges allow. For the amplifier these are sparams, stability and function. For pa_bias it is
the bias deck. `make crossings` runs them with `benches/crossings.toml`, which CI does not read.

## Corners

- Slow and cold (ss, 1.08 V, -20 C, res, cap and hbt wcs) is slow_cold itself. CI runs the
  amplifier benches there, so only the bias deck runs there in this run.
- fast_hot_low is ff, 1.08 V, 85 C, with res, cap and hbt bcs.
- passives_slow has res and cap wcs against hbt bcs, at ff, 1.32 V and -20 C. The fast
  transistors give the most gain there, so mu and the input match are nearest their limits,
  and the slow passives detune the matches against the fast devices.
- passives_fast has res and cap bcs against hbt wcs, at ss, 1.08 V and 85 C, where the gain
  and S21 are lowest.
- capacitors_typical and capacitors_slow have res and hbt bcs with typical or slow capacitors,
  at ff, 1.32 V and -20 C. The capacitors move the input match's resonance near 45 GHz against
  the fast pre-driver.

The bias deck also runs at the four CI corners, since no CI bench reports the bias.

## Bias deck

`benches/bias.sp` has the same harness as the other decks (supply through 0.5 nH and 0.2 ohm,
100 uA reference with 1 Mohm across it, 50 ohm at both ports) and no drive. A failed operating
point can turn into a transient one without any message, so the deck runs 4 ns of transient
after it. `ricker_tx.bias` then averages the last quarter of the run and fails if any figure
moved from the quarter before.

- The reference collector voltages are the mirror outputs `ib_pre`, `ib_drv` and `ib_out`.
- Each mirror error is the PMOS model's own drain current against its set current. The set
  current is 100 uA times the output device's W·m/L over the input device's W/L, both read
  from the netlist, which gives ten units for each of the three outputs now. The 1 Mohm across
  the reference adds 0.5 to 0.9% to the input current, and that is part of the error.
- Each idle collector current is the DC current of the inductor in series with that collector.
  These are the choke of pa_match_12 for the pre-driver and the top level's collector wiring
  inductors for the driver and the output array. In the parallel-loss form of ind_q15 the
  inductor alone carries the DC current.

## Results

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | fast_hot_low | passives_slow | passives_fast | capacitors_typical | capacitors_slow | Met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s21_center (dB) | at least 13 | CI | CI | CI | CI | 23.05 | 30.32 | 15.27 | 29.75 | CI | yes |
| s21_band (dB) | at least 10 | CI | CI | CI | CI | 22.55 | 30.30 | 14.68 | 29.54 | CI | yes |
| s11_band (dB) | at most -8 | CI | CI | CI | CI | -12.31 | -14.93 | -14.05 | -11.20 | CI | yes |
| s22_band (dB) | at most -5 | CI | CI | CI | CI | -7.31 | -10.94 | -7.28 | -9.79 | CI | yes |
| mu | at least 1.05 (1.10 aimed) | CI | CI | CI | CI | 1.177 | 1.140 | 1.176 | 1.169 | CI | yes |
| nyquist | at most 0 | CI | CI | CI | CI | 0 | 0 | 0 | 0 | CI | yes |
| gain_tran (dB) | at least 13 | CI | CI | CI | CI | 23.03 | 30.26 | 15.25 | 29.69 | CI | yes |
| highest reference collector (V) | under 0.9 when cold | 0.849 | 0.811 | 0.894 | 0.876 | 0.787 | 0.877 | 0.810 | 0.876 | 0.876 | yes |
| worst mirror error (%) | at most 3 at slow_cold | +1.63 | -0.24 | -4.10 | +3.80 | +2.01 | +4.66 | -0.70 | +3.80 | +3.80 | no |
| pre-driver idle current (mA) | none | 4.21 | 4.00 | 3.88 | 4.47 | 4.19 | 4.49 | 3.99 | 4.47 | 4.47 | |
| driver idle current (mA) | none | 16.60 | 15.46 | 15.27 | 17.81 | 16.62 | 17.95 | 15.33 | 17.81 | 17.81 | |
| output idle current (mA) | none | 16.42 | 15.34 | 15.12 | 17.50 | 16.47 | 17.57 | 15.27 | 17.50 | 17.50 | |

"CI" marks a figure that `signoff run` judges at that corner on every landing, so this run does
not repeat it. capacitors_slow is one of the CI corners now, and the same run gave it S21 of
30.67 dB, mu of 1.135 at 45 GHz and no encirclement. A negative mirror error means the output
gives less than its set current. The 0.9 V bound on a cold reference collector is the
specification's. The 3% bound on the mirror is the one that the bias design works to at
slow_cold, and it is not a specification row.

Every figure comes from one `make crossings` on the circuits of commit f2e329b, with the
detector's tap and the retuned pa_match_out in place, pa_core and pa_detector from their
extracted layouts and every other block from its schematic. That is `signoff sim
benches/crossings.toml sparams stability function bias --corner
fast_hot_low,passives_slow,passives_fast,capacitors_typical,capacitors_slow -j 2` and
`signoff sim benches/crossings.toml bias --corner typ,slow_hot,slow_cold,fast_cold -j 2`.

No block stops working and no row of the specification is missed at any crossing. mu is at
least 1.134 with no encirclement, and S21 at 61.5 GHz is 2.3 dB over its limit at passives_fast,
the least of the crossings. Against the run of commit 0eb1b7d without the tap, the tap and the
retune cost 0.01 dB of S21 and 0.02 dB of s22_band at passives_fast, and up to 0.025 of mu
(1.201 to 1.176 at fast_hot_low and passives_fast, 1.160 to 1.140 at passives_slow). The bias
figures did not move. The mirror misses the 3% that the bias
design works to: it gives 4.1% less than set at slow_cold and 4.7% more at passives_slow. The
short L = 0.9 um mirror of the power-down mode widened its spread across corners, and the idle
currents stay within 3.9 to 4.5, 15.3 to 18.0 and 15.1 to 17.6 mA. It stands in
`signoff/pending` as mirror_error.

The crossings failed on the design with the shared core ground (mu 0.37 with two
encirclements at capacitors_slow, 0.92 with two at passives_slow, 0.80 at capacitors_typical,
on commit 93798a2). The note "Crossing stability" gives the loops and the fix. The two cases of
design review case 20, fast transistors with typical or with slow capacitors, are the crossings
capacitors_typical and capacitors_slow.

## RF MIM run

`make rfcmim` writes copies of the circuits into `build/rfcmim/` with the RF-path capacitors as
the kit's cap_rfcmim, with its substrate terminal on the ground net (gnd at the time, vss now). These are the DC blocks and shunt
capacitors of the four matches, the 2f0 trap capacitor and the eight ballast bypasses. It then
runs sparams and function at typ on `benches/rfcmim.toml`, which points the schematics at those
copies, and on the plain circuits, and prints the differences (`ricker_tx.rfcmim compare`). Both
runs use the schematic core, since the drawn core's extraction knows nothing of the RF model.

| Row | cap_cmim | cap_rfcmim | Difference |
|---|---|---|---|
| s21_center (dB) | 24.37 | 23.98 | -0.39 |
| s21_band (dB) | 23.47 | 22.72 | -0.75 |
| s11_band (dB) | -16.33 | -16.27 | +0.06 |
| s22_band (dB) | -10.88 | -12.86 | -1.98 |
| gain_tran (dB) | 24.33 | 23.94 | -0.39 |

These figures come from one `make rfcmim` on the circuits of commit 68a5307. The plate and feed
inductance of the RF model costs 0.4 dB at 61.5 GHz and 0.75 dB at the band's worst edge, and
every row stays met. mu from the sparams bench's two-port fell from 1.230 to 1.076 in the
parallel-loss form, still over 1.05.

An earlier run, on the intermediate circuits, lost 5.5 dB, nearly all of it in a 198 fF shunt
capacitor of pa_match_12 that the RF model makes act as about 335 fF at 61.5 GHz. The retuned
match uses 149 fF there.

Three capacitors are smaller than the 7 um that the kit's RF model is stated for: the DC block of
pa_match_12 (6.05 um) and the shunt capacitors of pa_match_23 (5.36 um) and pa_match_in
(4.28 um). Their RF figures are extrapolated, and the script prints such cases as notes.
