# Singular matrix in the operating point's first attempt

With the extracted detector in place, the det_loading bench failed at slow_hot before any
level was measured. ngspice printed `singular matrix: check node xdut.xdetector.net_1_75_n15`
in the search run of the compress staircase, and the benches refuse any run whose log holds
that line. The node is the third of the bias diodes' rsil emitter chain in the extracted block.

## Cause
An operating point with only the op command on a copy of the same search deck (scratch
det_loading run at slow_hot on the circuits of commit 8acdb23, extracted core and detector)
showed the warning in
ngspice's first direct Newton attempt, together with r3_cmc warnings that the resistors' inner
voltages exceeded vmax. That attempt does not converge on this circuit at any corner: the op of
the search deck at typ, fast_cold, slow_cold and capacitors_slow also falls back to dynamic gmin
stepping, which then converges. The warning belongs to the discarded attempt, and the extracted
netlist's node order decides where, and whether, it shows.

## Fix
The decks that the command benches write (compress, model, two-tone and the detector benches)
set `noopiter`, so the operating point goes straight to gmin stepping. The op of the failing
deck then printed no warning and gave the same detector, emitter and reference levels to the
printed digits (45.47, 44.82 and 44.82 mV). The benches still refuse a singular matrix anywhere
else in a run.
