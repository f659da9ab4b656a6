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

## Fix
None inside pa_bias. The row needs a change in the signal path, such as a shunt switch at a
stage base or a detuned interstage match with en low, and every such switch loads the RF path,
which the power-down plan rules out. The row is listed in `signoff/pending`.
