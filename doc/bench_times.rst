Bench times
===========

Each bench's wall time at each corner in the CI run of commit 2997a8b, a clean
clone under ``bash .ci/run`` with an empty HOME and a bare PATH, computed by
``tools/bench_times.py`` (with its later fix for command benches, which that
run's ``make test`` stopped on) from the run's folders. Runs overlap, because
sign-off runs them in parallel, one ngspice thread each. The spec check of
binary_steer took 1083 s, its faults check 326 s, and the whole of
``.ci/run`` 27 min 17 s of wall time.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Corner
     - Runs
     - Longest run (s)
     - Sum of runs (s)
   * - binary_steer
     - branch
     - tt
     - 100
     - 13
     - 812
   * - binary_steer
     - compliance
     - fast
     - 2
     - 53
     - 101
   * - binary_steer
     - compliance
     - slow
     - 2
     - 44
     - 82
   * - binary_steer
     - compliance
     - tt
     - 2
     - 42
     - 69
   * - binary_steer
     - digital
     - tt
     - 1
     - 1
     - 1
   * - binary_steer
     - gain
     - fast
     - 1
     - 220
     - 220
   * - binary_steer
     - gain
     - slow
     - 1
     - 164
     - 164
   * - binary_steer
     - gain
     - tt
     - 1
     - 187
     - 187
   * - binary_steer
     - iq
     - tt
     - 1
     - 68
     - 68
   * - binary_steer
     - loop
     - fast
     - 3
     - 25
     - 57
   * - binary_steer
     - loop
     - slow
     - 3
     - 20
     - 46
   * - binary_steer
     - loop
     - tt
     - 3
     - 21
     - 52
   * - binary_steer
     - model
     - fast
     - 1
     - 238
     - 238
   * - binary_steer
     - model
     - slow
     - 1
     - 188
     - 188
   * - binary_steer
     - model
     - tt
     - 1
     - 208
     - 208
   * - binary_steer
     - pd
     - fast
     - 1
     - 31
     - 31
   * - binary_steer
     - settle
     - tt
     - 40
     - 89
     - 3107
   * - binary_steer
     - spread
     - tt
     - 20
     - 42
     - 704
   * - binary_steer
     - startup
     - fast
     - 1
     - 239
     - 239
   * - binary_steer
     - startup
     - slow
     - 1
     - 258
     - 258
   * - binary_steer
     - startup
     - tt
     - 1
     - 260
     - 260
   * - binary_steer
     - wake
     - fast
     - 4
     - 132
     - 465
   * - binary_steer
     - wake
     - slow
     - 4
     - 121
     - 455
   * - binary_steer
     - wake
     - tt
     - 4
     - 132
     - 498
   * - steer_core
     - gain
     - fast
     - 1
     - 195
     - 195
   * - steer_core
     - gain
     - slow
     - 1
     - 156
     - 156
   * - steer_core
     - gain
     - tt
     - 1
     - 165
     - 165
