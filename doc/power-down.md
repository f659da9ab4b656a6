# Power-down mode

The amplifier is switched off by its `en` input, a 1.2 V CMOS level from the transceiver's
control, high for on. Every switch sits in pa_bias. With en low the mirror's gate line is pulled
to the mirror rail and each reference node is pulled to vss, so every stage is off and none
floats. The chip's reference generator is gated by the same signal, so IREF is zero while en is
low. Nothing is added in the RF path or in series with a mirror output.

## Ports

| Port | Direction | Use |
|---|---|---|
| iref | in | 100 uA reference sunk by the chip's generator, also the mirror's gate line |
| en | in | enable, high for on, 1.2 V CMOS level |
| ib_pre, ib_drv, ib_out | out | 1 mA into each stage's npn13G2 reference |
| vcc | supply | 1.08 to 1.32 V |
| vss | ground | |

ricker_tx passes en straight to pa_bias.

## Switches

Two inverters on the filtered mirror rail buffer en. The first gives `enb` for the pull-downs and
the second gives `enon` for the pull-up's gate, so the pull-up's gate sits exactly at its own
source rail when en is high, whatever level en itself arrives at.

| Device | Size (W/L, um) | Job |
|---|---|---|
| xinvn, xinvp | 1/0.13, 2/0.13 | en to enb |
| xbufn, xbufp | 1/0.13, 2/0.13 | enb to enon |
| xpullup | PMOS 8/0.13 | gate line to the mirror rail while en is low |
| xoffpre, xoffdrv, xoffout | NMOS 4/0.13 | each reference node to vss while en is low |

When en falls, a pull-down first sinks its mirror output's full 1 mA while the pull-up lifts the
gate line, so the pull-downs are sized to hold the references well under a Vbe at that current.
The stages stop in 10 to 21 ns.

## Wake-up

The mirror's gate line sets the wake-up time. At L = 2 um it carried about 171 pF, and IREF
alone took 670 to 740 ns to bring the outputs within 2% (pa_bias alone with three npn13G2
reference loads). Two changes bring the whole amplifier under 120 ns.

- **Shorter mirror.** Every mirror device went from L = 2 um to 0.9 um at the same W/L (input
  144/0.9 um, each output worth ten such units), which cuts the gate area to about 4050 um2
  (about 35 pF) and the small-signal time constant with it. The input's level shift went from
  1.55 to 1.83 kohm (rppd 0.5 by 3.3 um) to centre the wider spread of channel-length error.
- **Wake-up boost.** A probe PMOS, a quarter of an input unit on the same gate line, feeds a
  55 kohm rppd. While en is high and the probe's sense node is under the threshold of a NOR gate,
  an NMOS (2/0.5 um) sinks current from the gate line beside IREF and slews it six to twelve
  times faster. The boost turns off when the outputs reach 54 to 86% of their final current,
  and IREF alone settles the rest, so the boost leaves no steady error.

The boost has one hazard. If the probe's settled current cannot lift the sense node over the
NOR's threshold, which rises with the rail, the boost stays partly on and regulates the gate
line. Trial sizes with a 22 or 26 kohm sense resistor did exactly that at 1.32 V (see the
failure note "Wake-up boost held on in steady state"). At 55 kohm the settled sense node sits
at 0.99 to 1.12 V, about twice the threshold, and the bias deck's mirror errors show no sign of
a boost left on at any corner or crossing. Scratch runs of pa_bias alone with three npn13G2
reference loads also ran ff, sf and fs at 1.32 V and both -20 and 85 C, and ff at 1.08 V and
85 C. With and without the boost the settled references agree within 0.03% there, and the
boost brings the wake-up from 161 to 174 ns down to 36 to 99 ns.

With the boost the probe draws about 20 uA with en high. Quiescent power at typ went from
48.1 to 48.4 mW, mostly because the shorter mirror gives about 0.6% more current there.

## Review findings

Design review case 26 (wake-up with the drive applied) is held by the mode_peak row below. The
points raised on the plan were handled as follows.

- **Gate line of 171 pF, 736 ns with IREF alone.** The line is now about 35 pF and is slewed by
  the boost. The boost is closed through the probe, not timed, so its stopping point tracks the
  line and not a charge estimate.
- **Follower drivers.** No follower drives the gate line. IREF still sets the final level
  through the same diode connection and level shift as before.
- **Smaller gate area alone.** L = 0.8 um alone reached 2% in 131 to 148 ns with the mirror alone
  and put slow_cold 1.9% under its present current. We kept L at 0.9 um, where the references
  move by at most 1.52% at the CI corners, and added the boost for margin.
- **Pull-up leakage (minor).** The pull-up is driven from the mirror rail through the two
  inverters, so its gate reaches its source rail with en high at any supply. At ff, 85 C and
  1.32 V (fast_cold run at 85 C) the supply draws 2.08 uA with en low, shut_down is 11.5 ns
  and wake_up 74.8 ns.

## Figures

The figures come from the CI run of commit 8d23038 (the README's Results), on the design with
the core's ground returns drawn apart and the matches retuned for the crossings, with pa_core
from its extracted layout (capacitance only) and every other block from its schematic. The
benches drive en through 1 kohm with 100 ps edges and ramp IREF with it over 1 ns. The figures
are read from each run's raw file by `ricker_tx.power_down`.

| Row | Limit | typ | slow_hot | slow_cold | fast_cold | capacitors_slow |
|---|---|---|---|---|---|---|
| pd_current | at most 10 uA | 1.21 | 1.16 | 1.08 | 1.34 | 1.34 |
| wake_up | at most 200 ns | 87.1 | 115 | 95.0 | 54.7 | 64.3 |
| shut_down | at most 200 ns | 14.9 | 20.2 | 19.8 | 10.5 | 10.5 |
| pd_isolation | at most -30 dB | -25.8 | -26.2 | -25.1 | -27.1 | -25.3 |
| mode_peak | at most 1.6 V | | | | 1.55 at 1.32 V | |

- pd_current is mostly the bench's own 1 Mohm across the IREF source, which the pull-up holds at
  the rail (vdd / 1 Mohm). The amplifier's own leakage was under 0.8 uA even at ff, 85 C and
  1.32 V in a scratch run of the first power-down cut.
- The idle supply current that wake_up settles to is 40.39 mA at typ, 37.91 mA at slow_hot,
  37.26 mA at slow_cold and 43.02 mA at fast_cold, each taken from the last 100 ns of the same
  run's 600 ns on-phase and checked to have moved less than 0.2% from the 100 ns before.
- pd_isolation is missed at every corner. The off stages still couple base to collector through
  their own capacitance, and nothing in pa_bias can change that. The failure note "Isolation with
  en low" records four attempts, and the row is listed in `signoff/pending`.
- mode_peak applies -16.7 dBm, 0.2 dB over the input P1dB that the same CI run's compress bench
  found at fast_cold and 1.32 V (-16.90 dBm), before en rises and keeps it through shut-down.
  The CI run of 8d23038 itself still drove -15.1 dBm, the earlier design's level, 1.8 dB over
  that P1dB, and gave 1.549 V 10.8 ns after en rises. At -16.7 dBm a `signoff sim
  signoff/ricker_tx.toml mode_peak` run on the same circuits gives 1.540 V, 148.8 ns after en
  rises, near the end of the on phase, against the 1.536 V that compress gives at P1dB.
- With en high and IREF absent the boost would see a probe current under its trip point and pull
  the gate line down until the outputs reach about half their current, so the stages would idle
  near half current instead of off. The benches always gate IREF with en, as the chip's
  reference generator does.

Both the wake bench and the mode_peak bench leave the supply current against time as a CSV in
their run folders (`wake_current.csv` on a 0.5 ns grid, `mode_current.csv` averaged over each
carrier period).

## Reference currents

Mirror error against the set 1 mA, worst of the three outputs, from
`signoff sim benches/crossings.toml bias`, before the power-down change (L = 2 um) and after it.

| Corner | Before (%) | After (%) | Change (% of 1 mA) | Lowest output Vsd after (V) |
|---|---|---|---|---|
| typ | +1.06 | +1.64 | +0.58 | 0.331 |
| slow_hot | -0.15 | -0.24 | -0.09 | 0.245 |
| slow_cold | -2.58 | -4.10 | -1.52 | 0.168 |
| fast_cold | +2.39 | +3.81 | +1.42 | 0.426 |
| fast_hot_low | +1.22 | +2.02 | +0.80 | 0.272 |
| passives_slow | +2.79 | +4.67 | +1.88 | 0.422 |
| passives_fast | -0.34 | -0.69 | -0.35 | 0.250 |

The mirror's |Vdsat| at slow_cold is 0.135 V, as before, against 0.168 V of Vsd.

## Run time

| Bench | Run | CPU of one `signoff sim` run, user and system |
|---|---|---|
| pd_current | 300 ns transient | 1.9 to 2.3 s |
| wake | 850 ns transient, no drive | 82 s at slow_hot to 159 s at fast_cold |
| isolation | two AC runs, 58 to 65 GHz | 1.9 to 2.6 s |
| mode_peak | 165 ns transient at T/64 with the P1dB drive | 419 s |

## Not run

- wake, mode_peak and isolation at the crossing corners, and any of the power-down rows over
  mismatch samples.
- mode_peak at any corner but fast_cold and 1.32 V.
- The whole amplifier at skewed MOS corners (sf, fs). Only pa_bias alone ran there.
- pa_bias has no layout, so no figure here is from an extracted pa_bias.
