# The shared core ground made the amplifier oscillate

With the core's ground carried as one 3 pH ind_q15 (`xwire_vss`) and the matches unchanged,
the amplifier oscillated in band. At fast_cold S11 was +3.4 dB, S22 +14.0 dB and mu -0.11, at
typ mu was 0.35 near 55 GHz with S22 at -1.7 dB, and the stability bench counted four
encirclements. Only slow_hot stayed stable, with S21 down from 16.0 to 12.8 dB.

## Cause
The driver and the array share the one ground inductance, so the array's emitter current
puts about 1.2 ohm times that current on the driver's emitters. The driver's input loop (the
shunt arm of pa_match_12, its series inductor, the driver's base and emitter) returns through
the ground plane and was conjugately matched, so that voltage was multiplied by the loop's Q
before it reached the driver's base-emitter junction. The loop from the array's current
through the driver and pa_match_23 back to the array had a gain of 0.8 at typ and 1.3 at
fast_cold near 60 GHz, with its phase through zero there.

The split was confirmed on the schematic core: 3 pH on the driver's ground alone or on the
array's alone left mu at 1.2 or more, and 3 pH shared by both gave mu of 0.01 at typ.

## What did not work
- Returning pa_match_12's ground to the core's ground net closes the driver's input loop
  locally and left mu at 1.2. The stability bench's probe at drv_b then counted two
  encirclements, because both sides of that probe reach the plane through the same
  inductance and the split into a left and a right side no longer holds.
- A damper arm in pa_match_12 lowers the source impedance at the driver's base and raised
  the loop's gain.

## Fix
- pa_match_12 steps down to the driver's base less than a conjugate match (a 38 fF shunt arm
  for 149 fF, 40 pH for 29.5 pH). The higher source resistance holds the loop's gain under
  0.5 at fast_cold.
- In the series-loss form the same loop rang near 100 to 107 GHz at fast_cold (mu 0.89, two
  encirclements at drv_c and out_b). A 27 ohm arm resonant near 95 GHz at the middle node of
  pa_match_23 and the output's port damper moved down from 125 to about 110 GHz damp it.
- The gain that the mismatch and the ground cost at slow_hot came back from a lighter
  pre-driver base feed (R_B 135 to 373 ohm), 1.5 nH port terminations and the lower-loss
  output network.

Every CI row of sparams, stability and function is met again, but with little margin (S21 of
13.05 dB and gain_tran of 13.00 dB at slow_hot, S22 of -5.7 dB at fast_cold). The crossing
corners with fast transistors and typical or slow capacitors still fail: mu is 0.39 to 0.77
near 50 GHz, and the stability bench stops at a phase jump near 100 GHz. A separate ground
port for the driver in the drawn core would remove the shared path.

The figures come from `signoff sim signoff/ricker_tx.toml` on the extracted core (sparams and
stability at the four corners, `benches/crossings.toml` at its five), and the loop gain from
scratch AC runs of the schematic driver and array with the driver's ground driven and the
array's returned through 3 pH.

## Later
The driver's and the array's returns are now drawn apart, each with its own ties to the plane
(0.4 pH for the driver, 1.0 pH for the array), so the loop no longer exists. pa_match_12 is a
conjugate match again, the 95 GHz arm of pa_match_23 is gone, and the port's arm is a low-Q
one near 135 GHz. The crossings are met at all nine corners (note "Crossing stability").
