# Detector dummies left a singular node in the operating point

The first cut of pa_detector drew its two dummy transistors with all four pins on vss. The
compress bench then failed at typ, and the detector's settling bench at slow_hot, on
`singular matrix: check node q.xdut.xdetector.xqdummy1.qnpn13g2#baseBI`, which ngspice printed
during gmin stepping of the operating point. The benches refuse any run whose log holds that
line, so no figure was read.

## Cause
With its base, emitter, collector and substrate all on one net, the dummy's inner base node is
held only by junctions at zero bias. While gmin is stepped down from its large starting value,
the whole amplifier's matrix lost that node's pivot. The same dummy alone, or in the detector
alone, solved without the warning at every corner, so the failure shows only in the whole
amplifier.

## Fix
Each dummy's collector is on vcc, with its base and emitter on vss. The collector-base junction
is then reverse biased, the inner base has a defined level, and the operating point of the same
search deck at slow_hot ran with no singular-matrix warning (the deck of the failing run, rerun
with the changed dummies). The dummies carry no current and the collector adds only its junction
capacitance to vcc, so nothing else moves.
