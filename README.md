# ricker-tx

ricker-tx is a 61.5 GHz class-AB power amplifier for IHP SG13G2. It takes the modulated carrier
from a 50 ohm source and drives a 50 ohm antenna port from a 1.2 V supply (1.08 to 1.32 V) over
-20 to 85 C. Three common-emitter npn13G2 stages (4, 16 and 16 mA at idle) are biased from
diode-connected npn13G2 references at 0.5 mA an emitter, which take their currents from an
sg13_lv PMOS mirror of a 100 uA bench reference. The output array is fed through an 8 ohm rppd
resistor whose drop grows with the rectified current, and the output network presents it
10.75 + j3.26 ohm, the load that a transient load pull chose. The driver and output stages with
their references form pa_core, which is drawn, checked and extracted. All circuits are
hand-written SPICE run in ngspice 45. An `en` input, high for on, switches the whole amplifier
off from pa_bias and wakes it within about 120 ns (see the notes "Power-down mode").

```
 rfin - match_in - predriver - match_12 - driver - match_23 - output - match_out - rfout
                       |           |         |         |         |         |
                     ib_pre       vcc      ib_drv     vcc      ib_out     vcc
                       |                     |                   |
 iref ---------------- bias (PMOS mirror on a filtered rail) ----+

 driver and output with their references form pa_core, the drawn core
```

## Results

Every figure below comes from one `signoff run signoff/ricker_tx.toml`, the one that `.ci/run`
made in a fresh clone of commit cb041e3. pa_core was simulated from its extracted layout
(capacitance only) and every other block from its schematic. signoff labels such rows
"schematic" in its table, because not every block is extracted. The evm, model_p1db, oip3 and
model_op1db rows come from the behavioural model. The table was written by
`python -m ricker_tx.results_table` from that run's `build/signoff/ricker_tx/spec/values.csv`.
`doc/datasheet.md` was generated from the same run.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | typ, 8 samples |
|---|---|---|---|---|---|---|
| s21_center | at least 13 dB | 20.9 | 13.5 | 18.3 | 27.4 |  |
| s21_band | at least 10 dB | 18.7 | 11.3 | 15.8 | 25.8 |  |
| s11_band | at most -8 dB | -16 | -15.1 | -14.7 | -9.84 |  |
| s22_band | at most -5 dB | -7.88 | -9.94 | -12.2 | -5.29 |  |
| mu | at least 1.05 | 1.15 | 1.09 | 1.09 | 1.17 |  |
| nyquist | at most 0 | 0 | 0 | 0 | 0 |  |
| op1db | at least 2 dBm | 8.5 | 4.32 | 5.35 | 11 |  |
| vc_peak | at most 1.6 V | 1.5 | 1.43 | 1.45 | 1.54 |  |
| pdc_quiescent | at most 50 mW | 48.5 |  |  |  |  |
| pae (stretch) | at least 6 % | 10.3 |  |  |  |  |
| gain_tran | at least 13 dB | 20.8 | 13.5 | 18.3 | 27.3 |  |
| op1db_mismatch | at least 2 dBm |  |  |  |  | 8.11 |
| evm | at most -22 dB | -37.4 | -37.9 | -36.9 | -36.1 |  |
| model_p1db | at most 1 dB | 0.182 | 0.0951 | 0.529 | 0.426 |  |
| oip3 (stretch) | at least 10 dBm | 17.4 | 13.1 | 11.8 | 17 |  |
| model_op1db | at least 2 dBm | 8.26 | 4.17 | 4.75 | 10.4 |  |
| pd_current | at most 10 uA | 1.21 | 1.16 | 1.08 | 1.34 |  |
| wake_up | at most 200 ns | 86.7 | 115 | 94.4 | 53.5 |  |
| shut_down | at most 200 ns | 14.8 | 20.3 | 19.6 | 10.5 |  |
| pd_isolation | at most -30 dB | -29.1 | -30.3 | -29.1 | -28.3 |  |
| mode_peak | at most 1.6 V |  |  |  | 1.55 |  |

vc_peak is judged at 1.32 V at every corner, and mode_peak at fast_cold and 1.32 V only. Where
a row is judged at 1.32 V or over samples, the worst value is shown. The rows from model_op1db
down are the project's own (the behavioural model's own P1dB and the power-down mode) and are
not in the locked limits.

Every row is met at every corner except pd_isolation, which is listed in `signoff/pending` with
its three recorded attempts. In that run both planted faults of the drawn core and the
amplifier were caught, but the pa_match_12 fault's patch no longer applied to the retuned
match, so signoff stopped with an error there and the verdict was SIGNOFF FAIL. The patch was
rewritten against the retuned match, and the `.ci/run` of the next commit, b96f2b3, caught both
faults. That run's figures are the same as the table's, and its verdict was SIGNOFF OPEN, with
pd_isolation the one open item.

The compress bench also prints these figures at each corner's P1dB, in the same run.

| Figure at P1dB | typ | typ at 1.32 | slow_hot | slow_hot at 1.32 | slow_cold | slow_cold at 1.32 | fast_cold | fast_cold at 1.32 |
|---|---|---|---|---|---|---|---|---|
| driver collector crest (V) | 1.45 | 1.59 | 1.21 | 1.47 | 1.23 | 1.49 | 1.66 | 1.66 |
| driver collector trough (V) | 0.797 | 0.882 | 0.776 | 0.98 | 0.803 | 1.01 | 0.83 | 0.83 |
| output network loss, array to port (dB) | 1.11 | 1.11 | 1.26 | 1.26 | 1.23 | 1.23 | 0.98 | 0.98 |
| array fundamental current (mA) | 44.1 | 48.7 | 28.5 | 33.2 | 32.1 | 37.3 | 55.3 | 55.3 |
| array DC current (mA) | 29.8 | 32.4 | 20.4 | 22.7 | 21.5 | 24.4 | 39.7 | 39.7 |
| array base bias sag (mV) | 3.02 | 3.63 | 3.21 | 4.25 | 1.7 | 2.15 | 1.86 | 1.86 |

The driver's crest reaches 1.66 V at fast_cold and 1.59 V at typ at 1.32 V, over the 1.6 V that
the architecture holds every collector to at fast_cold. No locked row judges it, and it stands in
`signoff/pending` as driver_peak. `doc/compression-budget.md` splits the 1 dB of compression
between the stages at slow_hot and fast_cold for the earlier design.

The drawn core has its own configuration, `signoff/pa_core.toml`, whose run in the same `.ci/run`
came back SIGNOFF PASS. DRC found no error, LVS matched, and the layout fault was caught by lvs.

## Ground return and retune

The core's ground is carried one level up as `xwire_vss` (3 pH, from the drawn bars), with the
pre-driver's own estimate `xwire_pre_vss` (1.6 pH). Every port that was gnd is now vss, because
ngspice joins every node named gnd to node 0 in each subcircuit. The output network has the 8 ohm
feed and the final load pull's load. With the ground in place and nothing retuned the amplifier
oscillated, because the driver and the array share that inductance
(`doc/failures/shared-core-ground.md`). pa_match_12 now steps down to the driver's base less than
a conjugate match and carries a damper near 119 GHz, pa_match_23 carries a damper near 95 GHz, the
output port's damper sits near 110 GHz, and the pre-driver's R_B and the port terminations are
lighter.

"Before" is the design of commit 1dfa1b5, without the ground inductance. Its op1db figures are
those of the CI run of 2cccad2 (same circuits), and its S-parameters and mu come from `signoff sim`
runs of sparams and stability on 1dfa1b5. "After" is the CI run of cb041e3 above. In every run
pa_core was simulated from its extracted layout and every other block from its schematic.

| Figure | Limit | typ before | typ after | slow_hot before | slow_hot after | slow_cold before | slow_cold after | fast_cold before | fast_cold after |
|---|---|---|---|---|---|---|---|---|---|
| op1db (dBm) | at least 2 | 7.32 | 8.50 | 4.30 | 4.32 | 5.15 | 5.35 | 9.88 | 11.0 |
| s21_center (dB) | at least 13 | 22.79 | 20.9 | 16.05 | 13.5 | 21.33 | 18.3 | 28.61 | 27.4 |
| s11_band (dB) | at most -8 | -14.75 | -16.0 | -21.94 | -15.1 | -15.57 | -14.7 | -11.30 | -9.84 |
| s22_band (dB) | at most -5 | -11.28 | -7.88 | -11.69 | -9.94 | -13.55 | -12.2 | -10.55 | -5.29 |
| mu | at least 1.05 | 1.196 | 1.15 | 1.152 | 1.09 | 1.176 | 1.09 | 1.139 | 1.17 |

The ground costs about 2.5 dB of S21 at slow_hot, which leaves 0.5 dB of margin there, and S22
at fast_cold keeps 0.29 dB. The output network loses 0.98 to 1.26 dB from the array to the port,
within the 1.5 dB that the architecture budgets.

- With the shorter power-down mirror the driver's input loop showed a narrow feature near
  119 GHz at fast_cold in the series-loss form. At the stability bench's earlier 400 points a
  decade it was a phase jump that the bench refuses, and at 12800 points a decade, without the
  damper in pa_match_12, it counted two encirclements. The damper removes them, and the probes
  now sweep at 12800 points a decade.
- `make crossings` was run on the retuned design before the damper and before the finer sweep.
  mu fell to 0.75 at passives_slow, 0.77 at capacitors_typical and 0.39 at capacitors_slow, near
  50 GHz, where it had passed before the ground was carried. It was not run again, and it stands
  in `signoff/pending` as crossings_stability.
- slow_hot's input P1dB moved to -8.2 dBm, so the compress search and the model bench's sweeps
  now stop at -6 dBm instead of -9 dBm. No corner stalled ngspice there in the run above.

## Behavioural model

`ricker_tx/model.py` is a memoryless model of the whole amplifier: Rapp's AM-AM with a cubic
term, a saturating AM-PM, and gain and saturation level linear in vdd. The model bench fits it at
each corner from its own staircase sweeps of the amplifier at vdd and vdd ± 5% (extracted core,
schematic elsewhere), then judges it with 16-QAM and two tones. `doc/behavioural-model.md`
describes the fit, where it departs from the plan and why, and the slips that were tried as its
planted fault. The datasheet lists the fitted parameters at every corner.

| Model bench figure, CI run of cb041e3 | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| output P1dB, transistors, model bench sweep (dBm) | 8.45 | 4.27 | 5.28 | 10.86 |
| output P1dB, model, the model_op1db row (dBm) | 8.26 | 4.17 | 4.75 | 10.44 |
| model against its own sweep, the model_p1db row (dB) | 0.18 | 0.10 | 0.53 | 0.43 |
| worst AM-AM miss over the fitted levels (dB) | 0.10 | 0.04 | 0.18 | 0.18 |
| ngspice CPU of the three sweeps (s) | 331 | 367 | 346 | 354 |

The model bench holds each level 3 ns, against 2τ and 5τ in the compress bench, so its own P1dB
reads up to 0.18 dB under the compress bench's (fast_cold). `make twotone` ran two tones 20 dB
under the input P1dB through the transistors at typ on commit 31e7eb5, whose model bench code is
that of the results' run. The transistors gave an OIP3 of 16.90 dBm and the model 17.48 dBm.

The planted model fault is a circuit slip that pulls the amplifier's P1dB, and with it the
model's, under 2 dBm: pa_match_out's collector feed drawn 50 um wide instead of 200 um. The
configuration holds the model's own output P1dB to the specification's 2 dBm as model_op1db,
and the fault's entry fails that row. On a clean copy of commit 9122c73 the slip gave a model
P1dB of 0.27 dBm at slow_hot and 1.21 dBm at slow_cold (scratch runs), and in the CI run of
cb041e3 signoff counted it as caught, at 0.25 dBm at slow_hot with two corners under 2 dBm. No slip that was tried pushes evm or model_p1db past
their limits, because the model is refitted to the faulty transistors (behavioural model
notes, "The planted model fault").

## Output network and load pull

The output network is a single low-pass section, with a 2f0 trap at the collector, a plain shunt
capacitor, a DC block that is part of the match, a 50 ohm port termination for low frequencies
and a 50 ohm damper resonant near 110 GHz. The collector is fed from vcc through 8 ohm of rppd,
200 um wide and 5.89 um long (1.30 ohm a micrometre and 0.35 ohm of heads at typ), behind a 78 pH
choke with a 2 pF cold-end bypass. As the drive rises the array's DC current rises, so the
collector's DC level falls and the fast_cold peak stays under breakdown while slow_hot delivers
its current.

It is tuned for the final load pull's choice, 10.75 + j3.26 ohm on the array side of the
collector wiring. The load pull ran the schematic output stage, so the 45 fF that the drawn
collector wiring adds across the array is counted as part of the load. An AC run of pa_match_out
behind `xwire_out_c`, with the benches' supply and a 50 ohm port (scratch deck, schematic, not
kept), gives these figures. The loss is from the array side of the wiring to the port, as the
compress bench takes it.

| Corner | Network alone | With the 45 fF across it | Loss (dB) | At 2f0 |
|---|---|---|---|---|
| typ | 9.34 + j4.73 ohm | 10.75 + j3.25 ohm | 1.18 | 4.40 + j0.18 ohm |
| slow_hot | 8.91 + j5.71 ohm | 10.67 + j4.51 ohm | 1.36 | 3.54 + j2.04 ohm |
| slow_cold | 8.80 + j5.71 ohm | 10.54 + j4.55 ohm | 1.31 | 3.55 + j2.04 ohm |
| fast_cold | 10.20 + j3.71 ohm | 11.25 + j1.83 ohm | 1.02 | 5.94 - j2.18 ohm |

The 11 ohm network that it replaces gave 12.1 + j6.3 ohm and 1.32 dB at typ in the same deck.
Its DC block is now larger (525 fF for 292 fF), so the series arm carries less reactance, and
the network loses about 0.15 dB less at every corner.

`make loadpull` runs `ricker_tx.loadpull` on the output stage alone, outside CI, at slow_hot (P1dB
power) and at fast_cold and 1.32 V (collector peak). Its grid is 19 loads on a hexagonal grid
within |Γ| of 1/3, referred to 8 ohm on the array side of the collector wiring (4 to 16 ohm on the
real axis, up to about ±6 ohm of reactance), for each of three feeds (8, 9.5 and 11 ohm of rppd,
200 um wide). Every point is driven by a staircase to its own P1dB against a flat small-signal
reference (two levels 10 dB apart that must agree within 0.02 dB), with the feed and
pa_match_out's 2f0 and 3f0 terminations in place. The tuner sets the fundamental alone. Between
grid points the choice is interpolated, aimed 5 mV under the limit, and simulated again at both
corners. The load is the one with the most slow_hot P1dB power whose fast_cold peak stays at or
under 1.55 V.

| Feed | Best load at the array | P1dB at slow_hot, array | Peak at fast_cold |
|---|---|---|---|
| 8 ohm | 10.75 + j3.26 ohm, interpolated and simulated | 6.96 dBm | 1.540 V |
| 9.5 ohm | 12.12 + j3.77 ohm, interpolated and simulated | 6.96 dBm | 1.542 V |
| 11 ohm | 12.57 + j3.96 ohm, grid point | 6.69 dBm | 1.502 V |

The final run chose the 8 ohm feed at 10.75 + j3.26 ohm, 0.27 dB more at slow_hot for the stage
alone than the 11 ohm feed, and the amplifier has it. The run took 1718 s of ngspice CPU at slow_hot and 1707 s at
fast_cold, 29 minutes of wall time on two workers, on the schematic netlists of the output stage,
pa_match_out and pa_bias as of commit d4fd046. `doc/loadpull.png` shows its contours.

## Core layout

`layout/pa_core.py` draws pa_core with klayout.db and the kit's PCells into
`build/gds/pa_core.gds` (`make layout`). The output array is two rows of four Nx = 4 units, halves
A and B placed ABBA over BAAB, with each unit's ballast and bypass under its emitter, a symmetric
collector tap on TopMetal2 and a symmetric base feed. The output reference sits beside the array,
and the driver with its reference on the left. The core is 198.2 um by 72.2 um, and its
extraction adds 308 fF of wiring capacitance. The wiring between the devices and the four signal
ports is carried one level up in `ricker_tx` as ind_q15 elements sized from the drawn wires.
`doc/core-layout.md` gives the floorplan and those sizes, and `doc/pa_core_layout.png` is the
picture.

## Corners and crossings

CI runs typ, slow_hot, slow_cold and fast_cold. The compress bench runs each corner again at
1.32 V for vc_peak, and at eight fixed-seed mismatch samples at typ for op1db_mismatch. Outside
CI, `make crossings` runs the short benches at the crossing corners and the bias deck everywhere,
and `make rfcmim` runs sparams and function with the RF-path capacitors as cap_rfcmim.
`doc/crossings.md` records both.

## Running it

The project needs the ngspice 45 and `signoff` commands of this machine's image, the IHP SG13G2
kit under `$PDK_ROOT`, and the machine's EDA Python with klayout (`$PYTHON_EXE`) for the layout.
`signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Set up the Python environment (numpy, scipy, scikit-rf, matplotlib, pytest) in `.venv`:

    make venv

Run the tests, draw the core and run the whole sign-off of both configurations, then print the
open items:

    make check

`.ci/run` installs the system packages and calls `make check`.

While designing, one bench runs at the typical corner with `make sparams` (or `stability`, `pd_current`, `wake`, `isolation`,
`function`, `quiescent`, `compress`, `model`). `make sparams` also leaves the typical two-port as
`build/ricker_tx_typ.s2p`. `make layout` draws the core and `make layout-png` redraws its
picture. `make loadpull`, `make crossings`, `make rfcmim` and `make twotone` run outside CI.
`make datasheet` writes `doc/datasheet.md` and its plots from the last whole run in
`build/signoff/ricker_tx`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `circuits/` | one subcircuit a file |
| `layout/` | the core's klayout.db script |
| `benches/` | ngspice decks and the configurations of the runs outside CI |
| `ricker_tx/` | raw reader, FFT, S-parameters, stability, compression, bias, load pull, behavioural model, 16-QAM and two-tone, datasheet and table code |
| `signoff/` | the locked limits copies, the two configurations and the pending list |
| `tests/` | pytest checks, `cases/` and `faults/` |
| `doc/` | design review table, datasheet, design notes, failure notes, plots |

## Benches

| Bench | Form | What it runs | CPU of one run at typ | Budget in the architecture |
|---|---|---|---|---|
| sparams | deck and post | two AC runs from 1 to 130 GHz, `ricker_tx.sparams` | 2.2 s | 10 s |
| stability | command | S-parameters and six interstage probes at 12800 points a decade, each inductor loss form, `ricker_tx.stability_bench` | 49 s at fast_cold | 60 s |
| function | deck and post | 2 ns transient at -35 dBm, gain by FFT, `ricker_tx.function` | 5.4 s | 60 s |
| quiescent | deck | 20 ns transient with no drive | 3.1 s | 30 s |
| compress | command | staircase drive sweep, `ricker_tx.compress_bench` | 557 s | 180 s |
| model | command | staircase sweeps at vdd and vdd ± 5%, the model's fit, EVM and OIP3, `ricker_tx.model_bench` | 331 s | about 360 s |
| pd_current | deck and post | 300 ns transient with en low and IREF off, `ricker_tx.power_down pd` | 1.9 s | none |
| wake | deck and post | 850 ns transient without drive over one en cycle, `ricker_tx.power_down wake` | 99 s | none |
| isolation | deck and post | two AC runs from 58 to 65 GHz with en low, `ricker_tx.power_down isolation` | 1.9 s | none |
| mode_peak | deck and post | 165 ns transient over one en cycle at the input P1dB drive, fast_cold at 1.32 V only, `ricker_tx.power_down mode` | 419 s at fast_cold | none |
| twotone | command, `make twotone` only | the model bench's sweeps and fit, then two tones through the transistors, `ricker_tx.twotone_bench` | 239 s | none |
| loadpull | command, `make loadpull` only | 19 loads, three feeds, two corners, each to its own P1dB, `ricker_tx.loadpull` | 3425 s | none |

The first four times are the user and system CPU of `signoff sim ... --corner typ --samples 0`
on one thread, with the extracted core, and so are the four power-down benches'. The compress, model, two-tone
and load pull times are the ngspice CPU that their scripts print. Over the sixteen compress runs
of the results' `signoff run` they were 516 to 746 s (746 s at slow_hot), so a compress run is
over its budget by 187 to 314%. It holds two reference levels and about eight grid levels for
11 ns each, and the two levels around P1dB for 26 ns, at a step of T/64. The model bench took
331 to 367 s a corner in the same run, at the architecture's six CPU minutes, and the
two-tone run of commit 31e7eb5 took 239 s. The rows of
the whole `signoff run signoff/ricker_tx.toml` took 1770 s of wall time on 8 cores, most of it the
sixteen compress runs (four corners, three more at 1.32 V, eight mismatch samples, and fast_cold
once more at 1.32 V, which is its own supply), and `.ci/run` took 37 minutes in all. The model fault's reruns and the power-down benches are part of that.

Every bench feeds vcc through 0.5 nH and 0.2 ohm, sinks IREF through a 100 uA source with
1 Mohm across it, drives `rfin` from a 50 ohm source whose envelope ramps over 100 ps, loads
`rfout` with 50 ohm and runs with reltol = 1e-4.
