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

5. After the repair of the first cut's review, whose OTA boost speeds codes
   0 and 1, attempt 3's units were tried once more (every 24u/3u unit of
   steer_input and steer_fanout as 40u/5u in eight fingers, runs outside
   CI at commit 520aa0f). With the 2.4 pF compensation cap, code 31 at slow
   settled in 11.55 us and READY rose at 11.53 us, and at code 0, fast, READY
   rose 1.0 us before the outputs were within 5%. With the cap cut to
   0.6 pF (68 degrees at code 16, slow) code 31 at slow still took 11.17 us,
   because the OTA slews the larger gate line. Not taken.

The row stays pending. Meeting it needs the larger units together with a
faster gate line, for example a larger OTA tail current into a buffered gate
line.

OTA offset for the READY window
-------------------------------

Target about 0.9 mV input-referred sigma for the OTA, so that with the window
comparators the total reaches about 1.3 mV (the plan's random-error budget).
Each figure is the sigma of the settled la - lb over 16 fixed-seed samples at
tt, of the OTA alone with pair inputs held by a unity feedback, outside CI.
The first cut gave 5.15 mV, mostly the folding sources and mirror referred to
the input through the 200 kOhm degeneration.

1. Degeneration cut to 80 kOhm, folding sources 16u/8u and mirror 64u/8u at
   the same currents, compensation cap removed: 2.35 mV. The phase margin at
   code 16, slow, fell to 39 degrees, because the larger input pair of FC2
   lowered the load pole to about 2 MHz.
2. Folding current cut from 1.1 to 0.86 uA with longer devices: 1.40 mV with
   the 80 kOhm legs (37 degrees) and 2.43 mV with the 200 kOhm legs
   (63 degrees). Below the tail current the folding node collapses while the
   loop is open at wake-up, and the wake stalled for 3 us and overshot by
   42%.
3. The first cut's currents with the larger devices of attempt 1 and the
   200 kOhm legs: 4.25 mV, and the slower bias nodes overshot the wake by
   64%.

The built OTA keeps the first cut's folding sources and mirror with 80 kOhm
legs and a 2.4 pF cap: 2.87 mV, 56 degrees at code 16, slow, in the same
runs, and no overshoot. The window was sized to that offset (design review
FC9), so no row is missed on this account. The gain spread's second attempt
below later took the OTA to 1.25 mV with rppd legs under its folding sources
and mirror.

Gain spread at codes 4 and 16
-----------------------------

Rows gain_spread (code 16, at most 3%) and gain_spread_low (code 4, at most
5%), IOUT[0] sigma over mean over 20 fixed-seed samples at tt.

1. Pairs of 20 units a side, PTAT cell of 16 against 128 units and the OTA of
   2.87 mV (``signoff sim signoff/binary_steer.toml spread --samples 20`` on
   the schematic at commit d532738): 3.09% at code 16, 5.91% at code 4,
   4.43% at code 28. With 12 samples outside CI, turning off the OTA's
   mismatch took code 4 from 5.1% to 3.7% and the core npns' took code 16
   from 2.7% to 2.1%. At code 4 the OTA offset is about 4% of pair A's load
   drop, and the rest is the output sink against the tail in weak
   inversion.

2. Every pmos unit on the folding bias (the folding sources, their diode and
   the nmos cascode's source) on its own 0.5u x 1000u rppd leg of about
   270 mV, with the same leg under the pmos cascode's diode. The mirror and
   the nmos cascode's diode on 0.5u x 250u legs of about 36 mV, which is all
   that the OTA output's 0.32 V at code 0, fast, leaves. A 1u x 150u rppd in
   series with the compensation cap, for a zero near 1.7 MHz. The cells are
   those of commit 5bead96. Runs outside CI on the schematic took the
   OTA alone from 2.67 mV (cells of commit 35b02b0) to 1.25 mV sigma, 40
   samples each. ``signoff sim
   signoff/binary_steer.toml spread --samples 20`` at commit 5bead96 on the
   extracted core gave 3.11% at code 16, 4.16% at code 4 and 5.08% at code
   28. On the same cells and core, the loop bench gave 59.6 degrees at code
   16, slow, the iq bench 87.6 uA at tt and the pd bench 38.9 nA at fast.
   Runs outside CI of codes 4 and 16 over 21 samples on these cells place the rest
   of code 16 outside the OTA: 3.17% as built, 2.88% with the OTA's
   mismatch turned off and 2.47% with that of steer_input and steer_fanout
   turned off. At first not taken, because code 16 was still missed, code
   28 read 5.08% against the 5% of gain_spread_high, and the wake and
   mismatch benches had not run on these cells. Taken at commit 8f27460, merged
   with the headroom sensor of the control block, whose extra devices
   redraw every later device's mismatch. There the spread bench gave 2.81%,
   5.11% and 5.28% at codes 16, 4 and 28, against 3.02%, 7.11% and 5.44%
   for the same cells without the legs (``signoff sim ... spread --samples
   20`` on the extracted core, both). The two runs differ by up to a sixth
   at code 28, where the OTA plays no part, which is the noise of a
   20-sample sigma. The wake bench met every row at tt, slow and fast, and
   the settle bench's three mismatch rows held over its 40 runs once the
   new leg nodes had their wire loads (one sample had stopped with timestep
   too small as READY set).

3. On top of attempt 2, the IREF diode and its copy into pair A's tail in
   eight units each instead of four, at commit c438c83. Runs outside CI
   on the schematic over 21 samples gave 3.10% at code 16, 4.70% at code 4
   and 4.04% at code 28, against 3.17% and 4.17% for attempt 2 in the same
   kind of run. Not taken, because it does not move code 16 beyond the
   sample noise.

   Decided again on about 100 samples at tt on the extracted core (``signoff
   sim signoff/binary_steer.toml spread --samples 100`` at commit 7663ae1 for
   the circuit as built, and on the same commit with attempt 3 applied). The
   runs used the KLU solver, whose operating point failed on 6 and 13 of the
   100 samples, so they cover 94 and 87 samples:

   ====  ==============  ==============
   Code  as built (94)   attempt 3 (87)
   ====  ==============  ==============
   0     5.94%           6.45%
   4     4.65%           5.09%
   16    2.67%           2.47%
   28    5.55%           5.47%
   31    6.61%           6.55%
   ====  ==============  ==============

   A sigma from about 90 samples is uncertain by about 7%, so attempt 3's
   code 16 lies about one standard error below the circuit as built, and
   codes 4 and 28 do not move. Neither leaves code 16 a fifth under its 3%,
   so a 20-sample draw of either passes with a probability of about 80 to
   90%, not reliably. Not taken, because it does not change that.

The clean-clone CI run on the drawn core at commit 1c7795f gave 3.31% at code
16, 7.39% at code 4 and 4.85% at code 28, and the run at df98e21, whose OTA
degeneration was one resistor a leg, gave 3.15%, 4.91% and 5.01%. With
attempt 2 taken the OTA is no longer the main term at code 16, which rests
on the core's npns and loads and on the two unit mirrors (IREF to pair A's
tail, and pair B's tail to the sinks). Larger units there slowed the wake in
the branch attempts above. Three attempts are on file, and any of these rows
still missed in the CI run stays in ``signoff/pending`` with its figure.

READY during a slow supply ramp
-------------------------------

Row ready_at_startup, READY at most 0.3 V from the start of each supply ramp
until the PTAT current is within 1% of final.

1. First run of the row (startup bench on the schematic at commit dec85d5,
   and the clean-clone CI runs at commits df98e21 and 1c7795f on the drawn
   core): on the 1 ms ramp READY reaches VDD at every corner. Runs outside CI of
   the 1 ms ramp outside CI on the cells of commit 3a10f6d put the first pass
   of 0.3 V at a VDD of 1.26, 1.52 and 1.04 V (tt, slow, fast).
2. A bias-good sense branch that needs more headroom than any mirror output
   (1.2 V of rhigh into a 0.9 copy), with bias-good joined to the latch's
   reset (runs outside CI on the cells of commit 3a10f6d with that change): the 1 ms ramp stopped
   with timestep too small at tt and fast, and READY still passed 0.3 V at
   1.09 V (tt) and 1.38 V (slow). Not taken.

3. A headroom sensor in the control block (commit 7861714). A 1u by 4u pmos
   with its gate on the ladder top (t0) conducts only once VDD stands about a
   pmos threshold above it, which is more than the ladder's own mirror output
   needs to leave its triode region. Against a long nmos sink it gives the flag
   hok, one more input of the AND that starts the settle timer. Runs outside CI of
   the 1 ms ramp on the schematic at that commit put the ladder in its 1% band
   and the first pass of 0.3 V by READY at these supply voltages:

   ====== ================ ================
   corner ladder in band   READY past 0.3 V
   ====== ================ ================
   tt     2.00 V (606 us)  2.43 V (736 us)
   slow   2.06 V (686 us)  2.58 V (860 us)
   fast   1.93 V (536 us)  2.10 V (583 us)
   ====== ================ ================

   A 0.5u by 8u sensor released at 2.91 V at slow, too near the 3.0 V
   supply, and a 4u by 2u one at 1.88 V at fast, before the ladder had
   settled.

With this attempt the figure's window was found to be wrong. It ran to the
end of the ramp plus the ladder's settling after it, so on the 1 ms ramp it
read READY up to the full supply even where the ladder had been in its band
for hundreds of microseconds. The row is READY from the start of the ramp
until the PTAT current is within 1%, so the window now ends where the ladder
enters its 1% band for good, counted from the start of the ramp. On the 1 us
and 10 us ramps the ladder settles after the ramp ends and the window is the
same as before. Two test cases hold the new edge, one with READY rising
before the ladder settles halfway up the 1 ms ramp, which is counted, and one
after, which is not. ``signoff sim signoff/binary_steer.toml startup`` at
commit 7861714 on the extracted core gave 0.025, 0.027 and 0.032 V (tt, slow,
fast), so the row is met and has left ``signoff/pending``.

READY cleared within 0.5 us in a 1.5 V supply dip
-------------------------------------------------

Own row dip_ready_clear, at most 0.5 us of READY high while an output is
more than 5% from its final value. Runs are ``signoff sim
signoff/binary_steer.toml dip --corner CORNER --at code=N`` on the
extracted core.

1. Latch cleared by the complements of the headroom flag and bias-good: met
   at tt (0.075 us, code 16) and slow (0.045 us, code 0), missed at fast with
   0.705 us at code 16 and 0.645 us at code 0, both in the 1.5 V dip (cells
   of commit 04b9391 with the detector cut from code 8 up).
2. A store node charged to VDD less an nmos threshold, whose pmos pulls the
   headroom node low once VDD falls a pmos threshold below the store: the
   operating point failed at fast, code 16, so no figure.
3. The load-drop flag's complement clears the latch as well: 0.065 us at
   fast, code 16 (1.0 V dip 0.065 us, 1.5 V dip 0.05 us). Met.

Output move across the detector cut
-----------------------------------

Own rows cut_move and cut_move_codes, at most 0.5%, which belong to the
detector cut of the next section. The cut is not in the circuit, so the rows
are not in the sign-off configuration and stand in ``signoff/pending``. Runs
are ``signoff sim`` of the wake bench, whose warm run went on through the cut.

1. Copy and replica cascodes on a gate line lowered at about 15 mV/us, the
   replica gate on its series lines: 0.52% at tt, code 16 (a run outside CI).
2. The replica gate tied to vg for the cut: 0.23% at tt and 0.40% at fast,
   code 16; 0.43% at tt, 0.26% at slow and 0.81% at fast, code 0; 0.13% at
   slow and 0.25% at fast, code 31.
3. No cut below code 8, where the copy and replica cost at most about 5 uA:
   0.029% at fast, code 0. Met at the runs above.

Quiescent current with READY set
--------------------------------

Own rows quiescent_current_bank (code 16, at most 72 uA) and
quiescent_current_codes (codes 0 and 31, at most 140 uA), iq bench at tt.
Without a cut the detector's copy, 95% source and replica run at about three
times the tail current for as long as READY is set: 88.1 uA at code 16 and
329 uA at code 31 on the circuit as built.

1. The copy and replica cascodes moved from vcn to a gate line of their own,
   switched to vcn by an nmos while the latch is clear: the operating point of
   the macro failed on every run, so no figure.
2. The copy and replica cascodes on a line vcd that the detector makes from a
   diode of its own, at vcn's density, and that a 1/25 copy of one irdy
   finger lowers at about 15 mV/us once the latch has set. rok is held true
   through the cut, and the cut is left out below code 8. The iq bench gave
   69.35, 64.7 and 130.75 uA at codes 16, 0 and 31 (tt), and the cut moved
   the outputs by at most 0.43% (previous section). The operating point of
   the model bench's macro run then failed at code 24 at tt with Sparse 1.3,
   and that of the gain fixture at two to four of the codes 4 to 28 in steps
   of 4 at slow and fast with KLU. A gain row that cannot be measured is not
   met, so the cut was not taken.
3. Attempt 2 with every node of the cut state held: the copy's diode, the
   95% source and the replica's drain clamped to VDD and the vcd diode to
   VSS while the cut is on. With Sparse 1.3 the operating point of the gain
   fixture converged at all 28 codes from 4 to 31 at tt and slow and failed
   at code 7 at fast, where the cut is not even on. With KLU it had failed at
   three of ten codes at fast, and the failing runs ended with the substrate
   nodes of the core's dummy npn units at several kilovolts. The circuit
   without the cut converged at every code of the gain bench at slow and
   fast with Sparse 1.3. Not taken.

The rows stand in ``signoff/pending`` with the figures of the circuit as
built, and attempt 2's figures are the best on file.
