# Behavioural model

The model in `ricker_tx/model.py` is a memoryless complex gain of the input amplitude. Amplitudes
are peak volts across 50 ohm: A at the input is the source's incident wave and A_out the voltage
at the load, so 1 V is 10 dBm.

| Part | Equation |
|---|---|
| AM-AM | A_out = g·A·(1 + k3·A²) / (1 + (g·A/A_sat)^(2p))^(1/(2p)) |
| AM-PM | φ(A) = α·A² / (1 + β·A²) |
| supply | g = g0 + g1·(vdd − vdd0), A_sat = s0 + s1·(vdd − vdd0) |

The model judges the evm row and the oip3 stretch row, and the model_p1db row holds it to the
transistors' output P1dB. `make model` runs its bench at typ.

## How the parameters are taken

The model bench (`ricker_tx/model_bench.py`, the `model` command bench) sweeps the whole amplifier
with the extracted core and every other block from its schematic, at each corner's vdd and at
vdd ± 5%. It runs its own sweeps and shares nothing with the compress bench.

- The nominal sweep holds the reference levels at -55 and -45 dBm and a 2 dB grid from -35 to
  -9 dBm. The sweeps at vdd ± 5% hold the reference levels and the grid from -25 dBm, since they
  only set the supply slopes.
- Each level is held 3 ns after a 100 ps ramp. The fundamental of v(rfout) over the last 16
  periods must agree with the 16 before within 0.05 dB, and the two reference levels within
  0.02 dB, as in the compress bench. The phase is the output's fundamental against the source's.
- The nominal sweep must reach its 1 dB point, or the bench stops before the other two sweeps.
- g0 comes from the nominal sweep's reference levels and g1 from the line through all three.
- k3 starts from the nominal levels 10 dB or more under the input P1dB. k3, s0, s1 and p are then
  fitted together, in dB, to every level up to 4 dB past each sweep's own input P1dB, from three
  starting values of p, keeping the lowest cost.
- A penalty keeps the fitted output rising up to 1 dB above the highest fitted level, because a
  negative k3 folds the curve over further up. The model refuses any input above the highest
  fitted level of the nominal sweep.
- α and β are fitted to the nominal sweep's phase over the same levels.
- The bench fails on a fit that does not converge, a fit that misses any fitted level by more than
  0.5 dB or 3 degrees, a sweep without its 1 dB point, and a level that does not settle.

EVM uses 4096 16-QAM symbols from a fixed seed at 2 GBd, root-raised-cosine shaping with roll-off
0.25 at 8 samples a symbol, an average output 6 dB under the transistors' P1dB from the nominal
sweep, a matched filter and the best complex gain removed (`ricker_tx/modulation.py`). The record
is treated as periodic, so an ideal amplifier gives no intersymbol interference. OIP3 comes from
two tones 250 MHz apart through the model, each 20 dB under the input P1dB, with the worse side's
third-order product.

## Departures from the plan

- **k3 is fitted jointly.** With k3 held at its low-drive value, the fast_cold P1dB came out 1.5 dB
  from the transistors', which fails the model_p1db row. A joint fit keeps k3 the only term of
  order A², but Rapp's own term with p near 1 now carries part of the low-drive curvature too, so
  OIP3 is a little optimistic (see the two-tone run below).
- **Only levels up to 4 dB past P1dB are fitted.** The fast_cold sweep runs 9 dB past its P1dB into
  a saturation that Rapp's form with a cubic term cannot follow (the fit missed by 6.3 dB there).
  The 16-QAM peaks stay under the input P1dB at every corner, well inside the fitted range.
- **Levels are held 3 ns, not 2τ.** With 2τ holds the bench would take about 3.4 times the CPU.
  The short holds leave the HBT's thermal state (τ = 5.2 ns) a little behind. The settledness
  guard cannot see this, because a thermal error E left at the last window moves only about 0.05·E
  between two windows 0.26 ns apart. In the results' run (commit 2cccad2) the nominal sweep's gain
  is less than 0.01 dB under the compress bench's at each of that bench's grid levels, which it
  holds for 2τ, up to 1.1 dB (fast_cold) to 2.5 dB (typ) under P1dB. The compress bench holds the
  two levels around P1dB for 5τ, and its output P1dB is 0.01 to 0.18 dB over the model bench's own
  (the most at fast_cold), a difference that also includes the 2 dB grid's interpolation.

## Two tones through the transistors

`make twotone` repeats the model bench's sweeps and fit at typ, then drives the whole amplifier
with the same two tones as the model, 250 MHz apart, each 20 dB under the input P1dB, for 26.5 ns.
The tones and the third-order products are read over the last 8 ns and must agree with the 8 ns
before within 0.05 and 0.5 dB.

| typ, commit 31e7eb5 | Transistors (extracted core, schematic elsewhere) | Model |
|---|---|---|
| tone input, each (dBm) | -34.50 | -34.50 |
| tone output, each (dBm) | -11.77 | |
| third-order products, lower and upper (dBm) | -69.37, -69.10 | |
| OIP3, worse side (dBm) | 16.90 | 17.48 |

The model's OIP3 is 0.57 dB over the transistors' at typ, on the side that the joint fit of k3
leads us to expect. Both are well over the stretch row's 10 dBm. The transistor run took 41 s of
ngspice CPU after the 197 s of the model bench's sweeps.

## The planted model fault

The model fault must move a figure of the model past its limit. We tried the slips below on clean
copies, each with the model bench at the corners named (extracted core, schematic elsewhere), before
choosing one. The figures are from
those scratch runs. The first five rows ran on the first cut of the bench, before the fit's 0.5 dB
gate was restored and before g0 was taken from the nominal sweep, which moved the figures by under
0.1 dB. "none" is a corner where the bench stopped without a figure.
The last five rows ran on copies of b482322 whose model bench had its sweep top raised from -9 to
-1 dBm, so that a slip which compresses late still reaches a 1 dB point. The product bench keeps
-9 dBm, because past it ngspice stopped on its time step at fast_cold on two of these copies.

| Slip | Corners | evm (dB) | model_p1db (dB) | What happened |
|---|---|---|---|---|
| pa_bias output mirror with two units, not eight (output idles near 4 mA) | all four | none | none | no 1 dB point up to -9 dBm at typ, slow_hot and slow_cold, the gain expanding instead; the fit missed fast_cold by 1.6 dB |
| the same with four units | typ, fast_cold | -41.4, -48.5 | 0.19, 0.04 | a flatter gain and 1.9 dB more output P1dB |
| the same with three units | typ, fast_cold | none, -39.8 | none, 0.40 | typ falls 0.97 dB by -9 dBm, short of its 1 dB point |
| pa_bias supply filter resistor ten times long (39 ohm) | typ, slow_cold | -38.4, -37.6 | 0.06, 0.07 | the mirror loses headroom at low supply, which the model follows |
| the same five times long (19.5 ohm) | typ, slow_cold | -38.4, -38.1 | 0.07, 0.00 | as above, smaller |
| pa_match_23 feed with width and length swapped (about 24 ohm) | all four | -38.4 to -37.7 | 0.03 to 0.47 | the driver loses headroom, output P1dB falls 1.3 dB at slow_hot |
| pa_bias pre-driver mirror with one unit, not ten | typ, fast_cold | none | none | the pre-driver goes near class B and the gain only expands up to -9 dBm |
| pa_bias driver mirror with one unit, not ten | typ, fast_cold | none | none | as above, for the driver |
| pa_match_out feed at half width (22 ohm) | typ, fast_cold | -38.8, -39.1 | 0.24, 0.41 | output P1dB falls 1.9 dB |
| pa_match_out feed at a tenth of its width (110 ohm) | typ, fast_cold | none | none | the feed would drop 1.8 V at 16 mA, so the array idles saturated, and the two reference levels differ by 0.07 and 0.23 dB |
| pa_match_12 feed ten times long (220 ohm) | typ | -38.3 | 0.02 | output P1dB falls 0.8 dB |
| pa_match_23 feed ten times long (about 23 ohm) | typ | -38.3 | 0.07 | output P1dB falls 0.3 dB |
| pa_match_out shunt arm at a tenth of its side | typ | -38.9 | 0.17 | gain falls 3.5 dB and P1dB 2.7 dB |
| pa_match_out 2f0 trap capacitor at a tenth of its side | typ | -37.9 | 0.24 | little change |
| pa_predriver R_B ten times long (1.35 kohm) | typ, fast_cold | -38.1, -37.6 | 0.17, 0.59 | little change |
| pa_bias output mirror with six units | all four | -39.5 to -36.9 | 0.07 to 0.70 | the gain droops 0.7 dB before its knee at typ, the largest error |
| pa_bias output mirror with five units | typ, fast_cold | -37.6, -42.6 | 0.57, 0.23 | as above, smaller |
| pa_bias driver mirror with five units | typ, fast_cold | -37.7, -37.6 | 0.20, 0.51 | little change |
| pa_bias driver mirror with four units | all four | none to -36.8 | none to 0.71 | 0.71 dB at fast_cold; slow_hot falls only 0.70 dB by -9 dBm |
| pa_bias driver mirror with three units | all four | none | none | no 1 dB point at typ, slow_hot and slow_cold; the AM-PM fit missed fast_cold by 3.5 degrees |
| pa_bias pre-driver mirror with five units | typ, fast_cold | -38.0, -37.5 | 0.20, 0.56 | little change |
| pa_bias pre-driver mirror with two units | typ, fast_cold | none, -53.2 | none, 0.06 | the pre-driver's expansion cancels the output's compression at fast_cold |
| pa_bias output mirror with two units, top at -1 dBm | typ, slow_hot, fast_cold | none, -37.5, none | none, 0.31, none | 1.6 dB of expansion at typ before a sharp knee, which the fit missed by 1.17 dB; the fast_cold fit did not converge |
| pa_bias output mirror with seven units, top at -1 dBm | all four | -38.6 to -37.8, none at fast_cold | 0.04 to 0.30 | ngspice stopped on its time step past -9 dBm in the fast_cold sweep at 0.95 vdd |
| pa_bias driver mirror with four units, top at -1 dBm | all four | -37.9 to -36.8 | 0.01 to 0.71 | slow_hot now reaches its 1 dB point at -7.0 dBm, with 0.01 dB of error |
| pa_bias pre-driver mirror with one unit, top at -1 dBm | typ, slow_hot, fast_cold | none | none | 2.3 dB of expansion before the knee at typ and fast_cold, missed by 1.45 and 1.93 dB; slow_hot still expands at -1 dBm |
| pa_bias driver mirror with one unit, top at -1 dBm | typ, slow_hot, fast_cold | none | none | typ falls 0.72 dB by -1 dBm and slow_hot not at all; ngspice stopped on its time step in the fast_cold sweep at 0.95 vdd |

No slip pushed evm or model_p1db over its limit with a figure. The model is refitted to the faulty
transistors at each corner, so a slip that changes the amplifier but leaves its curve within the
model's form moves both sides together. EVM is taken 6 dB under the amplifier's own P1dB, where
the gain has moved by at most about 1 dB, and every slip whose sweep reached its 1 dB point left
the AM-PM under 10 degrees up to it. The P1dB error grows where the gain droops slowly to a little
under 1 dB down before a sharp knee (0.73 dB at -15 dBm at typ with six output mirror units), and
reached 0.71 dB. A curve that the form cannot follow (a near-class-B stage's gain expansion) or a
broken reference stops the bench instead.

### Why no slip fires

We then asked whether any model that follows the transistors could fail the evm row on these
slips. The bench's own 16-QAM EVM (same symbols, shaping and drive, 6 dB under the sweep's own
P1dB) was run through the measured nominal sweep itself, used as a memoryless table of gain and
phase interpolated in log amplitude. This is the EVM of a model that matches every measured level.
The sweeps are those of the scratch runs above.

| Sweep | Corner | EVM through the measured curve (dB) |
|---|---|---|
| clean design, CI run of 2cccad2 | all four | -37.9 to -37.5 |
| output mirror with two units | typ, slow_hot, fast_cold | -34.6, -41.5, -31.2 |
| driver mirror with four units | all four | -37.6 to -36.3 |
| pre-driver mirror with one unit | typ, fast_cold | -29.1, -28.3 |
| driver mirror with one unit | fast_cold | -26.1 |

Even the near-class-B slips stay 4 dB or more under the -22 dB limit. Two scratch calculations
show how far off the limit is. With the clean design's fitted AM-AM at typ and fast_cold and an
AM-PM of α·A² alone, EVM reaches -22 dB only once the phase has turned about 40 degrees at P1dB
(-22.5 and -21.7 dB at 40 degrees), against under 10 degrees in every slip above. With AM-AM
alone, a curve needs about 7 dB of gain expansion ahead of its knee. A smooth gain step centred
at -15 dBm ahead of a Rapp knee with p = 3 gave -23.2 dB for a 6 dB step and -21.2 dB for 8 dB,
against 2.9 dB of expansion at most in the slips above.

The model_p1db row is held by the fit itself, which takes the levels up to 4 dB past the sweep's
own P1dB. Refitted without the 0.5 dB gate, the output mirror with two units (typ, fast_cold) and
the pre-driver mirror with one unit (fast_cold), whose curves the form misses by 1.2 to 2.3 dB,
still put the model's P1dB within 0.61 to 0.69 dB of the transistors'. The refitted pre-driver
case at typ never falls 1 dB at all.

So with the specification's model form, its EVM drive and its limits, no slip of this topology
that we found can push a model row over its limit with a figure. The slips that come nearest
change the gain curve in ways that the form cannot follow, and the bench then stops without a
figure, which signoff does not count as a caught fault. We did not try slips inside the drawn
core, which would need a change to the layout script. The plan's example is the output reference
drawn as Nx = 4, which in this design (1 mA into the reference) would set the array at 8 mA, as
the mirror with four units does. The plan has it idle near 4 mA and near class B, which is what
the mirror with two units gives, so we entered that slip as a [[fault]] on the evm row. Its run
stopped the model bench at every corner, and signoff did not count it as caught, because no item
of the row went from pass to fail (an item without a value is not a failing figure). The entry
was taken out again.

### The fault on model_op1db

The datasheet quotes the model's own output P1dB, so the configuration holds it to the
specification's 2 dBm at every corner as a row of the project's own, model_op1db, judged on the
model bench's op1db_model_dbm. A model whose parameters were fixed would keep its P1dB whatever
the circuit does. The refitted model follows the transistors, so a slip that costs the amplifier
its P1dB costs the model the same, and the row fails.

The planted slip draws pa_match_out's collector feed 50 um wide instead of 200 um, as when one of
four parallel strips is taken for the whole (`tests/faults/output_feed_quarter_width.patch`). The
feed then has about 32 ohm instead of 8, so its drop at idle grows from about 0.13 to 0.5 V and
the array runs out of collector headroom as the drive rises. It was first run on a clean copy
of commit 1dfa1b5, with the 11 ohm feed (44 ohm with the slip), where the model's P1dB fell to
-1.67 dBm at slow_hot and 0.91 dBm at typ. It was then run on a clean copy of commit 9122c73,
with the 8 ohm feed and the core's ground carried, at the corners below (extracted core,
schematic elsewhere).

| Corner | Transistors' op1db (dBm) | Model's op1db (dBm) | model_p1db (dB) | evm (dB) |
|---|---|---|---|---|
| typ | 3.48 | 3.28 | 0.20 | -39.2 |
| slow_hot | 0.37 | 0.27 | 0.10 | -38.2 |
| slow_cold | 1.92 | 1.21 | 0.71 | -37.1 |

The model follows the faulty transistors within 0.71 dB and misses 2 dBm at slow_hot and
slow_cold, so model_op1db fails there, while evm and model_p1db stay met. The fast_cold run of
the slip was not made before it was entered. The [[fault]] entry reruns the row at every corner,
and in the CI run of commit cb041e3 (with the 119 GHz damper in pa_match_12) signoff counted it as
caught, with the model's P1dB at 0.25 dBm at slow_hot and two of the four corners under 2 dBm.
