# ricker-tx

ricker-tx is a 61.5 GHz class-AB power amplifier for IHP SG13G2. It takes the modulated carrier
from a 50 ohm source and drives a 50 ohm antenna port from a 1.2 V supply (1.08 to 1.32 V) over
-20 to 85 C. Three common-emitter npn13G2 stages are biased from diode-connected npn13G2
references, which take their currents from an sg13_lv PMOS mirror of a 100 uA bench reference.
The output network presents 4.5 ohm to the output array. A transient load pull maps the output
stage's power at 1.2 V and its collector peak at 1.32 V over a grid of loads, and sweeps of the
stage to its own P1dB then set the load at the most power whose collector peak stays at or
under 1.6 V at 1.32 V. All circuits are hand-written SPICE run in ngspice 45.

```
 rfin - match_in - predriver - match_12 - driver - match_23 - output - match_out - rfout
                       |           |         |         |         |         |
                     ib_pre       vcc      ib_drv     vcc      ib_out     vcc
                       |                     |                   |
 iref ---------------- bias (PMOS mirror on a filtered rail) ----+

 driver and output with their references form pa_core, the core to be drawn
```

## Results

Every figure below comes from the schematic netlists of `circuits/`, in one `signoff run
signoff/ricker_tx.toml` of the circuits as of commit 3d6779e, whose verdict was SIGNOFF OPEN.
The table was written by `python -m ricker_tx.results_table` from that run's
`build/signoff/ricker_tx/spec/values.csv`. Nothing is drawn yet, so no figure is from an
extracted layout, and the model rows have no model to judge.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | typ, 8 samples |
|---|---|---|---|---|---|---|
| s21_center | at least 13 dB | 25.4 | 17.2 | 23.3 | 32.8 |  |
| s21_band | at least 10 dB | 25 | 16 | 21.7 | 32.2 |  |
| s11_band | at most -8 dB | -16.5 | -15.8 | -15.8 | -10.3 |  |
| s22_band | at most -5 dB | -2.18 | -2.21 | -2.45 | -2.21 |  |
| mu | at least 1.05 | 1.12 | 1.13 | 1.1 | 1.11 |  |
| nyquist | at most 0 | 0 | 0 | 0 | 0 |  |
| op1db | at least 2 dBm | 1.51 | -1.31 | 0.128 | 5.54 |  |
| vc_peak | at most 1.6 V | 1.46 | 1.42 | 1.43 | 1.56 |  |
| pdc_quiescent | at most 50 mW | 47.8 |  |  |  |  |
| pae (stretch) | at least 6 % | 2.43 |  |  |  |  |
| gain_tran | at least 13 dB | 25.4 | 17.1 | 23.3 | 32.5 |  |
| op1db_mismatch | at least 2 dBm |  |  |  |  | 1.19 |
| evm | at most -22 dB | not measured | not measured | not measured | not measured | not measured |
| model_p1db | at most 1 dB | not measured | not measured | not measured | not measured | not measured |
| oip3 | at least 10 dBm | not measured | not measured | not measured | not measured | not measured |

Netlists: schematic. Where a row is judged at 1.32 V or over samples, the worst value is shown.

Met on the schematic at every corner: S21, S11, mu, the interstage Nyquist count, the collector
peak at 1.32 V, the transient gain and the quiescent power. Not met: S22 and output P1dB (at typ,
slow_hot and slow_cold, and over the mismatch samples). Each miss, with its reason, is a row of
`signoff/pending`, and `doc/failures/` holds a note for each design failure met so far. The
load pull is described in `doc/failures/load-pull-fixed-drive.md`, and its plot is
`doc/loadpull.png`.

## Load pull

`make loadpull` runs `ricker_tx.loadpull` on the output stage at typ. The grid is 49 reflection
coefficients in steps of 0.15 within |Γ| of 0.6, referred to 5 ohm at `arr_c` on the array side
of the collector wiring, each run at 1.2 V and at 1.32 V, plus four check runs. The tuner sets
the fundamental load alone and leaves the collector with the output match's own 2f0 and 3f0
terminations. Each point is an 11 ns transient at a fixed 0 dBm of available drive. The run
took 1100 s of ngspice CPU (9 minutes on two workers) and chose 2.51 ohm at `arr_c`, with
7.65 dBm at the collector at 1.2 V and a 1.599 V peak at 1.32 V. That run used an earlier
version of the output match. `doc/loadpull.png` is its plot.

At a fixed drive the low loads are far into compression, so the chosen load gave an output
P1dB of -1.3 dBm in the whole amplifier. The load now presented, 4.5 ohm with the array at
20 mA, came from transient sweeps of the stage alone to its own P1dB at 2.5 to 8 ohm (the table
is in `doc/failures/op1db-short.md`). The load pull is to do the same at every grid point, which
is a row of `signoff/pending`.

## Running it

The project needs the ngspice 45 and `signoff` commands of this machine's image and the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

Set up the Python environment (numpy, scipy, scikit-rf, matplotlib, pytest) in `.venv`:

    make venv

Run the tests and the whole sign-off, then print the open items:

    make check

`.ci/run` installs the system packages and calls `make check`.

While designing, one bench runs at the typical corner with `make sparams` (or `stability`,
`function`, `quiescent`, `compress`). `make loadpull` reruns the output stage load pull outside CI.

## Layout of the repository

| Folder | Holds |
|---|---|
| `circuits/` | one subcircuit a file |
| `benches/` | ngspice decks and the load pull configuration |
| `ricker_tx/` | raw reader, FFT, S-parameters, stability, compression and load pull code |
| `signoff/` | the locked limits copy, the configuration and the pending list |
| `tests/` | pytest checks, `cases/` and `faults/` |
| `doc/` | design review table, design notes, plots |

## Benches

| Bench | Form | What it runs | CPU of one run at typ | Budget in the architecture |
|---|---|---|---|---|
| sparams | deck and post | two AC runs from 1 to 130 GHz, `ricker_tx.sparams` | about 1 s | 10 s |
| stability | command | S-parameters and six interstage probes, each inductor loss form, `ricker_tx.stability_bench` | about 3 s | 60 s |
| function | deck and post | 2 ns transient at -35 dBm, gain by FFT, `ricker_tx.function` | about 6 s | 60 s |
| quiescent | deck | 20 ns transient with no drive | about 37 s | 30 s |
| compress | command | staircase drive sweep, `ricker_tx.compress_bench` | 225 to 340 s | 180 s |
| loadpull | command, `make loadpull` only | 49 loads at 1.2 V and 1.32 V, `ricker_tx.loadpull` | 1100 s | none |

The times are wall-clock times of `signoff sim` on one thread (the first four) and the ngspice
CPU time that the compress and load pull scripts print, on the machine of the first cut. The
quiescent bench is over its budget by about 20%, because the kit's HBTs keep the step small
through the whole 20 ns. A compress run is over its budget by 25 to 90%. It holds each of about
eight levels for 11 ns, and the two levels around P1dB for 26 ns, at a step of T/64, which comes
to 380,000 to 460,000 time points at about 1,800 points a second. A whole `signoff run` on
8 cores took 9 minutes (65 CPU minutes), most of it the sixteen compress runs (four corners,
four more at 1.32 V, eight mismatch samples).

Every bench feeds vcc through 0.5 nH and 0.2 ohm, sinks IREF through a 100 uA source with
1 Mohm across it, drives `rfin` from a 50 ohm source whose envelope ramps over 100 ps, loads
`rfout` with 50 ohm and runs with reltol = 1e-4.
