# Crossing stability

Where fast transistors met typical or slow capacitors, the amplifier with the shared core ground
was unstable. At capacitors_slow mu was 0.37 at 44.5 GHz, at passives_slow 0.92 at 54.5 GHz and
at capacitors_typical 0.80, and the stability bench counted two encirclements at capacitors_slow
and passives_slow. The four CI corners passed.

This is the second time. The pre-driver's input turned negative near 45 GHz once before
(design review, case 20, and the note "The pre-driver's input turned negative near 45 GHz"), and
a 135 ohm R_B fixed it. After the shared core ground was retuned, R_B went back to 373 ohm for
gain at slow_hot, judged at the CI corners only, and the failure came back.

## Cause
The probes of the stability bench separate three loops. The figures below are from its run
folders at capacitors_slow and passives_slow on the design with the shared 3 pH ground.

| Loop | Form | Probe | Frequency | What the probe shows |
|---|---|---|---|---|
| Input match and pre-driver base | parallel | none encircles | 44.5 GHz | \|S11\| 0.986, mu 0.37 at capacitors_slow |
| Driver and its collector load | parallel | none encircles | 54.5 GHz | \|S22\| 0.66 at 31.8 dB of S21, mu 0.92 at passives_slow |
| Driver collector, pa_match_23, array, shared ground | series | drv_c, two | 112.3 to 112.9 GHz | -26 ohm into pa_match_23, \|G\| 2.9 |

The real part looking into each stage's base, taken from the probes' right-hand impedance at
capacitors_slow, was as follows. The driver's and the array's figures include their 9 pH and
20 pH base wiring.

| Stage | 44.5 GHz | 54.5 GHz | 112.5 GHz, series form |
|---|---|---|---|
| Pre-driver | -16.2 ohm | +7.5 ohm | -2.9 ohm |
| Driver | -3.8 ohm | -4.6 ohm | -1.5 ohm |
| Array | +5.9 ohm | +5.1 ohm | +0.8 ohm |

- Near 45 GHz the input match's series arm (98 fF and 150 pH) resonates with the pre-driver's
  base capacitance. Below its own resonance the pre-driver's collector load is inductive, and
  its collector-base capacitance then gives the base a negative resistance. Slow capacitors
  pull the resonance onto the negative region. The 18.5 ohm series damper and the 373 ohm R_B
  left the input port almost lossless (|S11| 0.986). With 50 ohm at both ports no probe
  encircles, but a passive source could start it, so mu counts it.
- Near 54.5 GHz the driver's input is negative as well, and the array's base sees -9.3 ohm
  looking back through pa_match_23. This limits mu through the output side only at
  passives_slow.
- The encirclements were the loop of the note "The shared core ground made the amplifier
  oscillate", moved to 113 GHz by the fast transistors. Its collector side (2.3 - j2.3 ohm, the
  29.8 pH choke and the 5 pH trunk against the driver's collector capacitance) cancels the
  reactance of the -26 ohm branch there. With the shared ground cut to 0.3 pH in a scratch
  copy, neither corner encircled.

## What was tried
The figures are S21 at 61.5 GHz at slow_hot and passives_fast, from scratch AC runs of the
whole amplifier (extracted core, schematic elsewhere) in both loss forms.

- The shared ground at 0.3 pH, with nothing else changed, gave 14.19 and 12.95 dB and mu
  0.66 at 42.5 GHz at capacitors_slow. No probe encircled there or at passives_slow, but the
  driver base probe counted two at capacitors_typical in the series form. With R_B also at 135 ohm, mu was
  1.11 or more at every corner, but passives_fast fell to 12.38 dB.
- R_B at 135 ohm on the shared ground cost 0.72 and 0.63 dB. mu at capacitors_slow only moved
  from 0.37 at 44.5 GHz to 0.67 at 50 GHz, the 113 GHz encirclement stayed at passives_slow
  and capacitors_slow, and a sweep of 3200 points a decade counted two more at fast_cold and
  capacitors_typical.
- The drawn split core (2.6 pH for the array, 0.4 pH for the driver) with the old matches gave
  13.17 and 12.34 dB, no encirclement, mu 1.06 at 42.5 GHz at capacitors_slow, and mu of 1.08
  to 1.09 at 130 GHz in the series form at four corners. The 2.6 pH still degenerates the array,
  so the split returned no gain by itself.
- The pre-driver as two Nx = 2 units at 1 mA an emitter gained 1.36 and 1.37 dB with the matches
  unchanged, but it is not used. At the same stage current its base sits 31 mV higher, not the 18 mV of V_T ln 2, so the
  reference's emitter resistor had to be 32 ohm, and the idle current then fell from
  4.10 mA at typ to 3.51 mA at slow_cold and passives_fast. The reference collector reached
  0.921 V at slow_cold, over the specification's 0.9 V for a cold reference, and any denser
  stage raises it, since the stage and its reference sit at one Vbe.
- The array's return tied to the plane at four points instead of two (1.0 pH for 2.6 pH)
  gave 0.66 and 0.38 dB with the old matches, and mu at capacitors_slow stayed at 1.05. It is
  kept.
- The driver as four Nx = 4 units at 1 mA an emitter, with a 31 ohm rsil in its reference's
  emitter, gave 15.40 and 14.64 dB with the old matches (from 13.83 and 12.72 dB), part of it
  from the halved wiring capacitance of the smaller drawing. It is not used, for the reason
  that rules out the denser pre-driver. The bias deck put the driver's reference collector at
  0.920 V at slow_cold, and its idle current followed rsil's process spread, from 13.5 mA at
  passives_fast to 20.1 mA at passives_slow (16.1 mA at typ).
- The input match's damper at 30 ohm instead of 18.5 ohm cost 1.54 and 1.23 dB.
- For the 130 GHz edge, a 50 ohm and 15 fF arm at the port reached only mu 1.09 to 1.10
  and cost 0.30 dB at slow_hot. 27 ohm and 10 fF at the port or at the match's middle node changed
  nothing, and 1 or 2 ohm in series with the 2f0 trap made it worse.

## Fix
- pa_match_12 is a conjugate match again (149 fF shunt, 29.5 pH), since the driver's input loop
  no longer carries the array's current. This gave 2.32 and 2.30 dB.
- The narrow dampers near 95, 110 and 119 GHz are gone. Without them the loops near 100 to
  119 GHz no longer encircle at any corner, and S21 fell by 0.14 and 0.25 dB.
- pa_match_23 takes a 112 fF DC block and 28.3 pH for 0.64 and 0.76 dB, and the input
  match's series inductor is 160 pH for a lower S11 at fast_cold.
- R_B is 270 ohm, for 0.10 and 0.12 dB. mu near 45 GHz at capacitors_slow is 1.20 with it,
  1.13 at 320 ohm and 0.78 at 373 ohm.
- A 50 ohm arm of low Q (200 pH, 7 fF, resonant near 135 GHz) at the output port holds |S22|
  under 0.84 from 110 to 130 GHz, for 0.08 and 0.02 dB. The match is a low-pass section, so
  without the arm |S22| reached 0.96 at 130 GHz and mu 1.04 at slow_cold in the series form
  (the note "mu fell to 1.02 near 125 GHz").

With these changes every target of the crossings is met at all nine corners on the split
core, with the array's return at 1.0 pH. mu is at least 1.138 in both loss forms, its least
value sits near 14 GHz in the parallel form where the port terminations set it, except at
capacitors_slow (45 GHz), and no probe encircles. S21 at 61.5 GHz is 2.3 dB over the
specification's 13 dB at passives_fast and 3.3 dB at slow_hot.

| Figure | typ | slow_hot | slow_cold | fast_cold | fast_hot_low | passives_slow | passives_fast | capacitors_typical | capacitors_slow |
|---|---|---|---|---|---|---|---|---|---|
| S21 at 61.5 GHz (dB) | 22.96 | 16.27 | 21.43 | 28.70 | 23.06 | 30.32 | 15.28 | 29.75 | 30.67 |
| S21 from 58 to 65 GHz, least (dB) | 22.50 | 15.25 | 20.74 | 28.32 | 22.55 | 30.31 | 14.68 | 29.55 | 30.63 |
| S11 from 58 to 65 GHz, worst (dB) | -14.4 | -21.0 | -16.6 | -9.8 | -12.3 | -15.0 | -14.1 | -11.2 | -12.6 |
| S22 from 58 to 65 GHz, worst (dB) | -8.7 | -8.5 | -9.6 | -8.3 | -7.3 | -10.7 | -7.3 | -9.6 | -10.6 |
| mu, least of both forms | 1.179 | 1.152 | 1.160 | 1.208 | 1.201 | 1.160 | 1.201 | 1.192 | 1.138 |
| encirclements | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| gain_tran (dB) | 22.94 | 16.25 | 21.40 | 28.66 | 23.03 | 30.26 | 15.25 | 29.69 | 30.60 |

The failing figures come from `signoff sim benches/crossings.toml stability` at capacitors_slow
and passives_slow on the design with the shared ground, and the fixed ones from `signoff sim
benches/crossings.toml sparams stability function` at the nine corners on commit 0eb1b7d, both
on the extracted core with every other block from its schematic. The steps of the fix were
priced in scratch AC runs of the same netlists, on the split core with the array's return at
2.6 pH.
