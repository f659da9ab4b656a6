Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had no part in it and
were given only the requirements and the plan (the ricker-tx architecture). They worked concrete cases through it by hand and
reported only faults they could show. A second round of cases was later found by reading the plan
and the specification. The plan was fixed in each case, and no limit of the specification was
eased.

The last column names the run or test that covers the case. "Schematic" runs are `signoff sim`
or `signoff run` on the schematic netlists of the cells in ``circuits/``. Where the part is not
built yet, the case waits in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - mu fails near 1 GHz at every corner. For any two-port mu is at most 1/|S22| and 1/|S11|,
       and behind a series DC block into a nearly lossless choke the port sees |S22| near 0.995.
     - serious
     - Each RF port carries a shunt rsil of about 50 ohm in series with a 1 nH ind_q15 on its
       outer side (``pa_match_in``, ``pa_match_out``).
     - mu row at every corner (stability bench), met on the schematic. The sparams bench
       prints the largest |S11| and |S22| from 1 to 130 GHz
   * - 2
     - The output collector exceeds 1.6 V at P1dB and 1.32 V, because a 2f0 current into the
       array's own capacitance adds to the fundamental swing.
     - serious
     - The 0.28 V budget covers the whole waveform. A series trap (cap_cmim and ind_q15) shorts
       2f0 at the output collector, and vc_peak is the peak of the whole waveform.
     - vc_peak row at every corner at 1.32 V (compress bench), read at ``arr_c`` on the array
       side of the collector wiring, met on the schematic
   * - 3
     - A load pull at 1.2 V picks about 13.7 ohm, which peaks at 1.72 V at 1.32 V, and its tuner
       gives harmonic loads that the output network does not.
     - serious
     - Power contours at 1.2 V, peak contours at 1.32 V. The tuner sweeps the fundamental only and
       keeps the 2f0 trap of ``pa_match_out`` at the collector.
     - ``make loadpull``; the vc_peak row confirms the load with the real network. The load
       pull still drives every load at a fixed 0 dBm, which chose too low a load; the network
       now presents a load found by sweeping the stage to its own P1dB (``doc/failures``),
       and the load pull's own fix is in ``signoff/pending``
   * - 4
     - Gain at slow_hot is about 8 dB under typical, not 4, so S21 at slow_hot misses 13 dB.
     - serious
     - The typical gain is set near 25 dB so that slow_hot keeps about 17 dB. mu is checked at
       fast_cold, where the gain is highest.
     - s21_center, s21_band and gain_tran at slow_hot, met on the schematic; mu at fast_cold.
       The pre-driver and driver had to move to twice the current density to keep this margin
   * - 5
     - The driver compresses with the output stage, so op1db at slow_hot falls under 2 dBm.
     - serious
     - The driver runs at 12 mA (24 emitters) and the pre-driver at 4 mA (8 emitters), each kept
       4 dB clear of its own compression at the amplifier's P1dB.
     - op1db at slow_hot, not met. The compress bench prints the driver's collector peak and
       margin, and the driver still compresses about 0.4 dB at the amplifier's P1dB
       (compress bench at typ and slow_hot, schematic)
   * - 6
     - HBT self-heating (5.2 ns) outlasts a short settling time, so P1dB and vc_peak are read at a
       junction temperature that CW operation never has.
     - moderate
     - One staircase transient per sweep, each level held 2 tau and the levels around P1dB 5 tau.
       A level whose last two 16-period windows differ by more than 0.05 dB fails the run.
     - the settledness guard in ``ricker_tx/compress.py`` and its tests
   * - 7
     - The CPU budget does not close once thermal settling and fault reruns are counted.
     - moderate
     - Staircase sweeps on a 2 dB grid with a few refined levels near P1dB. Budgets of 3 min for a
       compress run, fault reruns counted.
     - CPU times of one run of each bench at typ, recorded in the README
   * - 8
     - An unscaled reference resistor moves the output idle current too little to push any model
       row over its limit, so such a planted model fault cannot fire.
     - serious
     - The model fault is chosen by the row it must push over its limit and shown on a clean copy
       first. The candidate is the output reference drawn as Nx = 4.
     - comes with the model, listed in ``signoff/pending``
   * - 9
     - Rapp's AM-AM alone has no cubic term for p > 1, so the model's OIP3 is meaningless.
     - moderate
     - The AM-AM carries a third-order term fitted to the low-drive sweep, and ``make twotone``
       records the model against the transistors.
     - comes with the model, listed in ``signoff/pending``
   * - 10
     - The parallel-loss inductor flatters stability above the band, where its Q falls to 7.
     - moderate
     - ``ind_q15`` has a loss-form parameter, and the stability bench runs both forms and reports
       the worse.
     - mu and nyquist rows at every corner
   * - 11
     - A 2.6 pF emitter bypass is inductive at 61.5 GHz through its feed, which the plain cap_cmim
       model does not show.
     - moderate
     - About 1 ohm of ballast a unit, and a bypass near 0.5 pF that resonates with its feed close
       to the band. Outside CI the RF benches run once with cap_rfcmim in the RF path.
     - ``pa_output`` carries the feed inductance in series with each bypass

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Two stages oscillating together give 1 + G a pair of right-half-plane zeros, which winds
       clockwise and counts -2. A row of "at most 0", or a largest signed value over six probes,
       passes it.
     - serious
     - The count is the largest absolute winding over all six probes and both inductor loss forms.
     - ``tests/test_stability.py`` (a known unstable pair counts 2); the nyquist row
   * - 13
     - No netlist holds the core's wiring inductance. About 18 pH of collector wiring resonates
       with the array near 123 GHz and defeats the 2f0 trap, and the ballast bypass has the same
       gap.
     - serious
     - ``pa_output`` carries ind_q15 elements for the collector wiring and each bypass feed, the
       trap is tuned with them present, and vc_peak is read on the array side of that wiring.
     - vc_peak row, read at ``arr_c``. The base and ground wiring are not modelled yet and the
       estimated values are to be sized from the drawn core, both listed in ``signoff/pending``

Changes since the review
------------------------

Three changes moved the plan's bias. They have not had the same independent review, and that
review is listed in ``signoff/pending``.

- The pre-driver (one Nx = 4 unit) and the driver (three units) run at twice the output
  array's current density, with their references at 1 mA, for 1.5 dB more available gain a
  stage (scratch AC runs of the stages, schematic).
- The output array runs at 20 mA, with its reference at 0.625 mA, and sees 4.5 ohm.
- The mirror runs from its own filtered rail, and the interstage chokes return to local rails
  behind feed resistors, to break two reverse paths that made the first cut oscillate.

The higher reference currents raise their Vbe, so the mirror at slow_cold delivers 6 to 9% less
than set (a scratch operating point on the schematic). Quiescent power at typ is 47.8 mW
against the specification's 50 mW, from the quiescent bench in the `signoff run` that the
README's results table names.
