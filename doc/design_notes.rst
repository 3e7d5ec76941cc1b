Design failures met on the way
==============================

Each note gives what failed, where it was seen, its cause and the fix now in
the circuit. The PTAT block bench is ``benches/blocks/ptat.sp``, run by
``signoff sim signoff/binary_steer.toml ptat --corner CORNER``. The READY
detector and the control logic were first run in block decks of their own,
which were not kept, so those notes name no deck that can be rerun; their
fixes are covered by the whole-macro wake bench. Whole-macro runs are
``signoff sim`` of the named bench on the schematic.

PTAT cell, ladder and tree
--------------------------

Bias-good stuck low
   PTAT block bench. The start-up sense node never rose, because its single
   pull-down sank about as much as the 1 uA sense copy at one corner. Fix: two
   0.3u/100u devices in series sink about 0.45 uA, so the trip sits near half
   the copy at every corner.

Tree resistance over budget
   PTAT block bench. Five gates in series of 8u (n) and 16u (p) took the
   tree past the 3 kOhm that the gain budget allows at the slow corner. Fix:
   12u and 24u gates; the block run then gave 1.23 to 2.01 kOhm at slow.

Ladder sink 0.075% high
   PTAT block bench. The bottom sink ran 0.075% above the top source, because
   its self-biased cascode left the sink mirror at another drain voltage than
   its reference. Fix: a longer rhigh in the cascode bias, which holds every
   sink mirror near 0.45 V.

REF low when hot
   PTAT block bench, fast corner. Two diode-connected npns alone put REF
   near 1.2 V at 100 C, too low for the core cascodes. Fix: a 7.8 kOhm rppd
   in the REF stack lifts REF by about 40 mV.

Timestep too small at the power-down edge
   PTAT block bench. The power-down node had no capacitance, so its edge
   stopped the transient. Fix: a 20 fF wire load on the driven nets of the
   bench, as a real wire has.

READY detector and control logic
--------------------------------

Replica trip offset
   READY block run of a first detector with a 95% and a 105% trip. The hv
   devices' output conductance moved both trips, because the compare nodes
   tripped far from the diode's drain voltage. Fix: one turnaround finger
   loaded by one copy finger runs at the diode's density, so each compare
   node trips near v(turn). The detector of the macro compares the replica
   with 95% of the copy at full current and has no 105% side (design review,
   R1 and FC1).

False replica pass from turnaround lag
   READY block run, wake-up. A lagging turnaround read as a replica that
   was already high enough. Fix: the replica takes the slow path, so a lag
   reads as a short replica and never as a pass.

Slow compare swing
   READY block run, slow corner. The compare nodes swung rail to rail and
   the trip came late. Fix: clamps hold a short compare node about one PMOS
   threshold above v(turn), cutting the swing to the trip to a third.

Power-down current of 129 uA
   READY block run. The first set of power-down clamps left a branch from
   VDD conducting. Fix: clamps on the bias side that cut every branch; the
   block then drew at most 6.9 nA in power-down.

iok true as power-down is released
   READY block run. The load-drop comparator's pass state was its high
   output, which a comparator still biasing up could give. Fix: the pass
   state is the low output, so the clamp leaves iok false and a comparator
   that is not yet biased cannot pass.

False iok at the slow corner
   READY block run, slow corner. The comparator outputs only fell to the
   tail node, about 1.3 V below the inputs, which the next gate read as high.
   Fix: a current-limited PMOS level shift restores the logic low.

PD pin shorted to the buffered power-down net
   Whole-macro netlist. ngspice folds case, so a port called PD merged with
   the internal net pd. Fix: the control block's input port is PD_PIN and the
   buffered nets at the top are pd_buf and pdb_buf.

Whole macro
-----------

No operating point with PD high
   Wake bench, cold run, tt: gmin and source stepping failed and the
   transient operating point stopped on a PTAT npn. In power-down REF, the
   ladder and the tree were held only by off devices and npn bases, an island
   with no defined level. Fix: an NMOS clamp (1u/1u) from REF to VSS, gated by
   pd, sets REF and the ladder at VSS in power-down, so a long power-down
   leaves a defined cold state. The operating point then converged in 1.6 s.

Timestep too small as READY sets
   Wake bench, warm run, tt: the transient stopped at 30.5 us, where the
   settle timer crossed the latch's threshold. The latch and timer nodes had
   no capacitance, so the latch regenerated in zero time. Fix: 5 fF wire
   loads on the timer, reset and latch nodes.

No operating point in power-down at the fast corner
   Power-down bench, fast corner (100 C): the operating point failed. With
   the pair's gates at VDD and its tail, folding sources and cascodes all
   off, the OTA input pair's drains, sources and tail formed an island whose
   level moved by 1 V between shunt resistances of 1 TOhm and 10 TOhm. Fix: an
   NMOS clamp from the OTA tail to VSS, gated by pd. The bench then gave
   35 nA.

Timestep too small as the detector's flags switch
   Wake bench at code 18, tt (cold run, 2.47 us), and at code 31, slow
   (warm run, 29.57 us), each time with every bias node steady and a READY
   flag starting to move; ngspice names the PTAT cell's Q1 because its
   self-heating node takes the failed Newton step. 5 fF wire loads on the
   detector's compare and logic nodes cleared the first case. The second
   stayed, and cleared only when abstol and vntol were raised one decade
   (10 pA and 10 uV) in every bench; both stay far below the smallest
   figure a bench reads (35 nA in power-down, 10 mV windows).

No power-down operating point under mismatch
   Cold wake, tt, code 16, 16 fixed-seed mismatch samples (first-cut review
   FC3): 6 samples found no operating point with PD high. Diagnostic runs
   outside CI put 1 GOhm from groups of nodes to VSS and reran the failing
   seeds. The PTAT cell's ten mirror source nodes, each between an off
   mirror device and an off cascode, cleared two seeds, and the series nodes
   of the three-input rok and iok gates, whose pd input was redundant,
   cleared the third. Fix: pmos clamps to VDD on the mirror sources and nmos
   clamps on the PTAT collectors, gated by power-down, and the pd inputs
   taken out of the rok and iok gates. 16 of 16 samples at tt and 6 each at
   slow and fast then converged (runs outside CI on the cells of commit
   6aef5bd).

Gate lines lift during the wake-up hold
   Wake at code 0, tt and fast, with the gate lines held on the new
   pre-charge level: the outputs still rose 38 to 55% above final while the
   lines were held, because the sink drains rise with the cascode line and
   couple about 45 mV into the lines, and the 4-unit pre-charge diode at
   0.1 uA could not hold them. Fix: 0.9 pF on the pre-charge node and twice
   the rhigh. The largest 100 ns average then stayed within 0.3% of final at
   codes 0, 16 and 31 at the three corners (runs outside CI on the cells
   of commit c03d07f, schematic core). The diode later grew to 8 units for
   dies whose gain runs low (design review V2).

OTA folding node collapses at wake-up
   Wake at code 16, tt, with the folding current cut below the OTA tail
   current to lower the offset: the outputs stalled for 3 us and then
   overshot by 42%. While the loop is open at wake-up the whole tail flows
   on one side, the folding node on that side falls out of its cascode's
   range and recovers slowly. Fix: the folding current stays above the tail
   current (the first cut's sizes), and the offset was lowered with the
   degeneration and compensation instead (Attempts at missed limits, OTA offset).

Timestep too small on the 1 ms supply ramp
   Start-up bench, 1 ms ramp at a 0.2 us step, tt and slow: the transient
   stopped at about 1.2 V of VDD, as the PTAT cell started. The new hold
   inverters, the replica compare's cascode bias nodes and the pre-charge
   switch node had no capacitance. Fix: 5 fF wire loads on each. The ramp
   then ran at the three corners (runs outside CI on the cells of commit
   3a10f6d).

READY rises on a slow supply ramp
   Start-up bench, 1 ms ramp, PD low (runs outside CI on the cells of
   commit 3a10f6d): READY rose at a VDD of 1.04 to 1.52 V over the three
   corners, while the PTAT current was still below
   a fifth of its final value. At that supply every detector condition
   holds at scaled-down currents and the settle timer sets the latch.
   A sense branch for bias-good that needs more headroom than any mirror
   output (1.2 V of rhigh into a 0.9 copy), with bias-good joined to the
   latch's reset, was tried on the schematic outside CI: the 1 ms ramp then
   stopped with timestep too small at tt and fast, and READY still passed
   0.3 V at 1.09 to 1.38 V. Not taken.
   Fix: the ladder top's mirror output is the branch that needs the most
   headroom, and it is the one the row reads, so a pmos with its gate on
   t0 senses that headroom directly. It conducts once VDD stands about a
   pmos threshold above t0 and then beats a long nmos sink, which raises
   the flag hok. The settle timer starts only with hok, so on the 1 ms ramp
   READY rises at 2.10 to 2.58 V of VDD, 0.17 to 0.52 V above the supply at
   which the ladder enters its 1% band (runs outside CI on the schematic at commit
   7861714, with the table in Attempts at missed limits). In power-down the sink is
   off and the sensor holds its drain at VDD, so it draws no current, and on
   a wake-up from power-down t0 starts low and hok is already true.

Timestep too small on the 1 ms start-up ramp
   Startup bench, 1 ms ramp at a maximum step of 0.5 us: the transient
   stopped at 466 us at slow (VDD 1.40 V) and at 314 us at fast (VDD
   1.13 V), in the range where the detector's flags switch on a slow ramp
   (1.2 to 1.4 V at tt), and ngspice again named the PTAT cell's Q1. The stop
   depends on the time grid. A step of 0.4 us stopped at slow and 0.25 us at
   fast, while 0.2 us and 0.1 us ran at both corners. Fix: the 1 ms ramp runs
   at a maximum step of 0.2 us, and ``make startup-step`` compares it with a
   10 ns step.
   That fix held at the three corners but not at the crossings. After the
   OTA's rppd legs and the headroom sensor were added, ``make crossings`` at
   commit 233b242 stopped the 1 ms ramp with timestep too small at ff, 3.0 V,
   100 C (PTAT Q1 at 698 us), ff, 3.6 V, 0 C (the ladder's upper REF diode at
   356 us) and tt with the passives at wcs (PTAT Q2). Fix: the 1 ms ramp runs
   first and in backward Euler (maxord 1) at a maximum step of 0.5 us, and
   the reset before each short ramp restores the second-order gear of the
   fixture. ``signoff sim`` of the startup bench at those three crossings on
   the cells of commit 9b1f909 then met every start-up row there.

Code 0 overshoots on the extracted core
   Wake at code 0, slow corner, in the first clean-clone CI run on the drawn
   core (commit df98e21): the largest 100 ns average of the outputs stood
   13.5% above final, 3.0 us after PD fell (the schematic gave 0.6 to 5.4%).
   With the whole degeneration shorted at codes 0 and 1 the OTA climbed from
   the pre-charge level so fast that the output line, which lags the tail
   gate through the rppd line, overran. Fix: only half of the degeneration
   is shorted. A run outside CI with the extracted core and the cells
   of commit e836db3 then gave 1.0 to 2.6% at slow, and code 0 at fast still
   settled in 6.4 us with READY 0.6 us after the outputs were within 5%; the
   clean-clone CI run at commit 1c7795f gave 2.52% at slow.

Operating points of the extracted core
   Settle bench, tt, code 0, sample 19 of the same CI run: the power-down
   operating point failed. The extracted core holds ten nodes with
   capacitors only (the rhigh bodies that Magic extracts as nets of their
   own), so every operating point needs gmin stepping. Fix: 1 TOhm from
   every node to ground in the bench fixture, about 1 pA a node.

Drawn core
----------

Load chains unmatched
   Layout review of the drawn core, checked with ``tools/matching.py`` on the
   GDS. The loads were drawn ``D a b a b a b a b D``, which left the
   centroids of the two chains 2.0 um apart, and the ``lb`` joins went
   through second metal (6 Via1 cuts in series, about 50 Ohm) where the
   ``la`` joins stayed on first metal. LVS compares counts only and the
   extraction carries no via resistance, so no check saw either. Fix: the
   loads are drawn ``D a b b a a b b a D`` with the same joins, via counts
   and exit lengths on both chains, and the ``matching`` bench holds every
   matched group's centroid offset and via difference.

Supply dips and the detector cut
--------------------------------

READY high through a supply dip
   Dip bench, tt, code 16, on the cells of commit 83337c3: with VDD at
   1.0 V for 5 us the PTAT cell stopped and the outputs fell to a few
   percent, and at 1.5 V they rose to 127%, while READY stayed high, because
   the latch was reset only by PD and the power-on reset. The headroom flag
   and bias-good both fell within 0.2 us of the dip's start there, pulled
   down by the collapse of t0 and of the PTAT mirror. Fix: the complements
   of both flags clear the latch, reset-dominant like PD. At 1.0 V the
   ladder top falls to about 0.25 V and the headroom flag comes back during
   the dip, but bias-good stays low until the supply returns.
   At the fast corner the 1.5 V dip still left READY high for 0.71 us (code
   16) and 0.65 us (code 0) while the outputs were out of their band: t0
   fell to 0.31 V and took about 0.7 us to come back, and meanwhile the
   headroom sensor read the 1.5 V supply as good, while bias-good stayed
   high. A store that holds VDD less a threshold and pulls the headroom node
   low once VDD falls a pmos threshold below it left the operating point
   without a solution and was not kept. Fix: the load-drop flag iok, which
   falls as soon as the supply does, clears the latch as well. A CODE step
   from 31 to 0 drops it too, after the outputs have left their band.

Outputs move as the replica drain falls
   (detector cut, not taken) Wake bench, tt, code 16, with the copy and replica cascodes on a gate
   line lowered at about 15 mV/us once READY had set: the outputs moved by
   0.52% as the replica drain fell from 0.1 V to zero. The replica runs in
   triode, because 95% of the copy feeds it, and its gate charge grows as
   its drain falls. That charge reached the replica's gate through the two
   series lines, whose drop moves vgo. Fix: once the latch has set, the
   replica gate is tied to vg, where the loop supplies the charge.

No operating point with the cut gate line switched from vcn
   (detector cut, not taken) Every bench, tt, codes 16 and 31: with an nmos switch between vcn and
   the detector's cascode gate line, the operating point failed in gmin
   stepping, source stepping and the transient start alike. The latch then
   reached every cascode of the macro through vcn. Removing the switch alone
   let the operating point converge, and a series resistor or a
   transmission gate did not. Fix: the detector makes its own cascode gate
   line from a quarter-size copy of the vcn replica, fed from the READY bias,
   and only that line is switched.

Operating point lost on a branch sample
   Branch bench, tt, sample 22 of the clean-clone CI run at commit 08aa95d
   (Sparse 1.3): the operating point failed in dynamic and true gmin
   stepping, source stepping and the transient start, after 166 s. The
   failing runs end with the floating substrate and thermal nodes of npn
   units far from any working value. Fix: 100 GOhm from every node to
   ground instead of 1 TOhm, which adds a few pA a node. The same deck then
   converged in 13 s. Sample 40 of the next run still failed the same way.
   Fix: a nodeset on the PTAT mirror's two gate lines, a pmos source-gate
   voltage below VDD at every corner, in ``benches/ptat_start.spice``, which
   the decks with a macro instance include (ngspice refuses a nodeset with
   an expression on a node that a deck lacks). Samples 22 and 40 and every code of
   the gain bench at slow and fast then converged. A nodeset that also held
   the npn base and the follower's drive at their tt values lost code 18 of
   the gain bench at fast, and was not kept.

Operating points and steps lost on the PTAT cell's Q1
   Compliance bench, tt, code 16, first point of its sweep; branch sample
   40; code step at fast; and, in an earlier run, the warm wake at fast,
   code 18, and a settle sample: each stopped with 'trouble with
   xq1_0', the first unit of the PTAT cell's Q1, through gmin stepping,
   source stepping and the transient start alike. The kit's npn carries a
   thermal node for its self-heating, and where the loop passes through zero
   current that node leaves Newton without a solution. Self-heating in the
   PTAT cell is a few mK at 0.6 uA a unit. Fix: selft=0 on the PTAT cell's
   npn units and the REF diode stack. All five decks then ran through.

10 us start-up ramp stopped on the PTAT cell's Q1
   Startup bench, tt, clean-clone run at commit 65d2f6b: with the PTAT
   cell's self-heating off, the 10 us ramp in second-order gear stopped with
   'timestep too small' on Q1, 5.9 us into the run. Fix: the short ramps run
   in backward Euler like the 1 ms ramp. All three ramps then ran at tt,
   slow and fast, and the startup rows were met.

Mismatch wakes stopped on the PTAT cell's Q1 (open)
   Settle bench, tt, clean-clone runs at commits 65d2f6b and d0ad94a: 3 of
   40 mismatch wakes (code 0 samples 10 and 13, code 16 sample 3) stopped
   with 'timestep too small' on Q1, 0.56 to 6.5 us after PD fell. The
   follower's sink takes its gate bias from the loop's own mirror, so while
   the loop restarts from zero current the base has no sink of its own.
   Three repairs were tried and none is in the circuit or the bench:

   - Two long nmos gated by pdb, like the start-up sense, sinking the base
     independently of the loop (commit 2039487). The three stopped decks
     ran through, but in the clean-clone run of that commit the operating
     point failed in the gain bench at tt and fast and in branch samples 15
     and 68.
   - Backward Euler in the settle bench, set after each reset because reset
     restores the deck's options. Samples 10 and 13 ran through, but each
     wake run took about 570 s against 237 s in second-order gear, which
     puts the 40 runs about 30 minutes past CI's 120.
   - Backward Euler only for a run that stopped in second-order gear. The
     sign-off voids every run whose log holds the stop, so this cannot
     serve.

   The same three samples also ran through with the code given as 0.0 and
   16.0 in place of 0 and 16, so which wake stops depends on the deck's
   numerics, not on the draw alone.

Sweep point lost in the model bench's core run
   Model bench, fast, core run of the same CI run: the dc sweep of pair B's
   tail stopped at 19.4 uA with a singular matrix at the internal nodes of
   a dummy npn unit, whose terminals all sit at VSS. Fix: 200 iterations at
   each dc sweep point (the default is 50). The same deck then ran through,
   with 100 GOhm as well. More iterations before gmin stepping (300 instead
   of 100) lost a code of the gain bench at fast and were not kept.

Operating point lost with KLU
   Gain bench, slow, code 7, and the run's deck alone: with the KLU solver
   (tried for its shorter operating points, about half those of Sparse 1.3)
   the operating point failed in gmin stepping, source stepping and the
   transient start, and with Sparse 1.3 the same deck converged at every
   code at slow and fast. Fix: the benches keep Sparse 1.3.

Operating point lost in the detector's cut state
   Gain bench at codes 4 to 28 in steps of 4, cells of commit 9e83a0f: with
   the detector cut on its own line vcd, the operating point failed in gmin
   stepping, source stepping and the transient start at code 24 at tt with
   Sparse 1.3, and at two to three codes at slow and fast with KLU, a
   different set on each run. The
   cut state holds the copy's diode, the 95% source, the replica's drain and
   the vcd diode on nothing but leakage, and the failing runs end with the
   floating substrate nodes of the core's dummy npn units at several
   kilovolts. Clamping every node of the cut state made every code from 4
   to 31 converge at tt and slow with Sparse 1.3, and code 7 still failed at
   fast. Fix: the cut is not in the circuit, the quiescent current rows stay
   missed, and the attempts are in the document Attempts at missed limits.

Timestep too small in the 1.5 V dip
   Dip bench, tt, code 16: the transient stopped 0.17 us into the 1.5 V
   dip on the PTAT cell's Q1, as the READY latch cleared. Fix: the dip
   bench integrates in backward Euler (maxord 1).
