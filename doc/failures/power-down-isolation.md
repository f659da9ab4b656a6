# Isolation with en low

With en low the amplifier passes -25.2 dB from rfin to rfout at 65 GHz and typ, against the
-30 dB of the pd_isolation row.

## Cause
The off stages are not open circuits. At 61.5 GHz the collector-base capacitance of each stage
couples its base to its collector, and the interstage networks, tuned to resonate with those
same device capacitances, lose little on the way. An AC run at typ with en low gave the node
levels below (dB against the 1 V EMF of the port, so rfin sits near -6 dB).

| Node | 58 GHz | 61.5 GHz | 65 GHz |
|---|---|---|---|
| pre-driver base | -6.1 | -6.5 | -6.7 |
| pre-driver collector | -12.7 | -10.8 | -9.7 |
| driver base | -25.8 | -23.2 | -21.3 |
| driver collector | -26.9 | -23.8 | -23.1 |
| array base | -37.0 | -33.2 | -31.6 |
| array collector | -44.5 | -38.0 | -33.9 |
| rfout | -39.6 | -34.2 | -31.2 |

The pre-driver alone loses only 4 to 6 dB. Pulling the reference nodes to vss leaves the RF path
as it is, because each reference node is already held at RF by its cmim.

## Attempts
Four attempts are recorded. The first two ran on scratch copies of the design before the core's
ground was carried, the third on the design with it, and the fourth on the design with the
core's ground returns drawn apart and the matches retuned (extracted core, schematic elsewhere,
isolation and sparams benches).

| Attempt | Isolation, worst in band | Cost with en high |
|---|---|---|
| reference pull-downs only, as built | -25.2 dB at typ; -28.2 to -30.2 dB at the four corners once the ground retune landed (commit 9122c73) | none |
| NMOS shunt switch at the driver base, 10 and 40 um | -26.3 and -29.3 dB at typ | 0.05 dB of S21 |
| the same at the array base, 10 and 40 um | -25.8 and -27.6 dB at typ | S22 0.3 to 1 dB worse |
| NMOS shunt switch at the pre-driver base, 10, 20 and 30 um | -29.3 dB at typ; -30.7 and -32.9 dB worst of four corners | 0.33, 0.64 and 0.95 dB of S21 |
| the 10 um pre-driver switch on the retuned design | -33.0 to -33.8 dB at the four corners | 0.33 dB of S21 at slow_hot (13.50 to 13.17 dB), and two encirclements on the driver's input loop near 119 GHz at fast_cold |
| reference pull-downs only, split ground returns and retuned matches (commit 0eb1b7d) | -25.2 to -27.1 dB at the five corners | none |
| NMOS shunt switch from the pre-driver base to its own ground on that design, 10, 20 and 30 um | -28.8, -31.6 and -33.2 dB worst of five corners | 0.23, 0.44 and 0.61 dB of S21 at slow_hot, and the driver's input loop near 73 GHz at fast_cold (see below) |

The pre-driver switch is the only place that meets the row, because the pre-driver's own
base-collector path loses least. Its capacitance with en high changes the pre-driver's output
impedance at 119 GHz, where the driver's input loop already has a narrow feature at fast_cold,
and the stability bench's fine sweep counted two encirclements there in the series-loss form.

## Pre-driver switch on the split-ground design
With the core's ground returns drawn apart and the matches retuned, the amplifier at commit
0eb1b7d showed mu of at least 1.138 and no encirclement at all nine corners, so we tried the
pre-driver switch again. pa_bias gave its `enb` net an output port and pa_predriver took it
as an input. The switch sat in pa_predriver, from the base to the stage's own ground (pre_vss),
so that its current closes through the stage's emitter return and not through the plane. L was
the minimum 0.13 um. Fingers of 5 um with the drain in the inner strips gave the most isolation
for the price. At 20 um, 2.5 um and 1.25 um fingers gave 0.3 and 0.6 dB less isolation at
slow_cold for 0.01 to 0.02 dB less S21, and 10 um fingers 0.3 dB more for 0.03 dB more S21.

The 10 um switch no longer meets the row on this design. Without a switch the design now
passes -25.2 to -27.1 dB, about 3 dB more than at commit 9122c73, and the 10 um switch takes
off 3.3 to 4.9 dB. The 20 um switch with four fingers meets it at every corner with 1.5 dB to
spare. The figures below come from `signoff sim` runs of the
`signoff/ricker_tx.toml` corners (isolation, pd_current, wake, quiescent) and of
`benches/crossings.toml` (sparams, stability, function) on scratch copies with and without the
switch. pa_core was simulated from its extracted layout and every other block from its
schematic.

| Corner | S21 at 61.5 GHz without, with (dB) | S11 in band with (dB) | S22 in band with (dB) | mu with | Encirclements with |
|---|---|---|---|---|---|
| typ | 22.96, 22.55 | -14.2 | -8.72 | 1.179 | 0 |
| slow_hot | 16.27, 15.83 | -21.5 | -8.40 | 1.152 | 0 |
| slow_cold | 21.43, 21.02 | -16.1 | -9.43 | 1.160 | 0 |
| fast_cold | 28.70, 28.31 | -9.65 | -8.51 | 1.208 | 2 |
| fast_hot_low | 23.06, 22.61 | -12.2 | -7.42 | 1.201 | 0 |
| passives_slow | 30.32, 29.92 | -14.7 | -10.5 | 1.160 | 0 |
| passives_fast | 15.28, 14.88 | -13.8 | -7.31 | 1.201 | 0 |
| capacitors_typical | 29.75, 29.36 | -11.0 | -9.73 | 1.192 | 0 |
| capacitors_slow | 30.67, 30.28 | -12.2 | -10.4 | 1.178 | 0 |

| Row with en low | Limit | typ | slow_hot | slow_cold | fast_cold | capacitors_slow |
|---|---|---|---|---|---|---|
| pd_isolation without the switch | at most -30 dB | -25.8 | -26.2 | -25.2 | -27.1 | -25.3 |
| pd_isolation with the switch | at most -30 dB | -32.8 | -32.0 | -31.6 | -35.1 | -33.4 |
| pd_current with the switch | at most 10 uA | 1.21 | 1.16 | 1.08 | 1.34 | 1.34 |
| wake_up with the switch | at most 200 ns | 87.2 | 115 | 95.0 | 55.0 | 64.6 |
| shut_down with the switch | at most 200 ns | 14.4 | 20.3 | 19.3 | 10.3 | 10.8 |

- The switch costs 0.44 dB of S21 at slow_hot and 0.40 dB at passives_fast, and the function
  bench's transient gain moved from 16.25 to 15.81 dB at slow_hot and from 15.25 to 14.85 dB at
  passives_fast. Quiescent power at typ stays at 48.5 mW. Against the same runs without the
  switch, wake_up and shut_down moved by at most 0.6 ns and pd_current by under 0.01 uA.
- mu at capacitors_slow rose from 1.138 at 45 GHz to 1.178 at 14 GHz with the switch, although
  its capacitance lowers the input match's resonance as slow capacitors do.
- At fast_cold the stability bench counts two encirclements on drv_b in the series-loss form.
  mu at the ports stays at 1.208, so the feature does not show at the ports.

The feature is there without the switch. At fast_cold in the series-loss form the driver's
input, looked into through its 9 pH of wiring, is almost a short at 72.9 GHz, with a real part
of about -0.01 ohm. Looking back into pa_match_12 and the pre-driver there is a narrow resonance
near 73.06 GHz whose real part dips to -2.5 ohm. The sum of the two impedances then passes close
to the origin without circling it. The switch's capacitance at the pre-driver base changes the
pre-driver's output impedance, the dip deepens to between -9.7 ohm (30 um) and -30.5 ohm
(10 um) at the sweep's points near 73.08 GHz, and the sum circles the origin. With the 10 um
switch the bench refused the sweep, because the phase of 1 + G jumps a third of a turn within
one point near 73.07 GHz. The 16 um switch counted two encirclements as well.

## Status
The switch was not adopted, and the circuits carry the reference pull-downs only. The row stays
in `signoff/pending`. A switch at the pre-driver base needs the driver's input loop near 73 GHz
at fast_cold damped first, and that loop has little margin even without the switch.
