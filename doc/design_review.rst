Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had no part in it and
were given only the requirements and the plan (the ricker-tx architecture). They worked concrete cases through it by hand and
reported only faults they could show. The first cut was later reviewed by one more reviewer who had
no part in it, and two more cases were found while it was built. The plan was fixed in each case, and no limit of the
specification was eased.

The last column names the run or test that covers the case. Runs are `signoff sim` or `signoff run`
on the extracted core with every other block from its schematic in ``circuits/``, unless a case
says otherwise. Where the part is not built yet, the case waits in ``signoff/pending``.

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
     - Open. Twenty-three slips were tried and none pushed evm or model_p1db over its limit.
       Run through their own measured curves, the near-class-B slips give an EVM of -26.1 dB at
       worst (``doc/behavioural-model.md``), so ``model_fault`` stays in ``signoff/pending``
   * - 9
     - Rapp's AM-AM alone has no cubic term for p > 1, so the model's OIP3 is meaningless.
     - moderate
     - The AM-AM carries a third-order term fitted to the low-drive sweep, and ``make twotone``
       records the model against the transistors.
     - model bench (oip3 row) and ``make twotone`` (``doc/behavioural-model.md``)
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
     - The drawn bypass sits over its unit with about 1.2 pH of feed (``doc/core-layout.md``),
       so the design no longer leans on the feed. ``make rfcmim`` records the RF MIM run in
       ``doc/crossings.md``

Review of the first cut
-----------------------

A reviewer who had no part in the design worked cases through the first cut's circuits, with
operating-point and single-frequency AC runs of the whole amplifier at the four corners, and a
second check measured P1dB, the collector peak, the S-parameters and mu with its own decks and FFT.
The plan was changed in each case, and the circuits followed. Figures in the last column come from
the whole ``signoff run`` that the README's results table names (extracted core, schematic
pre-driver) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - P1dB was taken against the gain at -35 dBm, which is already 0.07 dB down at typ and
       0.25 dB down at fast_cold, so op1db read 0.4 to 1.5 dB high and vc_peak was read 1.6 dB
       above the real P1dB drive.
     - serious
     - The small-signal gain is the mean of two levels, -55 and -45 dBm, which must agree within
       0.02 dB or the run fails. P1dB, vc_peak, PAE and every printed figure are read at the P1dB
       found against it.
     - ``tests/test_compress.py`` (a curve 0.1 dB down at -35 dBm gives its own P1dB; levels
       that disagree by 0.03 dB in either order fail); every op1db and vc_peak row
   * - 13
     - The 4.5 ohm output network lost 1.9 to 2.7 dB from the array to the port, so at slow_hot
       the stage had to give more current than it can before compressing.
     - serious
     - The network presents about 12 + j6 ohm to the array, near a load pull's choice, through
       a single low-pass section with a plain shunt capacitor, the 2f0 trap at the collector and
       no lossy arm across the fundamental path.
     - The compress bench prints network_loss_db at P1dB: 1.17 dB at fast_cold to 1.52 dB at
       slow_hot and 1.32 V, 0.02 dB over the 1.5 dB budget there
   * - 14
     - The array's current at P1dB spreads about 2:1 over the corners, so a load that keeps the
       fast_cold peak under 1.6 V starves slow_hot, and 150 to 210 ohm of DC source at the
       array's base sags its bias by about 15 mV at slow_hot.
     - serious
     - The output collector is fed from vcc through 11 ohm of rppd, 200 um wide, whose drop
       grows with the rectified current, and the load pull sets the feed with the load. The
       output reference is Nx = 2 at 1:16 and R_B is 50 ohm.
     - op1db at every corner (4.30 dBm at slow_hot), vc_peak (1.52 V at fast_cold); the compress
       bench's bias_sag_mv (3.7 mV at most); ``make loadpull``
   * - 15
     - The driver's rail feed measured 10.3 to 13.2 ohm, which squeezed its trough at slow_hot,
       and its crest at fast_cold and 1.32 V reached about 1.62 V.
     - serious
     - The driver's rail is fed through 3.3 ohm of rsil 8 um wide, sized with its contacts and
       temperature coefficient, the retuned interstage match lowers the driver's load line, and
       the driver runs at 16 mA.
     - The compress bench prints vc_drv_peak_v and vc_drv_trough_v at P1dB (1.53 V crest at
       fast_cold, 0.85 V trough at slow_hot), shown in the README. mu in both inductor loss forms
   * - 16
     - The 1 mA references sat at 0.90 to 0.93 V at slow_cold, above the 0.9 V that the
       specification gives a cold reference collector, and the mirror lost 4.8 to 4.9%.
     - moderate
     - Every reference runs at 0.5 mA an emitter (Nx = 2 for 1 mA), so the stages run at the
       same density and the output array idles at 16 mA. The mirror devices are 2 um long.
     - ``make crossings`` (bias deck at slow_cold: 0.894 V and -2.6%)
   * - 17
     - S22 cannot be bought with loss at the port, since a shunt or series resistor costs 1 to
       2 dB of output power on a row that was already short.
     - serious
     - S22 follows from the load, as in case 14, with the array's capacitance resonated out.
     - s22_band at every corner

Cases found while building the first cut
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Two stages oscillating together give 1 + G a pair of right-half-plane zeros, which winds
       clockwise and counts -2. A row of "at most 0", or a largest signed value over six probes,
       passes it.
     - serious
     - The count is the largest absolute winding over all six probes and both inductor loss forms.
     - ``tests/test_stability.py`` (a known unstable pair counts 2); the nyquist row
   * - 19
     - No netlist held the core's wiring inductance. About 18 pH of collector wiring resonates
       with the array near 123 GHz and defeats the 2f0 trap.
     - serious
     - The drawn core's wiring to its four signal ports is carried one level up, in
       ``ricker_tx``, as ind_q15 elements sized from the drawn wires (``doc/core-layout.md``).
       The trap is tuned with them in place, and vc_peak is read at the core's collector port.
     - vc_peak row. The core's ground connection is not modelled, which is listed in
       ``signoff/pending``

Review of the changes to the revised plan
-----------------------------------------

The changes listed under "Changes since the review" below had one more review, by a reviewer who
had no part in the design and was given the specification, the plan, the earlier reviews, the
circuits and the extracted core. It worked cases by hand and with scratch operating-point and
AC runs of the whole amplifier, whose nominal figures matched the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - mu fails with fast transistors and typical or slow capacitors (ff, 1.32 V, -20 C, res and
       hbt bcs). With typical capacitors mu fell to -0.23 at 45 GHz, and with slow capacitors to
       -1.37 at 43 GHz, where the pre-driver's input showed a negative resistance. The 270 ohm
       pre-driver base feed left too little loading there.
     - serious
     - The pre-driver's R_B is 135 ohm, which costs about 0.3 dB of S21 at slow_hot.
     - ``make crossings`` (capacitors_typical and capacitors_slow, ``doc/crossings.md``)
   * - 21
     - The quiescent power at typ has 1.9 mW of margin, less than its spread over mismatch.
       Scratch runs with the kit's mismatch libraries at seeds 1 to 12 gave 44.2 to 52.4 mW,
       three of them over 50 mW. The specification's row is the nominal typical corner.
     - moderate
     - None yet. A 3 mA pre-driver would save about 1.2 mW, which was not run.
     - pdc_quiescent at typ. The margin is listed in ``signoff/pending``
   * - 22
     - The comment on the driver's rail feed still gave its drop at 12 mA.
     - minor
     - Comment corrected to 55 mV at 16.5 mA.
     - none needed

Review of the behavioural model
-------------------------------

The model departs from the plan's Model section (``doc/behavioural-model.md``), so its first cut
had its own review, by a reviewer who had no part in it and was given the specification, the
plan, the code and the transistor sweeps of a first model bench run at the four corners. It
worked cases with short scripts on those sweeps and ran no simulator.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The fit's misses were no longer judged. A sweep with every other level raised 2.3 dB
       passed all three model rows (EVM -32.0 dB, P1dB error 0.20 dB) with a worst miss of
       2.23 dB.
     - serious
     - A fit that misses any fitted level by more than 0.5 dB or 3 degrees stops the bench.
     - ``tests/test_model.py``
   * - 24
     - The 3 ns holds leave the thermal state behind, and the settledness guard cannot see it. A
       level with 0.9 dB of thermal error left passed the guard. At fast_cold the sweep read up
       to 0.05 dB low at the levels around P1dB, against the compress bench.
     - moderate
     - The holds stay at 3 ns for CPU, and the bias is stated with the model's figures.
     - ``doc/behavioural-model.md``
   * - 25
     - model_p1db compares the model with its own 3 ns sweep, not with the compress bench's output
       P1dB. At fast_cold the error was 0.50 dB against the sweep and 0.68 dB against compress.
     - moderate
     - Both comparisons are recorded for every corner of the results' run.
     - README results, ``doc/behavioural-model.md``
   * - 26
     - g0 came from the line through the three supplies. At slow_cold the gain is curved in vdd,
       which put g0 0.05 dB low and turned the low-drive k3 from -35 to +8 per V².
     - moderate
     - g0 is the nominal sweep's own gain, and only g1 comes from the line.
     - ``tests/test_model.py``
   * - 27
     - Outside the fitted range the model was unphysical (24.7 dBm out at 0 dBm in at typ, a
       fold at -13.8 dBm in at fast_cold), and nothing stopped its use.
     - moderate
     - The model refuses inputs above the nominal sweep's highest fitted level, and the curves
       are drawn only up to it.
     - ``tests/test_model.py``
   * - 28
     - No test pinned the power units. A peak-against-RMS slip moved EVM by 7 to 8 dB and OIP3 by
       3 dB and passed every test.
     - moderate
     - Tests of 1 V at 10 dBm and of a known absolute P1dB.
     - ``tests/test_model.py``
   * - 29
     - The joint fit sets k3 from the knee, so the model's OIP3 reads 0.5 to 1.4 dB over an
       estimate from the sweep's own low levels (fast_cold 19.5 against 18.1 to 18.3 dBm).
     - minor
     - The gap is stated beside the figure. ``make twotone`` measures it at typ.
     - ``make twotone``
   * - 30
     - A start at p = 5 converged to a worse minimum at the slow corners and still reported success.
     - minor
     - The fit starts from p = 1, 2 and 5 and keeps the lowest cost.
     - model bench
   * - 31
     - The bench took the first sweep as the nominal one, so another order judged the wrong sweep.
     - minor
     - The nominal sweep is found by its supply.
     - ``tests/test_model.py``

Review of the drawn core and the model
--------------------------------------

A review read the landed netlists, the extracted core and the CI run of 5e1630f, and measured
op1db, the fast_cold collector peak and the S-parameters again on that run's extracted netlists
with its own decks and FFT. Those agreed with the project's figures within 0.06 dB, 10 mV and
0.01 dB. It found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The ground port was named gnd, which ngspice joins to node 0 in every subcircuit, so the
       core's ground bars (about 3 pH, 1.2 ohm at 61.5 GHz, shared by the driver and the array)
       were in no netlist and every whole-amplifier figure was optimistic by an unknown amount.
     - serious
     - The core's vss is carried one level up as xwire_vss (3 pH from the drawn bars) and the
       pre-driver's as xwire_pre_vss (1.6 pH, an estimate). The shared inductance made the
       driver's input loop regenerative (mu 0.35 at typ before the retune), so the interstage
       matches were retuned (``doc/failures/shared-core-ground.md``).
     - every whole-amplifier row, with xwire_vss and xwire_pre_vss in ``circuits/ricker_tx.spice``
   * - 33
     - The model is refitted at each corner and EVM is taken 6 dB under each corner's own P1dB,
       so no slip tried could push evm or model_p1db over its limit, and the planted model
       fault had no row to fail.
     - serious
     - The model's own output P1dB is held to the specification's 2 dBm at every corner as the
       project's row model_op1db, and the planted slip pulls it under.
     - the [[fault]] on model_op1db in ``signoff/ricker_tx.toml``
   * - 34
     - The output network was designed for an intermediate load pull run, while the final run
       chose the 8 ohm feed at 10.75 + j3.26 ohm, 0.27 dB more at slow_hot for the stage alone.
     - minor
     - pa_match_out has the 8 ohm feed and presents 10.75 + j3.25 ohm at typ with the collector
       wiring's 45 fF across it (scratch AC run).
     - README, Output network and load pull
   * - 35
     - At wake-up with the drive applied the array runs near class C while its bias rises, where
       the collector feed's drop protects less, so the peak could pass 1.6 V at fast_cold and
       1.32 V.
     - serious for the power-down mode
     - The project's row mode_peak runs an RF transient over both edges of en with the input
       P1dB drive applied throughout.
     - mode_peak

Review of the power-down plan
-----------------------------

The power-down mode changes the architecture, so before it was designed one reviewer who had no
part in it, given only the specification and the plan, worked cases through it. It calculated
by hand and ran single-device ngspice runs on the kit's models (a mirror of one diode and 29
output units with fixed drains, gate charge, off currents). It did not simulate the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - No gate-line driver that the plan names can meet 200 ns at slow_cold and 1.08 V. The line
       carries about 171 pF (thirty units at l = 2 um), which IREF alone settles within 2 % in
       736 ns. An NMOS follower puts the input device in triode, a PMOS follower leaves the
       reference sink no compliance, and a timed boost leaves an error that decays with the
       line's own 110 to 150 ns time constant.
     - serious
     - The mirror runs at l = 0.9 um with the same W/L, so the line carries about 35 pF, and a
       boost pulls it down beside IREF only while a quarter-unit probe sees under about half its
       final current. IREF alone sets the final level (``doc/power-down.md``).
     - wake_up at every corner; the bias deck of ``make crossings``
   * - 37
     - A gate-line pull-up driven by en itself is not fully off at vcc = 1.32 V with en at
       1.2 V, and its leakage lowers every mirror output (0.9 % at ff and 85 C, 11 % if en sits
       at 1.08 V).
     - minor
     - en drives two inverters on the mirror rail, and the pull-up's gate is at that rail when en
       is high.
     - pd_current, shut_down and quiescent

The reviewer also found these to hold: the mode_peak case by hand (the bias rises far slower
than the feed's RC, so each instant is a steady state at partial bias), a leakage near 1 uA
with en low at ff, 85 C and 1.32 V, no headroom lost with nothing in series with the mirror
outputs, and an isolation estimate near -45 dB. The isolation estimate did not hold once the
tuned matches were simulated (-28 dB). A shunt switch at the pre-driver base was tried for it
in scratch copies, and ``doc/failures/power-down-isolation.md`` records the attempts and what
the circuits as built carry.

Review of the crossings and the detector plan
---------------------------------------------

The crossings were run on the design of commit 93798a2 (extracted core, schematic elsewhere,
sparams, stability and function at the five corners of ``benches/crossings.toml``). One reviewer
who had no part in the plan then worked cases through its sections on robustness over process
and on the output power detector, by reading and hand calculation. The cases below and the
runs that cover them are on the circuits that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - At capacitors_slow mu was 0.37 at 44.5 GHz with two encirclements, at passives_slow 0.92
       with two, and at capacitors_typical 0.80. The amplifier oscillated where fast transistors
       met typical or slow capacitors. Case 20 had fixed this once with a 135 ohm pre-driver R_B,
       which went back to 373 ohm for gain after the ground retune, judged at the CI corners only.
     - serious
     - The driver's and the array's ground returns are drawn apart, pa_match_12 is a conjugate
       match again, the narrow dampers are gone, the port carries a low-Q arm near 135 GHz and
       R_B is 270 ohm. capacitors_slow is a fifth CI corner, and mu is at least 1.138 with no
       encirclement at all nine corners (``doc/failures/crossing-stability.md``).
     - mu and nyquist at the five CI corners; ``make crossings`` recorded in
       ``doc/crossings.md``
   * - 39
     - Damping and the isolation switch spend gain that the slow corners lacked. S21 had 0.5 dB
       to spare at slow_hot and 0.2 dB at passives_fast, and the 135 ohm R_B and the switch cost
       0.4 and 0.33 dB.
     - serious
     - The loss-free step came first. The split ground and the conjugate driver match gave back
       about 2.5 dB at slow_hot, and each damper was priced at slow_hot and passives_fast before
       it was adopted. S21 at 61.5 GHz is now 16.27 dB at slow_hot and 15.28 dB at passives_fast.
     - s21_center at the five CI corners; passives_fast in ``make crossings``
   * - 40
     - A driver collector feed resistor cannot follow the drive. The driver runs near class A,
       so most of its drop is static, and a feed that brings the fast_cold crest to 1.55 to 1.6 V
       lowers the slow_hot trough toward the driver's base.
     - serious
     - The crest fell with the split ground. The array's return is its own 1.0 pH instead of the
       shared 3 pH, so the array needs less base drive, and at fast_cold's P1dB the driver swings
       about 0.24 V each way instead of 0.42 V. The crest is 1.49 V at fast_cold and the trough
       at slow_hot and 1.08 V rose from 0.78 to 0.85 V, so no corner pays. A static feed of
       7.9 ohm of rppd, tried first on the old design, gave 1.55 V for a trough of 0.70 V
       (``doc/failures/driver-collector-crest.md``).
     - the project's row driver_peak at every corner and 1.32 V; the compress bench prints
       the trough beside it
   * - 41
     - An untrimmed detector with a small tap into a bare base moves by about 1.7 to 2 dB at the
       capacitor crossings, and one detector and replica pair has about 3.6 mV of offset at 1 sigma.
     - serious
     - The tap is a cmim-to-cmim divider (31 fF series arm, 38 fF shunt arm, ratio 0.40), so the
       shunt is about four times the two bases' own capacitance and 0 dBm at the port puts about
       5 V_T on the base. The detector and its replica are two separate npn13G2 each, drawn
       interleaved between dummies. Every corner reads through one nominal curve made at typ
       from the drawn block, with no trim.
     - the project's rows det_error at the five CI corners and det_error_mismatch over the 8 typ
       samples (compress bench), and det_range and det_rising on the drawn block alone at the
       five corners and over 8 samples (``signoff/pa_detector.toml``)
   * - 42
     - The detector's loading judged as absorbed power always passes, while S22 at fast_cold is
       the binding limit, and its range above P1dB cannot be read from the compress staircase.
     - serious
     - det_loading is the output P1dB with the tap minus without it, from one command bench that
       runs the compress staircase on both netlists at slow_hot and fast_cold. pa_match_out was
       retuned with the tap and its 30 um feed in place (DC block 626 fF, shunt arm 80 fF,
       series arm 50.6 pH), so s22_band, op1db and vc_peak are judged with it. The range is
       judged on the block alone, driven as from the port up to 14 dBm.
     - the project's row det_loading at slow_hot and fast_cold; s22_band, op1db and vc_peak at
       the five CI corners; det_range and det_rising on the drawn block
   * - 43
     - The first two stages ran at 0.5 mA an emitter, where one emitter's fT at slow_hot is 182
       GHz against 245 GHz at 1.5 mA, so gain was left unused at no power.
     - moderate
     - Tried and not adopted. A denser pre-driver or driver sits one higher Vbe above its
       reference, so the reference collector reached 0.92 V at slow_cold, over the
       specification's 0.9 V for a cold reference, and the denser driver's idle current followed
       rsil's process spread (13.5 to 20.1 mA). The gain came from the split ground and the
       retuned matches instead (case 39).
     - the bias deck of ``make crossings``; ``doc/failures/crossing-stability.md``

Changes since the review
------------------------

The circuits follow the revised plan with these differences.

- The output array idles at 16 mA, not 20 mA, because the plan's 0.5 mA an emitter for the
  references and a 1:16 output reference fix it there. 20 mA would put the reference at
  0.625 mA an emitter and 0.904 V at slow_cold (bias deck, scratch run).
- The pre-driver is two Nx = 4 units at 4 mA, and the driver eight units at 16 mA, both at the
  references' density. At 12 mA the driver gave 0.4 dB of the amplifier's 1 dB at slow_hot,
  and 16 mA raised op1db there by 0.7 dB (``doc/failures/op1db-short.md``).
- The output network carries a 50 ohm damper resonant near 125 GHz at its port, since the
  low-pass match alone left |S22| near 0.96 at 130 GHz and mu at 1.04.
- The base feeds are 270, 100 and 50 ohm, one to five times the stage input at 61.5 GHz rather
  than ten. The pre-driver's was 270 ohm until case 20, then 135 ohm, 373 ohm after the ground
  retune, and 270 ohm again since case 38. Isolating all three with an ideal choke in a scratch copy of the whole amplifier
  (extracted core) raised S21 by 1.9 dB at slow_hot but dropped mu at fast_cold from 1.10 to
  0.61 in the series-loss form, so their loading is part of the amplifier's stability margin and
  they stay. The figures are from the six-unit driver, before it moved to 16 mA.

These changes had the review above. Quiescent power at typ is 48.5 mW against the specification's 50 mW, from the run that the README's
results table names.
