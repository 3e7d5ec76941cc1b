Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand from the kit's model cards. A second reading of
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
     - The replica test is a window, between 95% and 105% of the copy.
       Scaling the load-drop window with pair A's drop was not built, because
       READY already rises 4.4, 5.2 and 2.2 us after the outputs are within
       5% at code 0 (tt, slow and fast; CI run at commit b6a3036).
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
