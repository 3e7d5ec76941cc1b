Design review
=============

The plan was reviewed before design work against the requirements alone, with
concrete cases worked from the kit's model cards. A second reading of
the plan against the specification added cases R1 to R4. Each row gives the
failing case, its severity, the fix taken into the circuit, and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Slow corner, code 16: an undegenerated OTA pair needs 37 to 49 pF to
       hold a 2 MHz crossover and then slews for 5 to 7.5 us, so the wake-up
       takes 12 to 14 us.
     - serious
     - In power-down the tail gate and both gate lines are held on the IREF
       diode's gate. The OTA input pair is degenerated to Gm/I_tail of at most
       3 /V.
     - wake bench, rows wake_settle and ready_time; ``make sweeps`` records
       codes 0 and 31 beside 16
   * - DR2
     - The loop gain spreads 7 to 12 times over codes and corners. A 0.5 MHz
       floor at code 0 puts code 16 at slow at 6 MHz, past the 5.3 MHz load
       pole, for 47 to 49 degrees.
     - serious
     - Crossover held at or below 2 MHz at codes 16 to 31 at slow, about
       0.25 MHz accepted at code 0 at fast.
     - loop bench at codes 0, 16 and 31, row phase_margin; ``make sweeps``
       records codes 21 and 28
   * - DR3
     - For about 2.5 us after PD falls neither pair conducts, the window sees
       0 mV and both comparator currents are zero, so READY can set early. A
       latch that powers up with PD low can start set.
     - serious
     - READY sets only with bias-good high and a pair A load drop above about
       10 mV besides the window and the current test. A power-on reset clears
       the latch with PD.
     - wake bench, row ready_order; the startup bench prints READY during the
       ramp (ready_ramp_v)
   * - DR4
     - Fast corner, 3.6 V, 100 C: the PTAT npn on the mirror's diode side sits
       at about 2.2 V VCE, past the model's 1.6 V, and avalanche moves the
       step by 0.38 dB at codes 4 and 28.
     - serious
     - NMOS cascodes hold Q1 and Q2 at equal VCB of at most 0.5 V.
     - gain bench at fast, row gain_error; benches print the largest npn VCE
   * - DR5
     - PD high for 50 ns or more forces the PTAT cell to zero current. A
       start-up that only fires at power-up is never re-armed, so IOUT stays
       at 0.
     - serious
     - PD clears the start-up sense node to "not running" and holds the
       injector off through a separate switch.
     - wake bench, which settles, pulses PD and then measures the wake-up
   * - DR6
     - The replica reaches 95% of the copy exactly when the outputs do, so
       only the comparator delay separates READY from the outputs.
     - moderate
     - The comparison stays at 95%. The replica hangs on the output line
       through a further series resistor, so it lags the outputs.
     - wake bench, row ready_order
   * - DR7
     - The IREF diode at 0.55 V VDS against its copy at 0.3 V runs the copy
       1.2% low through DIBL, about -0.10 dB at every code.
     - moderate
     - The diode is cascoded like its copy.
     - gain bench at code 16, row gain_error
   * - DR8
     - Q1 of one unit adds 0.25 to 0.31 mV of emitter resistance drop to the
       PTAT voltage, 0.08 to 0.10 dB at codes 4 and 28.
     - moderate
     - Q1 of 4 units against Q2 of 32.
     - gain bench at every corner, row gain_error
   * - DR9
     - The gain budget under-counted the fast-corner load drop at code 4, the
       tap base current through the ladder and the pair emitter resistance.
     - moderate
     - Budget rebuilt per worst corner: tree at most 3 kOhm, OTA systematic
       offset at most 0.2 mV.
     - gain bench at slow and fast, rows gain_error and gain_error_stretch
   * - DR10
     - Serial CPU time of the corners, mismatch, extracted reruns, model and
       faults adds up to about 75 minutes against the 30 minute aim.
     - moderate
     - Benches run in parallel under sign-off, the gain sweep is a series of
       operating points in one deck and branch matching is one operating
       point a sample.
     - CI log, bench times recorded in the bench timing record
   * - R1
     - Wake at code 0, fast corner: the gates start at the 5 uA pre-charge
       and the outputs settle from above, so a replica that only has to
       exceed 95% of the copy always passes, and the 10 mV window alone
       accepts a core current 36% high.
     - serious
     - The replica is compared with 95% of the copy only. A 105% side was
       planned but not built, because the pre-charge of FC4 makes every code
       approach its final current from below, so the outputs no longer
       settle from above. Scaling the load-drop window with pair A's drop was
       not built either, because READY already rises 4.4, 5.2 and 2.2 us
       after the outputs are within 5% at code 0 (tt, slow and fast; CI run
       at commit b6a3036).
     - own row ready_order_codes, wake at codes 0, 18 and 31 at every corner
   * - R2
     - Wake at code 18: as the pairs turn on, both load drops pass through a
       region where every READY condition holds for a moment with the
       outputs 29% low, and the latch can capture it.
     - serious
     - The latch sets only after every condition has held without a break
       for about 1 us (0.84 to 1.16 us over corners in a READY block
       run whose deck was not kept), and the timer clears whenever one drops. At code 18 READY
       rises 1.0 to 1.8 us after the outputs are within 5% (same CI run).
     - own row ready_order_codes at code 18
   * - R3
     - The wake bench pulses PD for microseconds, so stored bias nodes keep
       their running levels and the wake after a long power-down is never
       measured.
     - moderate
     - The wake bench adds a cold run that starts from the power-down
       operating point, and the worse of the two runs is held to the wake
       rows. REF and the ladder are clamped to VSS in power-down, so the cold
       state is defined.
     - wake bench (warm and cold runs), rows function, wake_settle,
       ready_time and ready_order
   * - R4
     - The power-down figure removed the output currents, so a cascode gate
       line left high by PD would draw about 20 uA through the loads and
       still pass.
     - serious
     - The power-down bench hangs the output loads on VDD and counts their
       current. Only IREF is excluded. The quiescent bench keeps its loads on
       a separate supply.
     - power-down bench, row powerdown_current

Review of the first cut
-----------------------

The first cut was read netlist by netlist, independently of its design, and run outside CI at the three corners, four crossings and 16 fixed-seed
mismatch samples. A second reading then worked the repairs' targets against
each other (FC9 to FC13). The repairs were built on the schematic before the
core was drawn, and every figure below is from the drawn core's extracted
netlist unless it names the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - tt, code 16, 16 mismatch samples: READY still low 18 us after a
       100 ns PD pulse in 6. The settled OTA input difference spread with
       7.7 mV sigma against a 9.6 mV half-window with 4.7 mV of its own
       offset per edge. At code 0, fast, READY never rose in 4 of 16.
     - serious
     - The replica is compared at full current: its own drain is loaded by
       95% of the copy through a small cascode, with no mirror step between
       them, and copy and replica grew from 4 to 8 sink units. The OTA's
       input-referred sigma fell from 5.15 to 2.87 mV (16 samples of the OTA
       alone at tt) with an 80 kOhm degeneration and a larger compensation
       cap, and to 1.25 mV (40 samples) once its folding sources and mirror
       stood on rppd legs for the gain spread. The window comparators' pairs grew eightfold, and the window was
       widened to 4 fingers against 2 (about 23 mV at 27 C), several times
       the settled offset's sigma. Below code 8 the settle timer runs
       about three times longer, so READY order there rests on time.
     - own rows ready_time_mismatch, ready_order_mismatch and
       wake_settle_mismatch, 20 samples at tt, codes 0 and 16, cold and warm.
       On the schematic (commit d532738) every sample held: READY 4.65 to
       6.92 us, order margin at least 2.21 us, settling at most 5.50 us. On
       the drawn core in the clean-clone CI run at commit 1c7795f every
       sample held as well: READY 4.70 to 8.47 us, order margin at least
       2.28 us, settling at most 7.24 us.
   * - FC2
     - IOUT[0] sigma 4.5% at code 16 and 23% at code 0, fast. Estimated from the model cards, 12.7%,
       6.0% and 7.9% at codes 4, 16 and 28.
     - serious
     - Pairs A and B grew to 20 units a side and the PTAT cell to Q1 of 16
       against Q2 of 128, before the core was drawn. The OTA offset fell as
       under FC1.
     - own rows gain_spread (code 16, at most 3%), gain_spread_low (code 4,
       5%) and gain_spread_high (code 28, 5%), 20 samples at tt. On the
       schematic (commit d532738): 3.09%, 5.91% and 4.43%; codes 0 and 31
       gave 6.1% and 5.0%. On the drawn core in the clean-clone CI run at
       commit 1c7795f: 3.31%, 7.39% and 4.85%. With the OTA's folding
       sources and mirror on rppd legs (``make spread``, ``runs/spread.txt``,
       commit aef3962, drawn core): 2.81%, 5.11% and 5.28%, and 6.17% and
       6.34% at codes 0 and 31. The rows of codes 4 and 28 are missed and
       stand in ``signoff/pending``; three attempts are in Attempts at
       missed limits.
   * - FC3
     - Started in power-down at tt, code 16, 6 of 16 mismatch samples had no
       operating point (timestep too small).
     - serious
     - Runs with 1 GOhm diagnostic resistors on groups of nodes showed the
       PTAT cell's mirror source nodes, which sit between two off pmos in
       power-down, and the series nodes of three-input gates whose pd input
       was redundant. The PTAT collectors and the ten mirror source nodes are
       now clamped in power-down, the pd inputs of the rok and iok gates are
       gone, and the OTA tail is parked at VDD. 16 of 16 samples at tt and 6
       each at slow and fast then found the power-down operating point.
     - the cold run of the short wake bench over 20 samples at codes 0 and
       16 (rows of FC1)
   * - FC4
     - The outputs peak at 1.8 times final at code 16 and 17 to 25 times at
       code 0 during a wake-up.
     - serious
     - In power-down and for a hold of about 1 us after the bias starts, the
       three gate lines sit on a pre-charge level from an 8-unit diode of the
       sink geometry, fed from the IREF diode's gate through rhigh, with
       0.9 pF on it. It lies below the code-0 gate voltage at every corner
       and uses only pin current. The hold is a timer charged by a PTAT
       current copy, so the lines are released after the cascode line has
       come up and every code approaches from below.
     - own rows wake_overshoot (code 16) and wake_overshoot_codes (codes 0
       and 31), every corner, on the largest 100 ns average of any output
       after PD falls (the nanosecond feedthrough of the PD edge is averaged
       out). In the clean-clone CI run at commit 1c7795f the worst was 2.52%,
       at code 0, slow.
   * - FC5
     - Code 0 settled in 6.0 to 9.5 us and READY rose 9.0 to 10.25 us after
       PD fell.
     - serious
     - Half of the OTA's degeneration is shorted at codes 0 and 1, where the
       loop gain is about ten times lower than at code 16, and the wake-up
       starts from just below the final gate voltage.
     - own rows wake_settle_codes and ready_time_codes at codes 0 and 31,
       every corner. In the same CI run the outputs settled within 6.72 us
       (code 0, fast) and READY rose within 8.91 us (code 0, slow).
   * - FC6
     - ready_ramp_v and vce_max_v cover DR3 and DR4, but no row holds them,
       and ready_ramp_v only looks below 80% of VDD.
     - serious
     - Own rows: ready_at_startup holds READY at or below 0.3 V from the
       start of each ramp until the PTAT current is within 1% of final, and
       npn_vce_wake, npn_vce_wake_codes, npn_vce_gain, npn_vce_compliance and
       npn_vce_startup hold every npn13G2 at or below 1.5 V, with the
       smallest VCE of the active devices printed beside it (vce_min_v).
     - those rows at every corner. ready_at_startup was missed on the 1 ms
       ramp until a headroom sensor on the ladder top joined the settle
       timer's AND. ``signoff sim`` of the startup bench at commit 7861714
       gave 0.025 to 0.032 V over the three corners (design notes, READY
       rises on a slow supply ramp)
   * - FC7
     - Start-up was tried with a 10 us ramp only.
     - moderate
     - The startup bench ramps VDD in 1 us, 10 us and 1 ms, and the worst of
       the three is held to the startup row and to ready_at_startup.
     - startup bench at every corner; ``make crossings`` runs it at the five
       crossings
   * - FC8
     - ``.ci/run`` ran pip into a distribution python3, which refuses it.
     - serious
     - The packages go into a virtual environment under ``build/``, which
       leads PATH for every step, and the README gives the same set-up.
     - the clean-clone CI run with a bare PATH
   * - FC9
     - A window wide enough for 4.5 sigma accepts a 9 to 15% tail error at
       code 16, fast, and the load-drop threshold passes at only 3.3 sigma at
       code 0, fast.
     - serious
     - Taken in part. The OTA (measured, 1.25 mV) and window comparators (by
       hand, about 2 mV) together reach about 2.4 mV sigma, not 1.3 mV (Attempts at missed limits, OTA offset and gain spread),
       so the window accepts 4.5 sigma but cannot reject a 5% error at code
       16. Every code now approaches from below, the replica lags the
       outputs, and the settle timer waits about 1.5 us (about 4.5 us below
       code 8) after every condition holds, so the order rests on time as
       well. The load-drop comparator's pair grew eightfold.
     - ready_order, ready_order_codes and ready_order_mismatch
   * - FC10
     - The first proposed counts left the gain spread at 6 to 7%.
     - serious
     - About 20 units a side in both pairs and Q1 of 16 against 128.
     - gain_spread rows (see FC2)
   * - FC11
     - Sizing the replica chain's mirror steps for code 0 makes READY about
       100 us late.
     - serious
     - Compared at full current at the replica's drain, see FC1.
     - ready_time_codes at code 0; ready_time_mismatch at code 0
   * - FC12
     - 10% at code 0 is 3 mV of gate voltage while the lines lift 40 mV when
       the cascodes come up.
     - serious
     - The hold and the pre-charge below final of FC4.
     - wake_overshoot, wake_settle_codes, ready_time_codes
   * - FC13
     - A 1 ms start-up ramp at a 10 ns step takes 14 to 40 minutes a corner.
     - serious
     - The 1 ms ramp runs first, in backward Euler with a maximum step of
       0.2 us. In second-order gear, and at 0.5 us in backward Euler, the
       transient stopped on an npn as the PTAT cell or the ladder started, at
       a step and place that changed from corner to corner (design notes,
       timestep too small on the 1 ms start-up ramp).
     - ``make startup-step`` (``runs/startup_step.txt``, tt, commit 36ca6d4):
       every figure of the three ramps and every event of the 1 ms ramp
       agreed between 0.2 us and 10 ns, the 10 ns run taking 933 s against
       209 s; CI time in Bench times

Review of the repairs
---------------------

The repair of FC1, FC2, FC4 and FC5 was read against the specification,
independently of its design, before the last part of it was built. The cases
were worked from the model cards and with runs of the netlists of commit
c03d07f, and gave the faults below. The rows above hold the
repairs that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With a window of 2.5% of the code-16 drop, READY at code 0, fast, rose
       2.0 us after PD fell with the outputs at 85.7%, because during the hold
       replica and copy share one gate voltage and the timer was the only
       delay (margin -1.8 us; code 4 at fast -0.08 us).
     - serious
     - The settle timer runs about three times longer below code 8 (the
       timer's third resistor is bypassed when CODE[4] or CODE[3] is high).
     - ready_order_codes at code 0 (+0.43 us at fast in the CI run at commit
       1c7795f), ready_order_mismatch at code 0
   * - V2
     - A die 46% low at code 0, fast (seed 5 of that review's runs) had its
       lines only 9 to 13 mV under the final gate voltage after the lift,
       and overshot by 61%.
     - serious
     - The pre-charge diode grew from 4 to 8 units, which lowers the level by
       n VT ln 2, and the line lift was measured again. A die that far off
       is about 2.8 sigma at code 0, estimated from the model cards.
     - wake_overshoot at every corner without mismatch; the settle bench's
       overshoot figure over 20 samples (at most 1.75% in the CI run at
       commit 1c7795f)
   * - V3
     - The proposed OTA budget reached 1.16 mV at fast against 0.9 mV, and the
       degeneration legs' own mismatch was left out.
     - moderate
     - The built OTA is measured, not budgeted: 1.25 mV sigma at tt with the
       degeneration and the rppd legs included. The window was sized to the
       2.87 mV of the OTA before the legs (FC9).
     - OTA offset run, Attempts at missed limits
   * - V4
     - The OTA breaks the plan's limit of Gm/I_tail of 3 /V from DR1 (about
       5 /V), so the code-31 slew adds about 1.5 us.
     - low
     - Accepted. Code 31 settles within 5.1 us and READY rises within 6.1 us
       at tt and fast in that review's runs, inside the 10 us limit.
     - wake_settle_codes and ready_time_codes at code 31
   * - V5
     - Unfiltered, the PD edge's feedthrough gives +24 to +31% at code 0,
       fast, for about a nanosecond.
     - low
     - The overshoot figure is the largest 100 ns average after PD falls,
       stated in the row, with tests for a long bump, a nanosecond spike
       and a record before the start.
     - wake_overshoot; ``tests/test_measure.py``

Review of the drawn core
------------------------

The drawn and extracted macro of commit 83337c3 was read independently of its
design: every netlist and bench with decks of its own at one corner each, the
built GDS with klayout.db scripts, and the records, tests and planted faults
with mutated copies of the measurement code. Each finding below names the
repair and the row, run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Awake at code 16 with READY high, VDD falls to 1.0 V for 5 us: the
       PTAT cell stops, IOUT falls to 2 to 12% and comes back at up to 113%
       with READY high at every corner. A dip to 1.5 V gives 127 to 130%
       with READY high.
     - serious
     - The complements of the headroom flag, bias-good and the load-drop
       flag clear the READY latch, reset-dominant like PD. The load-drop
       flag is needed at fast, where the headroom sensor reads a 1.5 V
       supply as good for about 0.7 us. A dip that leaves all three flags
       high may leave READY high, because the outputs stay in their band.
     - dip bench at codes 0 and 16, every corner: rows dip_ready_clear,
       dip_ready_order and dip_settle; the digital bench checks every reset
       of the latch
   * - RV2
     - Quiescent current follows the code: 88 uA at code 16 and 329 uA at
       code 31 (tt), most of it in the READY copy, 95% source and replica,
       which stay on after READY.
     - moderate
     - Not repaired. A cut of the copy and replica cascodes after READY met
       72 uA at code 16 (69.35 uA) and kept the outputs within 0.43% across
       the cut, but left the macro's operating point unsolvable at some
       codes and corners. Three attempts are recorded in the document
       Attempts at missed limits.
     - iq bench at codes 0, 16 and 31: rows quiescent_current_bank and
       quiescent_current_codes, in ``signoff/pending``; the rows of the
       cut's output move are pending until a cut is built
   * - RV3
     - LVS compares counts only, so a copy with every REF unit on one side
       still matched. The rhigh loads were interleaved with their centroids
       2.0 um apart, and one chain had 6 series via cuts the other lacked.
     - serious
     - The loads are drawn D a b b a a b b a D with the same joins, vias and
       exits on both chains. ``tools/matching.py`` finds each matched group's
       halves in the GDS and measures their centroids and series via cuts.
     - matching bench: rows matching_centroid and matching_vias; planted
       fault layout_centroid (two units of pair A traded between the ends of
       a row) caught by matching_centroid
   * - RV4
     - With 11 of 17 planted errors in the rule script the rule tests still
       passed.
     - moderate
     - A case at and 10 nm over every width and run threshold of every rule
       on Metal1 to Metal5 and TopMetal2, and N+ and a tie inside NWell and
       under the nSD block.
     - ``tests/test_rules.py``; 31 planted errors in a copy of the script,
       each caught
   * - RV5
     - The model's planted fault named the transistor gain row, which runs
       without the model. The model yield drew no per-die wake constants, so
       its READY yield could not fail.
     - serious
     - The model bench prints the model's own worst gain against G over
       codes 4 to 28 at 0 and 100 C from its block-fitted parameters, and
       the fault names that row. The yield draws the READY detector's
       replica ratio and window trips per die from mismatch runs of the
       detector alone.
     - row model_own_gain and fault ptat_resistor_short; ``make
       model-yield`` with READY yield at codes 0, 16 and 31
   * - RV6
     - Reading only the last code, or only the cold wake, passed every test.
     - moderate
     - Every worst that a measurement picks has unequal cases in both
       orders.
     - ``tests/test_measure.py``, ``tests/test_model_sweeps.py``
   * - RV7
     - The crossing and spread tools judged figures against the rows'
       limits themselves.
     - moderate
     - Record targets are Makefile lines around ``signoff sim`` through
       ``tools/record.sh``, which keeps signoff's own verdict lines. The
       crossings are corners of ``benches/crossings.toml``.
     - the records in ``runs/``
   * - RV8
     - Records drifted from the circuit, were edited after their runs, and
       many figures had no record.
     - moderate
     - Every record is written whole by its make target under a first line
       that names the target, the commit and the commands, and the
       documents' tables are generated from the records.
     - ``make datasheet`` and the sources table of the datasheet
   * - RV9
     - The README and datasheet read as a log of runs.
     - moderate
     - A reference manual: one characteristics table per view, the open
       items as a table, the sources in one table, and the pin model in its
       own manual.
     - the README, the datasheet and the pin model manual
   * - RV10
     - CI took about 25 minutes, with every operating point in dynamic gmin
       stepping and 40 mismatch wake runs of 52 core-minutes.
     - moderate
     - The warm wake starts from its settled operating point. The gmin
       stepping and the lost operating points come from the kit's npn model,
       whose substrate and thermal nodes have no path of their own: the
       fixture ties every node to ground through 100 GOhm, and the PTAT cell
       runs with self-heating off. KLU, which halved each operating point,
       lost some of them and was not kept. Not met: the clean-clone run
       takes about 30 minutes (bench times).
     - ``doc/bench_times.rst`` from the clean-clone CI run, with the CPU time
       of the whole run
   * - RV19
     - Code 0, slow: dip_settle read 3.5 us, not 8.9 us, as the window
       ended while outputs crept back from a 1% sag.
     - moderate
     - 40 us windows, refused where an output moves 0.1% in the last 10 us.
     - dip_creeps cases

Second reading of the repair targets
------------------------------------

The repair targets were read against each other, the specification and the
circuit as built. Each collision was resolved in the targets before the
repair, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Targets that collide
     - Failing case
     - Resolution and run
   * - X2
     - READY low within 0.5 us of an output leaving its 5% band, against the
       flags that clear it
     - The headroom node's 6 nA pull-down takes about 1.5 us to fall at
       1.0 V while the outputs leave their band in about 0.3 us, and READY's
       high level at 1.0 V is below half the corner's supply.
     - READY is judged against half the instantaneous VDD, and bias-good and
       the load-drop flag, which fall within 0.2 us, clear the latch beside
       the headroom flag. Row dip_ready_clear.
   * - X3
     - The detector cut over 5 us against its own 0.5% output move
     - The copy and replica drains fall about 0.5 V, and their gate-drain
       overlap pulls about 25 nA from the OTA over 5 us.
     - The cut was ramped at about 15 mV/us with the replica gate tied to vg
       and moved the outputs by at most 0.43%. It is not in the circuit
       (RV2).
   * - X4
     - Taking gain-spread attempt 3 against the met 3% row at code 16
     - A 20-sample sigma is uncertain by about a sixth, so each redraw of
       the circuit is near a coin toss at code 16.
     - Decided on about 100 samples outside CI: attempt 3 was not taken
       (document Attempts at missed limits). ``make spread`` records 100
       samples; it has not been run on the final cells yet.
