# ricker-tx

ricker-tx is a 61.5 GHz class-AB power amplifier for IHP SG13G2. It takes the modulated carrier
from a 50 ohm source and drives a 50 ohm antenna port from a 1.2 V supply (1.08 to 1.32 V) over
-20 to 85 C. Three common-emitter npn13G2 stages are biased from diode-connected npn13G2
references, which take their currents from an sg13_lv PMOS mirror of a 100 uA bench reference.
The output network presents the load that a transient load pull chose for the most power whose
collector peak stays at or under 1.6 V at 1.32 V. All circuits are hand-written SPICE run in
ngspice 45.

```
 rfin - match_in - predriver - match_12 - driver - match_23 - output - match_out - rfout
                       |           |         |         |         |         |
                     ib_pre       vcc      ib_drv     vcc      ib_out     vcc
                       |                     |                   |
 iref ---------------- bias (PMOS mirror on a filtered rail) ----+

 driver and output with their references form pa_core, the core to be drawn
```

## Results

RESULTS_TABLE

## Running it

The project needs the ngspice 45, klayout and `signoff` commands of this machine's image and the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`.

Set up the Python environment (numpy, scipy, scikit-rf, matplotlib, pytest) in `.venv`:

    make venv

Run the tests and the whole sign-off, then print the open items:

    make check

`.ci/run` installs the system packages and calls `make check`.

While designing, one bench runs at the typical corner with `make sparams` (or `stability`,
`function`, `quiescent`, `compress`). `make loadpull` reruns the output stage load pull outside CI.

## Layout of the repository

| Folder | Holds |
|---|---|
| `circuits/` | one subcircuit a file |
| `benches/` | ngspice decks and the load pull configuration |
| `ricker_tx/` | raw reader, FFT, S-parameters, stability, compression and load pull code |
| `signoff/` | the locked limits copy, the configuration and the pending list |
| `tests/` | pytest checks, `cases/` and `faults/` |
| `doc/` | design review table, design notes, plots |

## Benches

BENCH_TABLE
