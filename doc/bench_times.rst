Bench times
===========

Each bench's wall time at each corner in the CI run of commit c44d80a, a
clean clone under ``bash .ci/run`` with an empty HOME, as ``make test``
printed it after the sign-off run. Runs overlap, because sign-off runs them in
parallel, one ngspice thread each. The spec check took 224 s and the whole of
``.ci/run`` 3 min 48 s of wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - Longest run (s)
     - Sum of runs (s)
   * - branch
     - tt
     - 100
     - 5
     - 351
   * - compliance
     - fast
     - 2
     - 17
     - 34
   * - compliance
     - slow
     - 2
     - 18
     - 33
   * - compliance
     - tt
     - 2
     - 18
     - 33
   * - gain
     - fast
     - 1
     - 74
     - 74
   * - gain
     - slow
     - 1
     - 71
     - 71
   * - gain
     - tt
     - 1
     - 75
     - 75
   * - iq
     - tt
     - 1
     - 19
     - 19
   * - loop
     - fast
     - 3
     - 8
     - 23
   * - loop
     - slow
     - 3
     - 8
     - 21
   * - loop
     - tt
     - 3
     - 7
     - 21
   * - pd
     - fast
     - 1
     - 13
     - 13
   * - startup
     - fast
     - 1
     - 33
     - 33
   * - startup
     - slow
     - 1
     - 37
     - 37
   * - startup
     - tt
     - 1
     - 32
     - 32
   * - wake
     - fast
     - 4
     - 54
     - 209
   * - wake
     - slow
     - 4
     - 59
     - 229
   * - wake
     - tt
     - 4
     - 56
     - 215

The wake bench runs four times a corner: once at code 16 for the locked rows
and at codes 0, 18 and 31 for the project's own row. The branch bench is one
operating point a mismatch sample, 100 samples at tt.
