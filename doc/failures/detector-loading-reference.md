# Detector loading measured against a detuned network

The first det_loading bench ran the compress staircase twice, on the amplifier and on a copy of
its top level with the detector, its feed and its wire load taken out. It read 0.29 dB at
slow_hot (4.29 dBm with the detector, 4.01 dBm without) and 0.11 dB at fast_cold (10.75 and
10.64 dBm), over the 0.1 dB limit at both corners. That was a scratch `signoff sim` run of the
bench on the circuits of commit f2e329b, with the schematic detector.

## Cause
pa_match_out had been retuned to absorb the tap's 19 fF at the port. With the tap taken out,
the retuned network no longer presents the load pull's choice to the array, so the run without
the detector was the detuned one, and the bench charged the retune to the detector. Without the
tap the output P1dB fell, which no loading by the tap can explain.

## Fix
The reference is now the amplifier as it would be built without a detector. The bench takes out
the tap and also gives the netlist's pa_match_out the sizes that it had when it was tuned for the
same load with no tap (series arm 49 pH, shunt arm 8.21 um, DC block 18.65 um). The difference
then holds what the detector absorbs, its rectification and any residue of the retune.
