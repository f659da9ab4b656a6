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
off from pa_bias and wakes it within about 120 ns (see the notes "Power-down mode"). A drawn
power detector at the antenna port, pa_detector, gives the delivered power as det − ref.

```
 rfin - match_in - predriver - match_12 - driver - match_23 - output - match_out -+- rfout
                       |           |         |         |         |         |      |
                     ib_pre       vcc      ib_drv     vcc      ib_out     vcc  detector - det, ref
                       |                     |                   |                |
 iref ---------------- bias (PMOS mirror on a filtered rail) ----+               en
 en ------------------ bias

 driver and output with their references form pa_core, the drawn core; the detector is drawn too
```

| Pin | Kind | Use |
|---|---|---|
| `rfin` | input | RF input, driven from a 50 ohm source |
| `rfout` | output | RF output into a 50 ohm load |
| `vcc` | supply | 1.2 V nominal (1.08 to 1.32 V) |
| `iref` | bias | a 100 uA reference current is sunk from this pin to ground |
| `en` | control | 1.2 V CMOS enable, high for on |
| `vss` | ground | ground and substrate |
| `det` | output | detector level, read as det − ref by an ADC input (1 pF, 1 Mohm) |
| `ref` | output | the detector's replica level, with no RF |

## Results

Every figure below comes from one `signoff run signoff/ricker_tx.toml`, the one that `.ci/run`
made in a fresh clone of commit bae297c. pa_core and pa_detector were simulated from their
extracted layouts (capacitance only) and every other block from its schematic. signoff labels
such rows "schematic" in its table, because not every block is extracted. The evm, model_p1db,
oip3 and model_op1db rows come from the behavioural model. The table was written by
`python -m ricker_tx.results_table` from that run's `build/signoff/ricker_tx/spec/values.csv`.
`doc/datasheet.md` was generated from the same run.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | capacitors_slow | typ, 8 samples |
|---|---|---|---|---|---|---|---|
| s21_center | at least 13 dB | 23 | 16.3 | 21.4 | 28.7 | 30.7 |  |
| s21_band | at least 10 dB | 22.5 | 15.2 | 20.7 | 28.3 | 30.6 |  |
| s11_band | at most -8 dB | -14.4 | -21 | -16.5 | -9.81 | -12.5 |  |
| s22_band | at most -5 dB | -8.82 | -8.69 | -9.81 | -8.38 | -10.8 |  |
| mu | at least 1.05 | 1.16 | 1.13 | 1.14 | 1.17 | 1.13 |  |
| nyquist | at most 0 | 0 | 0 | 0 | 0 | 0 |  |
| op1db | at least 2 dBm | 7.57 | 4.32 | 4.9 | 10.7 | 9.6 |  |
| vc_peak | at most 1.6 V | 1.48 | 1.44 | 1.45 | 1.54 | 1.57 |  |
| pdc_quiescent | at most 50 mW | 48.5 |  |  |  |  |  |
| pae (stretch) | at least 6 % | 8.66 |  |  |  |  |  |
| gain_tran | at least 13 dB | 22.9 | 16.2 | 21.4 | 28.7 | 30.6 |  |
| op1db_mismatch | at least 2 dBm |  |  |  |  |  | 7.4 |
| evm | at most -22 dB | -37.9 | -37.6 | -38.7 | -36.5 | -37.8 |  |
| model_p1db | at most 1 dB | 0.0663 | 0.0806 | 0.265 | 0.888 | 0.263 |  |
| oip3 (stretch) | at least 10 dBm | 15.4 | 13.5 | 15.3 | 19.2 | 17.2 |  |
| model_op1db | at least 2 dBm | 7.41 | 4.19 | 5.11 | 9.84 | 9.08 |  |
| driver_peak | at most 1.6 V | 1.41 | 1.37 | 1.38 | 1.49 | 1.39 |  |
| pd_current | at most 10 uA | 1.21 | 1.16 | 1.08 | 1.34 | 1.34 |  |
| wake_up | at most 200 ns | 87 | 115 | 94.9 | 54.7 | 64.3 |  |
| shut_down | at most 200 ns | 14.2 | 21.1 | 19.5 | 10.6 | 10.6 |  |
| pd_isolation | at most -30 dB | -25.7 | -26.1 | -25.1 | -27.1 | -25.2 |  |
| mode_peak | at most 1.6 V |  |  |  | 1.55 |  |  |
| det_error | at most 1.5 dB | 0.217 | 0.549 | 0.26 | 0.768 | 1.21 |  |
| det_error_mismatch | at most 1.5 dB |  |  |  |  |  | 0.4 |
| det_loading | at most 0.1 dB |  | 0.0104 |  | 0.0382 |  |  |
| det_settling | at most 10 ns | 3.76 | 5.76 |  |  |  |  |
| det_current | at most 100 uA | 58.5 | 45.4 | 34.3 | 77 | 77 |  |

vc_peak and driver_peak are judged at 1.32 V at every corner, and mode_peak at fast_cold and
1.32 V only. Where a row is judged at 1.32 V or over samples, the worst value is shown. The rows
from model_op1db down are the project's own (the behavioural model's own P1dB, the driver's
collector, the power-down mode and the output power detector) and are not in the locked limits.
capacitors_slow is a corner of the project's configuration, not of the locked limits.

Every row is met at every corner except pd_isolation, which is listed in `signoff/pending` with
its four recorded attempts. Both planted faults of the amplifier were caught (pa_match_12's DC
block entered in fF on s21_center, the output feed a quarter of its width on model_op1db), and
the verdict was SIGNOFF OPEN, with pd_isolation the one open item. Against the CI run of
commit 8d23038, before the detector, the tap and the retuned network moved op1db by -0.03 dB at
typ, -0.01 dB at slow_hot, about -0.05 dB at fast_cold and -0.12 dB at capacitors_slow, S21 at
61.5 GHz by nothing at the shown digits, and mu by up to -0.04 (1.21 to 1.17 at fast_cold, 1.15
to 1.13 at slow_hot). s22_band improved slightly at every corner.

The compress bench also prints these figures at each corner's P1dB, in the same run.

| Figure at P1dB | typ | typ at 1.32 | slow_hot | slow_hot at 1.32 | slow_cold | slow_cold at 1.32 | fast_cold | fast_cold at 1.32 | capacitors_slow | capacitors_slow at 1.32 |
|---|---|---|---|---|---|---|---|---|---|---|
| driver collector crest (V) | 1.29 | 1.41 | 1.12 | 1.37 | 1.13 | 1.38 | 1.49 | 1.49 | 1.39 | 1.39 |
| driver collector trough (V) | 0.952 | 1.06 | 0.852 | 1.07 | 0.894 | 1.12 | 1.01 | 1.01 | 1.11 | 1.11 |
| output network loss, array to port (dB) | 1.24 | 1.24 | 1.43 | 1.43 | 1.38 | 1.38 | 1.08 | 1.08 | 1.33 | 1.33 |
| array fundamental current (mA) | 40.8 | 43.8 | 29.2 | 33.4 | 31.3 | 35.2 | 55.3 | 55.3 | 53.7 | 53.7 |
| array DC current (mA) | 28.3 | 30.1 | 20.9 | 23 | 21.4 | 23.8 | 40.2 | 40.2 | 35 | 35 |
| array base bias sag (mV) | 2.58 | 2.93 | 3.44 | 4.37 | 1.6 | 1.92 | 1.73 | 1.73 | 1.28 | 1.28 |

The driver's crest is at most 1.49 V (fast_cold), and its trough at slow_hot and 1.08 V is
0.85 V. The network's loss here includes what the detector absorbs. `doc/compression-budget.md`
splits the 1 dB of compression between the stages at slow_hot and fast_cold for an earlier design.

The drawn core and the detector have their own configurations, `signoff/pa_core.toml` and
`signoff/pa_detector.toml`, whose runs in the same `.ci/run` came back SIGNOFF PASS. DRC found
no error in either, LVS matched, and each layout fault was caught by lvs.

## Ground returns and crossings

Every cell's ground port is vss, because ngspice joins every node named gnd to node 0 in each
subcircuit. The drawn core has two ground returns, each with its own ties to the plane, carried
one level up as its own ind_q15: `xwire_drv_vss` (0.4 pH, the driver's emitters and its
reference on `drv_vss`, four ties) and `xwire_vss` (1.0 pH, the array's ballasts and bypasses,
its reference and the substrate on `vss`, four ties). The pre-driver's return is its own
estimate, `xwire_pre_vss` (1.6 pH). Until this split the driver and the array returned through
one shared 3 pH, which closed a loop from the array's current into the driver's input. The
matches had been held stable at the four CI corners by narrow dampers near 95, 110 and 119 GHz,
and the amplifier oscillated where fast transistors met typical or slow capacitors
(`doc/failures/shared-core-ground.md`, `doc/failures/crossing-stability.md`).

With the returns apart, pa_match_12 is a conjugate match again, the three narrow dampers are
gone, the output port carries a 50 ohm arm of low Q near 135 GHz, and the pre-driver's R_B is
270 ohm. capacitors_slow, the worst case of stability, is a fifth CI corner.

"Before" is the design of commit 93798a2 (its CI run for the four corners, `signoff sim
benches/crossings.toml` for capacitors_slow and passives_fast). "After" is the CI run of commit 8d23038 for the five
CI corners and `make crossings` on commit 0eb1b7d for passives_fast. In every run pa_core was
simulated from its extracted layout and every other block from its schematic.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | capacitors_slow | passives_fast |
|---|---|---|---|---|---|---|---|
| s21_center before (dB) | at least 13 | 20.9 | 13.5 | 18.3 | 27.4 | 27.8 | 13.2 |
| s21_center after (dB) | at least 13 | 22.96 | 16.27 | 21.43 | 28.70 | 30.67 | 15.28 |
| s11_band after (dB) | at most -8 | -14.4 | -21.0 | -16.6 | -9.79 | -12.6 | -14.1 |
| s22_band before (dB) | at most -5 | -7.88 | -9.94 | -12.2 | -5.29 | -9.40 | -6.33 |
| s22_band after (dB) | at most -5 | -8.71 | -8.51 | -9.60 | -8.33 | -10.6 | -7.26 |
| mu before | at least 1.05 | 1.15 | 1.09 | 1.09 | 1.17 | 0.37 | 1.20 |
| mu after | at least 1.05 | 1.18 | 1.15 | 1.16 | 1.21 | 1.14 | 1.20 |
| encirclements before | at most 0 | 0 | 0 | 0 | 0 | 2 | 0 |
| encirclements after | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| op1db before (dBm) | at least 2 | 8.50 | 4.32 | 5.35 | 11.0 | | |
| op1db after (dBm) | at least 2 | 7.60 | 4.33 | 4.90 | 10.8 | 9.72 | |
| driver crest at 1.32 V before (V) | 1.6, own row | 1.59 | 1.47 | 1.49 | 1.66 | | |
| driver crest at 1.32 V after (V) | 1.6, own row | 1.42 | 1.37 | 1.38 | 1.49 | 1.39 | |

- The split alone returned no gain with the old matches (13.17 dB at slow_hot, from 13.55), since
  the shared loop had been regenerative. The conjugate pa_match_12 gave back about 2.3 dB, the
  four ties on the array's bars 0.4 to 0.7 dB, and the retuned pa_match_23 0.6 to 0.8 dB. Removing
  the narrow dampers cost 0.14 and 0.25 dB at slow_hot and passives_fast, and R_B at 270 ohm
  instead of 373 ohm 0.10 and 0.12 dB (scratch AC runs, note "Crossing stability").
- S21 at 61.5 GHz is now 3.3 dB over the limit at slow_hot and 2.3 dB at passives_fast, the
  least of the nine corners. mu is at least 1.138 in both inductor loss forms with no
  encirclement at every CI corner and crossing, against the architecture's aim of 1.10.
- op1db fell by 0.9 dB at typ and 0.45 dB at slow_cold, and rose by 0.01 dB at slow_hot, its
  least corner. At typ the array delivers 40.3 mA of fundamental at P1dB against 44.1 mA
  before, and the network loses 1.18 dB against 1.11 dB. The cause was not separated further.
  PAE at typ is 8.7%, against 10.3% before and the stretch row's 6%.
- A denser pre-driver or driver (1 mA an emitter) was tried for gain and not used: the stage
  sits one higher Vbe above its reference, so the reference collector reached 0.92 V at
  slow_cold, over the specification's 0.9 V for a cold reference.
- The driver's crest fell because the array, with its own 1.0 pH return, needs less base
  drive, so the driver swings about 0.24 V each way at fast_cold's P1dB instead of 0.41 V. Its
  trough at slow_hot and 1.08 V rose from 0.78 to 0.85 V, so no corner pays for the crest
  (`doc/failures/driver-collector-crest.md`, with three recorded attempts at a static feed on the
  old design).
- At fast_cold the driver's input loop has a narrow feature near 73 GHz in the series-loss form
  that passes close to -1 without circling it. A shunt switch at the pre-driver base for
  pd_isolation turns it into two encirclements, so that switch is not fitted
  (`doc/failures/power-down-isolation.md`).

## Behavioural model

`ricker_tx/model.py` is a memoryless model of the whole amplifier: Rapp's AM-AM with a cubic
term, a saturating AM-PM, and gain and saturation level linear in vdd. The model bench fits it at
each corner from its own staircase sweeps of the amplifier at vdd and vdd ± 5% (extracted core,
schematic elsewhere), then judges it with 16-QAM and two tones. `doc/behavioural-model.md`
describes the fit, where it departs from the plan and why, and the slips that were tried as its
planted fault. The datasheet lists the fitted parameters at every corner.

| Model bench figure, CI run of 8d23038 | typ | slow_hot | slow_cold | fast_cold | capacitors_slow |
|---|---|---|---|---|---|
| output P1dB, transistors, model bench sweep (dBm) | 7.50 | 4.28 | 4.83 | 10.76 | 9.44 |
| output P1dB, model, the model_op1db row (dBm) | 7.43 | 4.20 | 5.11 | 9.87 | 9.45 |
| model against its own sweep, the model_p1db row (dB) | 0.07 | 0.08 | 0.28 | 0.89 | 0.02 |
| worst AM-AM miss over the fitted levels (dB) | 0.10 | 0.03 | 0.23 | 0.27 | 0.17 |
| ngspice CPU of the three sweeps (s) | 304 | 325 | 328 | 343 | 373 |

model_p1db at fast_cold is 0.89 dB, 0.11 dB inside its limit, where the CI run of cb041e3 gave
0.43 dB before the ground returns were drawn apart. The fit there stops at -13 dBm of input, and
its worst AM-PM miss is 1.6 degrees against 0.3 degrees or less elsewhere.

The model bench holds each level 3 ns, against 2τ and 5τ in the compress bench, so its own P1dB
reads up to 0.28 dB under the compress bench's (capacitors_slow). `make twotone` ran two tones 20 dB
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

It is tuned for the load pull's choice, 10.75 + j3.26 ohm on the array side of the collector
wiring, with the detector's tap and its 30 um feed in place at the port. The load pull ran the
schematic output stage, so the 45 fF that the drawn collector wiring adds across the array is
counted as part of the load. The tap puts about 19 fF on the port, which a DC block of 626 fF
(was 525 fF), a shunt arm of 80 fF (was 102 fF) and a series arm of 50.6 pH (was 49 pH) absorb.
An AC run of pa_match_out behind `xwire_out_c`, with the tap, the schematic detector, the
benches' supply and a 50 ohm port (scratch deck at the corners of `signoff/ricker_tx.toml`, not
kept), gives these figures. The loss is from the array side of the wiring to the port, as the
compress bench takes it, and includes what the tap absorbs.

| Corner | Network alone | With the 45 fF across it | Loss (dB) |
|---|---|---|---|
| typ | 9.33 + j4.74 ohm | 10.74 + j3.26 ohm | 1.21 |
| slow_hot | 8.92 + j5.78 ohm | 10.70 + j4.58 ohm | 1.40 |
| slow_cold | 8.80 + j5.79 ohm | 10.58 + j4.63 ohm | 1.35 |
| fast_cold | 10.17 + j3.64 ohm | 11.20 + j1.77 ohm | 1.05 |
| capacitors_slow | 8.74 + j5.73 ohm | 10.48 + j4.60 ohm | 1.30 |

An earlier scratch deck of the same kind gave 1.18 dB at typ for the network before the tap. At
P1dB the compress bench's loss rose from 1.18 to 1.24 dB at typ and from 1.35 to 1.43 dB at
slow_hot between the CI runs of 8d23038 and bae297c. In the CI run of commit bae297c the output
P1dB is 7.57, 4.32 and 10.7 dBm at typ, slow_hot and fast_cold, against 7.60, 4.33 and 10.8 dBm
in the CI run of 8d23038 without the detector (Results).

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
| 8 ohm | 10.52 + j3.24 ohm, interpolated and simulated | 7.26 dBm | 1.532 V |
| 9.5 ohm | 12.03 + j3.81 ohm, interpolated and simulated | 7.26 dBm | 1.539 V |
| 11 ohm | 12.57 + j3.96 ohm, grid point | 6.99 dBm | 1.502 V |

The table is from the last run, made after the ground returns were drawn apart and the tap was
fitted. That run chose the 8 ohm feed at 10.52 + j3.24 ohm. The network presents 10.74 + j3.26
ohm, whose P1dB at slow_hot interpolated on the same grid is 7.28 dBm, 0.06 dB over the choice's
7.23 dBm, so the network was not moved. Interpolated on the fast_cold grid its peak is 1.553 V,
3 mV over the load pull's 1.55 V bound and under the 1.6 V limit, and the amplifier's compress bench
gives vc_peak 1.531 V at fast_cold and 1.32 V. The 9.5 ohm feed ties it at slow_hot with a
higher peak, and the 11 ohm feed falls 0.27 dB short. The run took 1942 s of ngspice CPU at
slow_hot and 1875 s at fast_cold with 77 s and 56 s for the confirming runs, 34 minutes of wall
time on two workers, on the schematic netlists of the output stage, pa_match_out and pa_bias of
the working tree that became commit f2e329b. One grid point of 57 (the 8 ohm feed at 5.71 ohm,
slow_hot) failed with ngspice's "timestep too small", so its interpolation leaves that point
out. The run before, on commit d4fd046 with the shared ground, had chosen 10.75 + j3.26 ohm for
6.96 dBm. `doc/loadpull.png` shows the last run's contours.

## Core layout

`layout/pa_core.py` draws pa_core with klayout.db and the kit's PCells into
`build/gds/pa_core.gds` (`make layout`). The output array is two rows of four Nx = 4 units, halves
A and B placed ABBA over BAAB, with each unit's ballast and bypass under its emitter, a symmetric
collector tap on TopMetal2 and a symmetric base feed. The output reference sits beside the array,
and the driver with its reference on the left. The driver's emitters return on their own metal
(`drv_vss`, no substrate ties) and the array's on `vss` with the substrate, each tied to the plane
at four points. The core is 198.2 um by 72.2 um, and its extraction adds 347 fF of wiring
capacitance, 33 fF of it between the two returns. The wiring between the devices and the four
signal ports, and each ground return, is carried one level up in `ricker_tx` as ind_q15 elements
sized from the drawn wires.
`doc/core-layout.md` gives the floorplan and those sizes, and `doc/pa_core_layout.png` is the
picture.

## Output power detector

pa_detector reads the power delivered at the antenna port as a DC level, det − ref, for the
transceiver's level control and self-test. It sits beside the antenna pad on a 30 um TopMetal2
feed from `rfout` (`xwire_det`, 12 pH and 3 fF). A cmim-to-cmim divider (31 fF series arm,
38 fF shunt arm, ratio 0.40) drives the bases of two npn13G2 biased near class B, whose
emitters charge 0.26 pF and 2.3 kohm of rsil. The replica is the same circuit with its series
arm on vss, and gives `ref`. Two diodes with the same emitter resistance set the bias, about
20 uA from an rppd, so the idle current of each half tracks its temperature. With en low a PMOS
switch opens the bias and an NMOS holds the bases at vss. The detector and the replica are two
separate instances each, never `m=`, because the kit draws each instance's area mismatch on
its own.

Every corner reads its power through one nominal curve, `ricker_tx/detector_curve.csv`, with no
trim. `make detector_curve` makes it from the block bench at typ (`signoff sim
signoff/pa_detector.toml range --corner typ`), on the extracted block, and the file names the
run. The block bench drives pa_detector alone from a 50 ohm source into 50 ohm, so the port sees
25 ohm as it does behind the network, from -10 to 14.5 dBm in holds of 8 ns.

The rows below come from the same `.ci/run` on commit bae297c as the Results: det_range and
det_rising from `signoff run signoff/pa_detector.toml` (extracted block alone), and the others
from the amplifier's run (extracted core and detector, schematic elsewhere).

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | capacitors_slow | typ, 8 samples |
|---|---|---|---|---|---|---|---|
| det_error (dB) | at most 1.5 | 0.217 | 0.549 | 0.26 | 0.768 | 1.21 | 0.4 |
| det_loading (dB) | at most 0.1 |  | 0.0104 |  | 0.0382 |  |  |
| det_settling (ns) | at most 10 | 3.76 | 5.76 |  |  |  |  |
| det_current (uA) | at most 100 | 58.5 | 45.4 | 34.3 | 77.0 | 77.0 |  |
| det_range, det − ref at 0 dBm (mV) | at least 10 | 46.2 | 39.9 | 46.3 | 51.3 | 54.4 | 45.0 |
| det_rising, least rise over 1 dB (mV) | at least 1 | 8.56 | 7.51 | 8.26 | 9.06 | 9.53 | 8.49 |

- det_error is the worst error, over the compress staircase's levels from 0 dBm at the port to
  the corner's P1dB, of the power read through the nominal curve against the power that the
  transistors deliver. The row judges each corner's own supply. The compress bench prints the
  figure for its 1.32 V runs too, at most 0.85 dB (slow_cold at 1.32 V). The worst corner is
  capacitors_slow, where the slow cmim raise the divider's ratio against the fast bases' own
  capacitance, 0.29 dB inside the limit.
- det_loading is the output P1dB with the detector against the amplifier without it, whose
  pa_match_out has the sizes that it was tuned to with no tap. The bench's first form took the
  tap off the retuned network instead and read 0.29 dB (failure note "Detector loading measured
  against a detuned network").
- det_settling is the slower of a 10 dB step down from the input P1dB and the step back up, read
  through the nominal curve from a sliding average of 16 carrier periods. It is set by the
  emitter's 2.3 kohm with the 0.26 pF hold and the ADC's 1 pF.
- det_current is the detector's vcc and en current with no drive. With en low it is part of
  pd_current.

![Detector reading against output power](doc/datasheet_detector.png)

`layout/pa_detector.py` draws the block into `build/gds/pa_detector.gds` (`make layout`), 52.0 um
by 93.2 um. The six transistors stand in one row, dummy, detector, replica, replica, detector,
dummy, so that the two halves share their temperature and gradient. The detector's divider sits
under its bases at the left and the replica's, mirrored, at the right, and the fifteen resistors
stand straight in one bank. rf enters on TopMetal2 at the left edge, and one vss carries every
substrate tie. Extraction adds 162.7 fF of wiring, about 8 fF of it on each base node, where it
adds to the divider's shunt arm, so the extracted block reads 46.2 mV at 0 dBm at typ against
53.7 mV for the schematic (range bench, `signoff sim`, commit f2e329b). The nominal curve is
therefore taken from the extracted block. `signoff/pa_detector.toml` judges the block alone, with
its own limits in `signoff/pa_detector.limits.toml`, which are the project's and not locked. Its
planted fault draws one replica transistor's emitter onto det in a patched copy of the script,
which lvs catches. `doc/pa_detector_layout.png` is the picture.

![Drawn detector](doc/pa_detector_layout.png)

## Corners and crossings

CI runs typ, slow_hot, slow_cold and fast_cold from the locked limits, and capacitors_slow (ff,
1.32 V, -20 C, res and hbt bcs, cap wcs), which `signoff/ricker_tx.toml` adds because fast
transistors with slow capacitors come nearest to oscillating. The compress bench runs each corner
again at 1.32 V for vc_peak and driver_peak, and at eight fixed-seed mismatch samples at typ for
op1db_mismatch. Outside CI, `make crossings` runs the short benches at the four other crossing
corners and the bias deck everywhere, and `make rfcmim` runs sparams and function with the
RF-path capacitors as cap_rfcmim. `doc/crossings.md` records both.

## Running it

The project needs the ngspice 45 and `signoff` commands of this machine's image, the IHP SG13G2
kit under `$PDK_ROOT`, and the machine's EDA Python with klayout (`$PYTHON_EXE`) for the layout.
`signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Set up the Python environment (numpy, scipy, scikit-rf, matplotlib, pytest) in `.venv`:

    make venv

Run the tests, draw the core and the detector, run the whole sign-off of the three
configurations, then print the open items:

    make check

`.ci/run` installs the system packages and calls `make check`.

While designing, one bench runs at the typical corner with `make sparams` (or `stability`, `pd_current`, `wake`, `isolation`,
`function`, `quiescent`, `compress`, `model`). `make sparams` also leaves the typical two-port as
`build/ricker_tx_typ.s2p`. `make layout` draws the core and the detector, and `make layout-png`
redraws their pictures. `make loadpull`, `make crossings`, `make rfcmim`, `make twotone` and
`make detector_curve` run outside CI.
`make datasheet` writes `doc/datasheet.md` and its plots from the last whole run in
`build/signoff/ricker_tx`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `circuits/` | one subcircuit a file |
| `layout/` | the klayout.db scripts of the core and the detector, and their shared drawing module |
| `benches/` | ngspice decks and the configurations of the runs outside CI |
| `ricker_tx/` | raw reader, FFT, S-parameters, stability, compression, bias, load pull, detector, behavioural model, 16-QAM and two-tone, datasheet and table code, and the detector's nominal curve |
| `signoff/` | the locked limits copies, the three configurations, the detector's own limits and the pending list |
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
| det_current | command | 20 ns transient with no drive, the detector's supply and en currents by probe, `ricker_tx.detector_bench current` | 1.4 s | none |
| det_settling | command | the compress search, then drive steps of 10 dB down and up from the input P1dB, `ricker_tx.detector_bench settling` | 306 s at slow_hot | none |
| det_loading | command | the compress bench twice, with the tap and on a copy of the top level without it, `ricker_tx.detector_bench loading` | two compress runs | none |
| range (pa_detector) | deck and post | 178 ns transient of pa_detector alone from -10 to 14.5 dBm, `ricker_tx.detector range` | 65 s | none |
| loadpull | command, `make loadpull` only | 19 loads, three feeds, two corners, each to its own P1dB, `ricker_tx.loadpull` | 3425 s | none |

The first four times are the user and system CPU of `signoff sim ... --corner typ --samples 0`
on one thread, with the extracted core, and so are the four power-down benches'. The compress, model, two-tone
and load pull times are the ngspice CPU that their scripts print, and so are those of the
detector's command benches. The range bench's time is the user CPU of its `signoff sim` at typ.

In the `.ci/run` of commit bae297c the eighteen compress runs (five corners, each again at
1.32 V, and eight mismatch samples) printed 676 to 952 s each, 14,217 s in all, against 449 to
728 s and 9,180 s before the detector. The detector adds eight npn13G2 and its chains to every
step of the amplifier's transient, and the slowdown was not split further. A compress run is now over its 180 s budget by 276 to 429%.
It holds two reference levels and about eight grid levels for 11 ns each, and the two levels
around P1dB for 26 ns, at a step of T/64. The five model runs took 485 to 583 s (2,651 s), the
model fault's five reruns 2,481 s, det_loading's four compress runs 2,560 s, det_settling 299
and 291 s, and the five det_current runs about 2 s each. The amplifier's rows took 3,623 s of
wall time on 8 cores and its faults 1,002 s. det_loading is the tail, because signoff reached it
after the other benches and its two compress runs go one after the other. Its slow_hot run was
still in its second compress run at 08:15 UTC, with a load average of 1.7 on the machine. The whole `.ci/run` took 1 h 22 min of wall time (4,919 s, 07:12 to 08:34
UTC) and 26,517 s of user and system CPU by `/usr/bin/time`, 5.4 cores on average. That is over
the hour that the project budgets for it on 8 cores, and it stands in `signoff/pending` as
ci_time. The two-tone run of commit 31e7eb5 took 239 s.

Every bench feeds vcc through 0.5 nH and 0.2 ohm, sinks IREF through a 100 uA source with
1 Mohm across it, drives `rfin` from a 50 ohm source whose envelope ramps over 100 ps, loads
`rfout` with 50 ohm and runs with reltol = 1e-4.
