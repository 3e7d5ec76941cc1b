Bench times
===========

Each bench's wall time at each corner in the CI run of commit 1c7795f, a clean
clone under ``bash .ci/run`` with an empty HOME and a bare PATH, as ``make
test`` printed it after each sign-off run. Runs overlap, because sign-off runs
them in parallel, one ngspice thread each. The spec check of binary_steer took
1027 s, and the whole of ``.ci/run`` 20 min 6 s of wall time.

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
     - 10
     - 650
   * - binary_steer
     - compliance
     - fast
     - 2
     - 41
     - 73
   * - binary_steer
     - compliance
     - slow
     - 2
     - 42
     - 75
   * - binary_steer
     - compliance
     - tt
     - 2
     - 33
     - 65
   * - binary_steer
     - gain
     - fast
     - 1
     - 177
     - 177
   * - binary_steer
     - gain
     - slow
     - 1
     - 176
     - 176
   * - binary_steer
     - gain
     - tt
     - 1
     - 158
     - 158
   * - binary_steer
     - iq
     - tt
     - 1
     - 36
     - 36
   * - binary_steer
     - loop
     - fast
     - 3
     - 21
     - 49
   * - binary_steer
     - loop
     - slow
     - 3
     - 20
     - 51
   * - binary_steer
     - loop
     - tt
     - 3
     - 15
     - 43
   * - binary_steer
     - pd
     - fast
     - 1
     - 26
     - 26
   * - binary_steer
     - settle
     - tt
     - 40
     - 115
     - 3773
   * - binary_steer
     - spread
     - tt
     - 20
     - 37
     - 618
   * - binary_steer
     - startup
     - fast
     - 1
     - 191
     - 191
   * - binary_steer
     - startup
     - slow
     - 1
     - 215
     - 215
   * - binary_steer
     - startup
     - tt
     - 1
     - 193
     - 193
   * - binary_steer
     - wake
     - fast
     - 4
     - 137
     - 526
   * - binary_steer
     - wake
     - slow
     - 4
     - 135
     - 506
   * - binary_steer
     - wake
     - tt
     - 4
     - 131
     - 507
   * - steer_core
     - gain
     - fast
     - 1
     - 133
     - 133
   * - steer_core
     - gain
     - slow
     - 1
     - 123
     - 123
   * - steer_core
     - gain
     - tt
     - 1
     - 116
     - 116
