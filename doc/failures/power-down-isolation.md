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
Three attempts are recorded. The first two ran on scratch copies of the design before the core's
ground was carried, the third on the design with it (extracted core, schematic elsewhere,
isolation and sparams benches).

| Attempt | Isolation, worst in band | Cost with en high |
|---|---|---|
| reference pull-downs only, as built | -25.2 dB at typ; -28.2 to -30.2 dB at the four corners once the ground retune landed (commit 9122c73) | none |
| NMOS shunt switch at the driver base, 10 and 40 um | -26.3 and -29.3 dB at typ | 0.05 dB of S21 |
| the same at the array base, 10 and 40 um | -25.8 and -27.6 dB at typ | S22 0.3 to 1 dB worse |
| NMOS shunt switch at the pre-driver base, 10, 20 and 30 um | -29.3 dB at typ; -30.7 and -32.9 dB worst of four corners | 0.33, 0.64 and 0.95 dB of S21 |
| the 10 um pre-driver switch on the retuned design | -33.0 to -33.8 dB at the four corners | 0.33 dB of S21 at slow_hot (13.50 to 13.17 dB), and two encirclements on the driver's input loop near 119 GHz at fast_cold |

The pre-driver switch is the only place that meets the row, because the pre-driver's own
base-collector path loses least. Its capacitance with en high changes the pre-driver's output
impedance at 119 GHz, where the driver's input loop already has a narrow feature at fast_cold,
and the stability bench's fine sweep counted two encirclements there in the series-loss form.

## Status
The switch was not adopted. The row stays in `signoff/pending` with its figure. A switch that
meets it needs a driver input loop with more damping near 119 GHz first.
