binary-steer datasheet
======================

binary-steer is a bias-distribution macro in IHP SG13G2 for the analog
islands of a chip. It sinks four matched currents IOUT[3:0] = G x IREF from a
5 uA reference, with G = 2^((code-16)/4) set by CODE[4:0] from 1/16 to 13.5
in 1.5 dB steps. The gain comes from two npn13G2 current-divider pairs
steered in opposite sense by a PTAT control voltage, which a resistor ladder
fed by a delta-VBE cell provides at 4.48 mV a step at 300 K, so G holds over
temperature without trimming. An OTA balances one branch of each pair and
drives the output mirrors. The macro has a power-down pin and flags settled
outputs on READY.

Pins
----

=========  ==============  ================================================
Pin        Direction       Function
=========  ==============  ================================================
VDD, VSS   supply          3.0 to 3.6 V, ground and substrate
IREF       current input   5 uA sourced into the pin, at about 1.17 V at
                           tt (note 1)
PD         input           high powers the macro down
CODE[4:0]  input           static gain code, CMOS levels at VDD
IOUT[3:0]  current sink    G x IREF each, from 0.6 V to VDD-0.8 V
READY      output          high once every output has settled, low in
                           power-down and during power-up
=========  ==============  ================================================

Note 1: the supply bench of ``make datasheet-benches`` (commit aef3962) lost
58 nA of the 5 uA reference in its 20 MOhm source impedance at tt, so the
pin sat at 1.17 V.

Operating conditions
--------------------

===========================  ===========================================
Supply VDD                   3.0 to 3.6 V
Junction temperature         0 to 100 C
Reference IREF               5 uA from the chip's reference, through a real
                             source impedance (20 MOhm and 2 pF in the
                             testbenches)
Output voltage               0.6 V to VDD-0.8 V
Load in the testbenches      diode-connected pmos (20u/1u) and 2 pF an output
PD                           1 ns edges through 1 kOhm
CODE[4:0]                    static, driven through 10 kOhm
===========================  ===========================================

The corners are tt (typical, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C, resistors,
capacitors and HBT at wcs) and fast (ff, 3.6 V, 100 C, bcs).

Operation
---------

With PD low the outputs follow G x IREF. A change of CODE while awake moves
the outputs to the new gain, and no bench times that step. READY is set by the first wake-up and stays set
through code changes, because its latch is cleared only by PD and by the
power-on reset. After PD falls the gate lines start from a pre-charge below
the code-0 level, so every code approaches its final value from below, and
READY rises once a replica output has passed 95% of a copy of the core tail
current, the OTA inputs sit inside their window, and a settle timer has run
(about three times longer below code 8). On a supply ramp READY also waits
until VDD stands a pmos threshold above the top of the ladder.

In power-down every bias is off and the outputs carry only leakage.

Characteristics
---------------

The table gives every row of the sign-off configuration, the specification's
and the project's own, with its least, typical (tt) and greatest value over
the corners. The schematic column has every block on its schematic with
estimated wire loads. The extracted-core column has steer_core extracted
from its layout (capacitance only) and every other block on its schematic,
which is what CI signs off. The extraction is capacitance only, so the DC
figures without mismatch agree between the two columns, and the mismatch
rows differ, each netlist having its own draws. The
schematic column is ``make schematic-run`` started at commit 233b242, before
the model and pin model benches existed, and the extracted-core column is the
clean-clone CI run at commit 2997a8b. Rows with a sample count are judged at
tt only, on each view's own mismatch draws. A value marked "not run" had no
bench in that run.

.. include:: datasheet_rows.rst

Gain spread under mismatch
--------------------------

The gain is untrimmed, so each die carries the offsets of its pairs, its PTAT
cell and its OTA. IOUT[0] sigma over mean over 20 fixed-seed samples at tt,
drawn core (``make spread`` at commit aef3962):

====  ============  ==========  ==================================
Code  Mean (uA)     Sigma/mean  Row
====  ============  ==========  ==================================
0     0.3163        6.17%       none
4     0.6268        5.11%       gain_spread_low, at most 5%, missed
16    4.9487        2.81%       gain_spread, at most 3%
28    39.19         5.28%       gain_spread_high, at most 5%, missed
31    65.71         6.34%       none
====  ============  ==========  ==================================

A 20-sample sigma is itself uncertain by about a sixth. The same cells
without the OTA's rppd legs gave 3.02%, 7.11% and 5.44% at codes 16, 4 and
28 on the same seeds, and an earlier draw of the same core gave 4.85% at
code 28.

Noise and supply
----------------

Output current noise of IOUT[0] at tt from ``.noise`` (the kit's poly
resistors make thermal noise there, about 4kT/R), and the change of the mean
output current as VDD goes from 3.0 to 3.6 V with the load on the same
supply, in percent of its value at 3.3 V (``make datasheet-benches`` at
commit aef3962, drawn core). The noise includes that of the bench's 20 MOhm
reference impedance, about 0.03 pA/sqrt(Hz) at the output at code 16 by
hand.

====  =========  ====================  ====================  ==================  ==========================
Code  IOUT (uA)  Noise at 1 kHz        Noise at 100 kHz      1 kHz to 1 MHz      IOUT change, 3.0 to 3.6 V
                 (pA/sqrt(Hz))         (pA/sqrt(Hz))         (nA rms)            (tt / slow / fast)
====  =========  ====================  ====================  ==================  ==========================
0     0.312      1.47                  0.963                 0.679               0.060 / 0.003 / 0.155%
16    4.96       8.81                  4.29                  3.63                0.121 / 0.080 / 0.185%
31    66.5       363                   82.9                  58.4                0.149 / 0.133 / 0.152%
====  =========  ====================  ====================  ==================  ==========================

The density falls by 1.5 to 4.4 times from 1 kHz to 100 kHz, so flicker
noise sets it at low frequencies. Integrated from 1 kHz to 1 MHz it stays
below 0.22% of the output current at every code. Which devices contribute
was not broken down.

Verilog-A model
---------------

``models/binary_steer.va`` gives the macro's gain, temperature dependence,
mismatch and wake-up by its equations, for fast system simulation and yield
(Verilog-A model manual). Its parameters come from block runs at each corner
(the ladder, the divider core alone and the mirrors), never from the whole
macro's gain, which it is compared with on codes 4 to 28.

======  =====================================  ==================================
Corner  Model against transistors, codes 4-28  Worst model gain error, 0 to 100 C,
        (model_gain, at most 0.1 dB)           codes 4 to 28
======  =====================================  ==================================
tt      0.0021 dB                              0.075 dB (code 4, 0 C)
slow    0.0021 dB                              0.104 dB (code 4, 0 C)
fast    0.0305 dB                              0.070 dB (code 4, 0 C)
======  =====================================  ==================================

The agreement is the model bench's figure (``signoff sim``, commit 63f4d1e,
drawn core), and the temperature sweep is ``make model-temperature``
(``runs/model_temperature.txt``, commit c883192). The sweep extrapolates the
model's own equations from the fit temperature of each corner, so it is not a
transistor check at other temperatures. The transistors themselves are run
at 0 C and 100 C by the slow and fast corners and by the crossings.

Model yield
-----------

``make model-yield`` (``runs/model_yield_tt.txt``, commit 3fa92ed, tt) draws
500 fixed-seed dies of the model. The mismatch of each die comes from
transistor mismatch runs: 0.82% sigma for each output from the branch bench
(100 samples), and a common gain error of 2.51% sigma and an OTA offset of
3.63 mV sigma solved together so that the model repeats the transistors'
spread at codes 4 and 16 (20 samples). The wake-up time constants are fitted
to the transistor wake figures at nine codes, and each die draws its READY
detector's replica ratio (sigma 0.0030 at code 16) and window trips (1.83 mV
sigma) from 100 mismatch runs of the detector alone.

==============================================================  =======
Row, judged on each die                                         Yield
==============================================================  =======
gain error within 0.5 dB over codes 4 to 28                     61.8%
branch sigma/mean of the die's four outputs at most 1%          78.6%
every output within 1% by 10 us after PD falls, code 16         100%
READY before 10 us after PD falls, codes 0, 16 and 31          100%
READY after every output is within 5%, codes 0, 16 and 31       100%
==============================================================  =======

The specification's gain-error row excludes mismatch, and its branch row is
a sigma over dies (0.79% in the same draw, within its 1%), so these per-die
yields are stricter than the rows. They show what an untrimmed die gives: a
61.8% chance that every code is within 0.5 dB of G. The model's spread at
codes 0, 28 and 31 (9.0%, 2.7% and 2.7%) does not follow the transistors
(6.2%, 5.3% and 6.3%), because the common error is fitted at codes 4 and 16
only. The model's wake-up changes smoothly with code, so it cannot follow
the step of the settle timer between codes 7 and 8 (its READY is 1.4 us
early at code 4, 1.7 us late at code 8 and 0.7 us late at code 16). The yield was run at tt only.

Curves
------

.. figure:: plots/gain.png

   Output current and worst gain error against code at tt, slow and fast,
   drawn core, no mismatch (gain bench in the clean-clone CI run at commit
   2997a8b).

.. figure:: plots/model_temperature.png

   Worst gain error of the Verilog-A model against temperature at five codes,
   each corner's fit (``make model-temperature``, commit c883192).

.. figure:: plots/wake.png

   Cold wake-up at tt at codes 0, 16 and 31, IOUT[0] over its final value and
   READY (wake bench, cold run, in the clean-clone CI run at commit 2997a8b).
   The spike at the PD edge is the nanosecond feedthrough that the overshoot
   row averages out over 100 ns.

.. figure:: plots/steer_core.png

   Layout of steer_core: pairs A and B common-centroid with end dummies, the
   interdigitated rhigh loads, the OTA input pair and the cascodes (steer_core
   layout manual).

Views
-----

========================  ==================================================
View                      Use
========================  ==================================================
cells/\*.spice            transistor netlists, one leaf a file, and the top
                          level binary_steer
layout/steer_core.py      klayout.db script that draws the divider core
models/binary_steer.va    Verilog-A model for system simulation and yield
rtl/binary_steer.sv       SystemVerilog pin model for digital and
                          mixed-signal simulation, with the READY timing
                          of the transistor wake-up runs at tt, slow and
                          fast
========================  ==================================================

The pin model's Icarus testbench is the command bench digital, held by the
rows digital_bench and digital_reset in the table above.

Open items
----------

These stand in ``signoff/pending`` and are printed by every CI run:

* ``branch_sigma_stretch``: stretch row missed: 0.83% branch sigma against 0.5% (extracted core, tt, 100 samples, signoff sim branch at commit 332f7e0; 0.75% on the draws of the clean-clone CI run at commit 1c7795f); larger sinks met it but slowed the wake at low codes, five attempts are recorded in the document Attempts at missed limits
* ``binary_steer:spec:gain_spread_low``: missed: 5.11% IOUT[0] sigma/mean at code 4 against 5% (extracted core, tt, 20 samples, signoff sim spread on the cells of commit 8f27460), down from 7.11% on the same draws without the OTA's rppd legs; three attempts are recorded in the document Attempts at missed limits
* ``binary_steer:spec:gain_spread_high``: missed: 5.28% IOUT[0] sigma/mean at code 28 against 5% (extracted core, tt, 20 samples, signoff sim spread on the cells of commit 8f27460); the OTA plays no part at code 28, and other draws of the same core gave 4.85% (commit 1c7795f) and 5.44% (commit b687333), which is the noise of a 20-sample sigma; three attempts at the gain spread are recorded in the document Attempts at missed limits

