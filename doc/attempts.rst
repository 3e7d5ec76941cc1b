Attempts at missed limits
=========================

Each attempt names the change, the run that measured it and its figure. All
runs are ``signoff sim signoff/binary_steer.toml BENCH --corner CORNER`` on
the schematic.

Output compliance at code 31, fast corner
-----------------------------------------

Row compliance, at most 1%.

1. First cut, sink cascode gate one rhigh drop (116 um, about 0.33 V) above
   the replica's source: 1.35% at fast, code 31. The sinks' drains fell to
   0.20 V at 67.5 uA, because the cascode's gate-source voltage grows with
   the current, and the sinks sat in their knee.
2. The rhigh drop raised to 160 um (about 0.45 V at the fast corner), and
   the IREF diode's series rppd lengthened from 169 um to 231 um so that the
   diode's drain follows the copy's: 0.30% at fast, code 31, and 0.14% at
   code 16. Met.

Branch matching, stretch row
----------------------------

Row branch_sigma_stretch, at most 0.5% (the binding row allows 1.0%).

1. First cut, every unit of the IREF diode, its copy, the pair B tail, the
   detector copy, the replica and the output sinks 24u/3u in four fingers
   (288 um2 a sink): 0.82% sigma over 100 samples at tt.
2. Same sizes after the compliance fix above, which lifts the sinks' drains
   to about 0.5 V: 0.76% sigma over 100 samples at tt (commit 36d977d).
3. Every unit of those arrays enlarged to 40u/5u in eight fingers (800 um2
   a sink, the same W/L), on commit 4c41b6c: 0.45% sigma over 100 samples
   at tt, which meets the stretch row. The gate lines then carry 2.8 times the capacitance and
   the loop's crossover falls by as much (0.38 MHz at code 16, tt). Wake at
   code 16 took 5.4, 5.7 and 6.0 us at tt, slow and fast, and at code 0,
   fast, the outputs had not settled 15 us after PD fell. Not taken, because
   it gives up the wake at low codes for a row that gates nothing.
4. On top of attempt 3, the OTA degeneration halved (rhigh 141 um to 70 um)
   to win the crossover back: the crossover at code 0, fast, stayed at
   0.067 MHz, because there the loop gain is set by the tail device's weak
   inversion gm against the larger gate, not by the OTA. Not taken.

The row stays pending with the first cut's 0.76%. Meeting it needs the
larger units together with a faster loop at low codes, for example a larger
OTA tail current into a buffered gate line.
