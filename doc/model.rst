Verilog-A model
===============

``models/binary_steer.va`` describes the macro by its equations and has the
pins of ``cells/binary_steer.spice`` in the same order. The buses are scalar
pins (CODE4 to CODE0, IOUT3 to IOUT0), because OpenVAF orders a bus's ports
from index 0 upward. ``make model`` compiles it with OpenVAF into
``build/binary_steer.osdi``, which ngspice loads with ``osdi`` in a
``.spiceinit``.

Equations
---------

The code is decoded from the pin voltages with a tanh step of 50 mV around
VDD/2 for each bit, so the model stays continuous. The control voltage is
the ladder step times the distance from code 16, scaled with absolute
temperature from the fit temperature, plus the drop of the tap's base
current IREF/beta across the tree and the ladder segments between REF and
the tap:

   Vc = ((code - 16) step + offset) T / Tfit + (IREF / beta) (r_tree + r_segment abs(code - 16))

The divider law of the two pairs balanced by the loop is

   G_core = exp((Vc - v_offset - r_emitter h) / (n_pair VT))

where h is the first-order emitter drop of both pairs, taken at
x = Vc / (n_pair VT). The OTA offset vos shifts the compared branch by
vos / R_L against the pair A load drop. The output current is

   IOUT_k = gain_in G_core (1 - vos / drop_A) (out_a0 + out_a1 ln G + out_a2 ln^2 G) (1 + mismatch_k) IREF

The IREF pin is a 220 kOhm resistor to VSS, and the gain is taken against
the current that enters it.

Wake-up is continuous in time. A bias state follows PD with the time
constant tau_bias, and a settle state s follows the bias state with
tau_loop + tau_low (31 - code) / 31, so low codes settle later. The outputs
scale with s.

READY stands for the detector's replica compare and window comparators. The
replica is taken to trail the outputs by a fixed delay, so the error left in
the replica at its trip is a fixed multiple of the error left in the outputs,
and a die whose ratio is off by ratio_offset trips at the settle level

   s_ready = 1 - (1 - ready_level) (1 - ratio_mean - ratio_offset) / (1 - ratio_mean)

A die with ratio_mean + ratio_offset at or above 1 never raises READY. The
window sees the loop error on the OTA inputs, taken as the pair A load drop
times what is left to settle plus the offset,

   V(la) - V(lb) = -(drop_A (1 - s) + vos s)

and passes while that lies between window_low + window_offset_low and
window_high + window_offset_high. READY is VDD times a tanh step of s around
s_ready (width ready_width) times tanh steps at both window edges (width
window_step). With the instance offsets at zero, READY rises where s reaches
ready_level at every code, because the window already holds once s passes
about 0.5 at code 0 and 0.97 at code 31. The load drop comparator is not
modelled.

Parameters
----------

=============================  ================================  ==========================
Parameter                      Meaning                           Source
=============================  ================================  ==========================
step, ladder_offset            ladder step and code-16 offset    ladder run, unloaded
r_tree, r_segment              tap path resistance               ladder run, 50 nA tap load
tfit                           temperature of the fit            corner
n_pair, v_offset, r_emitter    divider law                       core run
beta                           tap base current IREF/beta        core run
gain_in                        pair A tail over IREF             mirror run
out_a0, out_a1, out_a2         outputs over pair B tail          mirror run
vos (instance)                 OTA input offset                  model yield draw
mismatch0 to 3 (instance)      output error of one die           model yield draw
tau_bias, tau_loop, tau_low    wake-up time constants            defaults, or the wake fit
ready_level                    settle state at READY's rise      of the model yield run
ratio_mean                     replica ratio at rok's rise       default 0.95, or the
                                                                 detector run's mean
window_low, window_high        window trips on V(la) - V(lb)     default -23 and +23 mV, or
                                                                 the detector run's mean
window_step                    width of the window edges         default 0.5 mV
ratio_offset (instance)        replica ratio error of one die    model yield draw
window_offset_low, _high       window trip errors of one die     model yield draw
(instance)
=============================  ================================  ==========================

Model bench
-----------

The command bench ``model`` (``python3 -m steer model``) runs at every
corner on the cells that signoff writes for it, with the drawn core
extracted. Each run has its own folder under the bench's run folder.

========  ==========================================================  ===================
Run       Circuit                                                     Gives
========  ==========================================================  ===================
ladder    PTAT cell, ladder, tree and bias at every code, the tap     step, offset, path,
          unloaded and at every fourth code with 50 nA drawn          REF, vcc, vcn
core      divider core alone, REF and vcc forced, Vc forced at 17     divider law, beta
          codes, tail A at 5 uA, tail B swept until the loads match
mirror    input copy and fan-out with the gate line swept             gain_in, out_a0..2
model     the compiled model in the gain fixture, codes 4 to 28       model gain
own       the compiled model at every code, at 0 and 100 C            model's own gain
macro     the whole macro on transistors, as the gain bench           transistor gain
========  ==========================================================  ===================

The macro run starts first and runs beside the block runs. The bench fails
when any run or fit fails, and writes the fitted parameters to
``parameters.txt`` in the run folder. Two rows judge its figures.

==============  ===============================================================  ========
Row             Figure                                                           Limit
==============  ===============================================================  ========
model_gain      gain_diff_db, the largest difference between the model's and     0.1 dB
                the transistors' gain over codes 4 to 28 and the four outputs
model_own_gain  own_gain_db, the model's worst output against G x IREF over      0.5 dB
                codes 4 to 28 at 0 and 100 C, with the parameters fitted at the
                corner (own_worst_code and own_worst_temp_c give where)
==============  ===============================================================  ========

The own figure needs no transistor run beyond the block runs, so it moves
with every fitted parameter, whereas gain_diff_db stays small whenever the
model follows the circuit. The own run adds about 10 s to the bench's
2.5 minutes at tt.

Agreement with the transistors
------------------------------

Each figure comes from ``signoff sim signoff/binary_steer.toml model --corner
CORNER`` with steer_core extracted from its layout and every other block on
its schematic. All three runs are on the cells, decks and model of commit
63f4d1e (the tt run at commit 66f95fe, which changed neither).

======  ============  ==========  =========  =======  ====
Corner  gain_diff_db  Worst code  Step (mV)  n_pair   beta
======  ============  ==========  =========  =======  ====
tt      0.0021        16          4.582      1.0235   599
slow    0.0021        16          4.147      1.0190   418
fast    0.0305        4           5.770      1.0361   771
======  ============  ==========  =========  =======  ====

Planted fault
-------------

``tests/faults/circuit_ptat_resistor.patch`` wires the eleventh unit of
R_PTAT to VSS, so the PTAT resistor has 11 units. The ladder step rises by
12/11, which the model takes from the ladder run, so its own gain against G
leaves the 0.5 dB of the model_own_gain row, which the fault names. The model
follows the faulty circuit, so model_gain stays met. The figures below come
from ``signoff sim signoff/binary_steer.toml model --corner tt`` on the cells
and model of commit 3fa92ed, once as committed and once on a copy with the
patch applied. The slow and fast corners have not been run with the patch.

===============  ==============  =========================  ===============
Run              own_gain_db     Worst point                gain_diff_db
===============  ==============  =========================  ===============
as committed     0.0752          code 4, 0 C                0.0021
fault applied    1.674           code 28, 100 C             0.0021
===============  ==============  =========================  ===============

Temperature sweep
-----------------

``make model-temperature`` runs ``tools/model_temperature.py`` outside CI. At
each corner it runs the model bench, takes the parameters fitted there and
runs the model at all 32 codes from 0 to 100 C in steps of 10 C, in a run
folder of its own under ``build/model_temperature/``. The temperature is set
with ``option temp`` before each operating point, and tfit stays the corner's
temperature of the block runs. ``runs/model_temperature.txt`` gives the
worst output's gain error against G x IREF at every code and temperature. The
worst over codes 4 to 28 is judged against the specification's gain error
limit of 0.5 dB and its 0.2 dB stretch goal, and a corner whose bench or sweep
fails is written as FAIL.

The figures below come from ``make model-temperature`` at commit c883192 (the
model view, steer_core extracted in the model bench's macro run).

======  ============  =============================  ===============================  ============
Corner  gain_diff_db  Worst, codes 4 to 28           Worst, all codes                 Verdict
======  ============  =============================  ===============================  ============
tt      0.0021        0.0752 dB (code 4, 0 C)        0.0878 dB (code 0, 0 C)          met, stretch met
slow    0.0021        0.1036 dB (code 4, 0 C)        0.1250 dB (code 0, 0 C)          met, stretch met
fast    0.0305        0.0700 dB (code 4, 0 C)        0.0789 dB (code 0, 0 C)          met, stretch met
======  ============  =============================  ===============================  ============

The error moves by at most 0.012 dB over the range at any code, because the
model's control voltage and its thermal voltage both scale with absolute
temperature. Only the tap path resistance carries a temperature coefficient
of its own (the pair A loads count only with an offset drawn), whereas beta,
n_pair and the mirror terms keep their values from the fit temperature. The sweep therefore shows
how the model extrapolates from its fit and is no check of the transistors
away from the corner's temperature.

.. figure:: plots/model_temperature.png

   Worst gain error against temperature at codes 0, 4, 16, 28 and 31, model
   view at the tt, slow and fast corners, ``make model-temperature`` at commit
   c883192. Drawn by ``tools/model_temperature.py`` when matplotlib is
   installed.

Mismatch and wake-up yield
--------------------------

``make model-yield`` runs ``tools/model_yield.py`` at CORNER (tt by default)
outside CI and writes ``runs/model_yield_CORNER.txt``. It draws 500 samples
of the model with numpy's default_rng and seed 1, one model instance per
sample with its own reference, code pins and loads, all in one deck. The
sigmas and the wake-up time constants come from transistor runs, each in its
own folder under ``build/model_yield/``:

* branch, 100 samples at code 16, for the per-output sigma
  (``signoff sim signoff/binary_steer.toml branch --samples 100``)
* spread, 20 samples, for IOUT[0] sigma/mean at codes 0, 4, 16, 28 and 31
  (``signoff sim signoff/binary_steer.toml spread --samples 20``)
* wake at the corner, codes 0, 16, 18 and 31, for the settle and READY times
  (``signoff sim signoff/binary_steer.toml wake --corner CORNER --at
  code=0,16,18,31``), with codes 4, 7, 8, 12 and 24 from
  ``runs/wake_codes.txt``
* model at the corner, for the model's other parameters
* the READY detector alone, 100 samples, for its replica ratio and window
  trips (``signoff sim signoff/binary_steer.toml detector --samples 100``)

``--reuse`` reads a finished run folder again rather than rerunning it, and
the record names the commit at which each run was made. The mismatch runs
are at tt, as signoff runs every sample there, so the other corners use the
same sigmas.

Each die draws one error common to its four outputs, one error of its own
for each output, and vos. The four sums go to mismatch0 to 3, because the
model has no other place for a gain error that all outputs share. The
per-output sigma is pooled from the branch run, where each output's
deviation from its die mean counts three quarters of its variance. The
common sigma and the vos sigma then solve

   spread(code)^2 = common^2 + per_output^2 + (S(code) vos)^2

at code 4 and at code 16, where S is the model's own relative change of
IOUT[0] per volt of offset, taken from a probe instance with vos = 1 mV.
The other codes of the spread run serve as a check.

The wake-up fit takes, at every code with a transistor figure, the later of
the warm and cold wake's settle and READY times and minimizes the squared
difference of both with a simplex search over tau_bias, tau_loop, tau_low
and ready_level, the last kept between 0.99 and 1 so that READY follows the
1% settling as on transistors. The model's settle time changes smoothly with
the code, so it cannot follow the step in READY time between codes 7 and 8,
where the macro's settle timer runs three times longer below code 8. The fit
spreads that step over all codes, and the model's READY at code 16 comes out
0.7 us late at tt.

The command bench ``detector`` (``python3 -m steer detector``) runs
steer_ready alone on the netlist that signoff writes for it. Its instance is
built from the subcircuit's port list, and a port that the bench does not
know stops the run. The bench drives the copy input with the copy current of
each code and holds la at that code's pair A load drop below VDD, both from
the macro's operating point at tt, and feeds the comparator bias with the
PTAT cell's 2.01 uA.

====  ============  ================  ==========================================
Code  Copy current  Load drop         Sweeps
====  ============  ================  ==========================================
0     0.624 uA      46 mV             replica sink from 0.3 to 1.1 times the
16    9.91 uA       389 mV            copy current in steps of 0.00025, and
31    132.4 uA      724 mV            V(la) - V(lb) from -35 to 35 mV in steps
                                      of 20 uV
====  ============  ================  ==========================================

It prints, at each code, the replica ratio at which rok rises
(codeN_ratio) and the two values of V(la) - V(lb) between which wok is high
(codeN_window_low_mv, codeN_window_high_mv). The yield run takes the mean
and sample sigma of each over the samples. Each die draws three more normals
(numpy's default_rng seeded with (1, 1)), one for the ratio and one for each
window edge, and keeps them at every code, scaled by that code's sigmas. The
deck of each code sets ratio_mean, window_low and window_high to that code's
means, and the instances carry the draws.

Every sample is judged against the binding rows that the model carries:

* gain error, the worst output within 0.5 dB of G over codes 4 to 28. The
  specification's row excludes mismatch, so this yield is a stricter test
  than the row.
* branch sigma, per die. One die has no sigma over samples, so a die passes
  when the sample standard deviation of its four outputs at code 16 (n - 1
  in the denominator) over their mean is at most 1%. The row's own figure,
  the sigma over all samples of the first output's scaled deviation, is
  given beside it.
* wake-up at code 16, every output within 1% by 10 us.
* READY at codes 0, 16 and 31, risen before 10 us and not before every
  output has stayed within 5% of its final value. A READY that never rises
  is counted as failed.

The gain spread (IOUT[0] sigma/mean over the 500 samples) is a figure of the
whole set and is given at codes 0, 4, 16, 28 and 31.

The figures below come from ``make model-yield`` at commit 3fa92ed, model
view at tt, with every transistor run and the model bench made at the same
commit. steer_core is extracted in every transistor run.

==========================  ============
Quantity                    tt
==========================  ============
per-output sigma            0.823%
common sigma                2.507%
vos sigma                   3.63 mV
tau_bias                    0.697 us
tau_loop                    0.000 us
tau_low                     0.767 us
ready_level                 0.99881
wake fit rms error          1.08 us
==========================  ============

====  ===========  ============  ============  ================
Code  Transistor   Model spread  Spread row    Model against
      spread                                   the row
====  ===========  ============  ============  ================
0     6.17%        9.01%         none
4     5.11%        5.27%         at most 5%    missed (fitted)
16    2.81%        2.85%         at most 3%    met (fitted)
28    5.28%        2.73%         at most 5%    met
31    6.34%        2.73%         none
====  ===========  ============  ============  ================

The model overstates the spread at code 0 and understates it at codes 28 and
31, because its only code-dependent term is the offset, which weighs most at
low codes. The transistor spread at high codes has another source that the
model lacks, so the model's figure at code 28 is no evidence for the spread
row there.

====  ==================  =============  =================  ============
Code  Settle, transistor  Settle, model  READY, transistor  READY, model
====  ==================  =============  =================  ============
0     5.681 us            4.866 us       7.128 us           6.634 us
4     4.156 us            4.532 us       7.558 us           6.175 us
7     3.397 us            4.300 us       7.346 us           5.874 us
8     3.180 us            4.228 us       4.123 us           5.783 us
12    2.309 us            3.961 us       3.898 us           5.467 us
16    4.436 us            3.736 us       4.485 us           5.225 us
18    4.303 us            3.640 us       4.587 us           5.127 us
24    4.143 us            3.409 us       4.803 us           4.895 us
31    4.755 us            3.210 us       5.742 us           4.696 us
====  ==================  =============  =================  ============

====  ==============  =======  ======================  =======
Code  Replica ratio   Sigma    Window trips (mV)       Sigma
====  ==============  =======  ======================  =======
0     0.9513          0.0053   -23.01 and +22.90       1.83
16    0.9492          0.0030   -23.01 and +22.91       1.83
31    0.5001          0.0073   -23.08 and +22.98       1.83
====  ==============  =======  ======================  =======

At code 31 the replica compare trips at half the copy current, because the
95% source cannot carry more than about 66 uA through its cascode, so the
compare there only checks that the replica has reached half its final
value. The window trips hold the 23 mV of the comparators' 4 to 2 finger
ratio at every code, and the window sigma over the OTA offset's 3.63 mV
leaves more than five sigma to either edge.

==============================================================  =======  ==============================
Row, judged per sample                                          Yield    Detail
==============================================================  =======  ==============================
gain error within 0.5 dB, codes 4 to 28                         61.8%    worst sample 1.417 dB
branch sigma at most 1%, per die                                78.6%    median die 0.711%,
                                                                         worst 1.945%
every output within 1% by 10 us, code 16                        100%     3.736 us on every sample
READY before 10 us, code 0                                      100%     latest 6.893 us
READY after every output is within 5%, code 0                   100%     least margin 2.940 us
READY before 10 us, code 16                                     100%     latest 5.337 us
READY after every output is within 5%, code 16                  100%     least margin 2.512 us
READY before 10 us, code 31                                     100%     latest 4.721 us
READY after every output is within 5%, code 31                  100%     least margin 2.580 us
==============================================================  =======  ==============================

Only 61.8% of the samples hold the gain error within 0.5 dB, because a
die's common error and offset move its four outputs together, by up to
1.4 dB. The branch row as the row judges it gives 0.792% on the model's
samples (met, at most 1%) against 0.834% on the 100 transistor samples.

READY passes on every die at the three codes. A die's ratio moves its READY
by a fraction of a microsecond, and no die's offset leaves the window. A die
whose replica ratio reaches 1, or whose offset and window trips leave the
settled loop error outside the window, never raises READY and fails both
READY rows. The slow and fast corners have not been run with
``make model-yield``.
