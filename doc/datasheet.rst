binary-steer datasheet
======================

binary-steer is a bias-distribution macro in IHP SG13G2 for the analog
islands of a chip. It sinks four matched currents IOUT[3:0] = G x IREF from a
5 uA reference, with G = 2^((code-16)/4) set by CODE[4:0] from 1/16 to 13.5
in 1.5 dB steps.

The gain comes from two npn13G2 current-divider pairs. IREF is the tail of
pair A and the output current is the tail of pair B, and a control voltage Vc
drives the two pairs in opposite sense. An OTA balances one divided branch of
each pair, which forces a gain of exp(Vc/VT). Vc is taken from an rppd ladder
fed by a delta-VBE PTAT cell, so it is proportional to absolute temperature
(4.48 mV a step at 300 K) and G holds over temperature without trimming. A
five-level tree of transmission gates selects the ladder tap. The OTA's gate
line drives the four cascoded output sinks through a series rppd line.

A READY detector compares a replica output with 95% of a copy of the core
tail current. It is enabled once the OTA input difference is within a window,
and it sets a READY latch after a settle timer. The copy, the 95% source and
the replica stay on while the macro is awake, so the supply current grows
with the code. The macro runs from one supply and has a power-down pin.

Pins
----

=========  ==============  ================================================
Pin        Direction       Function
=========  ==============  ================================================
VDD, VSS   supply          3.0 to 3.6 V, ground and substrate
IREF       current input   5 uA sourced into the pin
PD         input           high powers the macro down
CODE[4:0]  input           static gain code, CMOS levels at VDD
IOUT[3:0]  current sink    G x IREF each, from 0.6 V to VDD-0.8 V
READY      output          high once every output has settled, low in
                           power-down, at power-up and after a deep supply
                           dip
=========  ==============  ================================================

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

With PD low the outputs follow G x IREF. After PD falls, the gate lines start
from a pre-charge below the code-0 level, so every code approaches its final
value from below. READY rises once the replica output has passed 95% of the
tail copy, the OTA inputs sit inside their window and the settle timer has
run. The timer runs about three times longer below code 8. On a supply ramp
READY also waits until VDD stands a pmos threshold above the top of the
ladder.

After a CODE step while the macro is awake, every output is within 1% of its
new value within the time in the code-step table. READY does not mark a CODE
change. A step from 31 to 0 clears it through the pair A load-drop flag after
the outputs have left their band, while a step from 0 to 31 or by one code
leaves it high as the outputs move, so CODE is held static while READY is
relied on.

The supply flags are the headroom flag, bias-good and the pair A load-drop
flag. A dip that pulls any of them low clears the READY latch, and READY rises
again after the supply has returned, once every output is back within 5% of
its final value. At code 0 a dip that returns in 100 ns settles more slowly,
and a 2 us dip to 1.0 V with 100 ns edges fails the 10 us of dip_settle at the
slow corner, while READY stays low until every output is back within 5%. A
dip that leaves all three flags high (for example to 2.8 V) may leave READY
high, because the outputs stay within their band.

In power-down every bias is off and the outputs carry only leakage.

Electrical characteristics
--------------------------

Each table gives every row of the sign-off configuration, the
specification's and the project's own, with its least (Min), typical (Typ)
and greatest (Max) value over the corners. Typ is the tt value, and for a row
that covers several codes it is the worst of them at tt. A row judged at one
corner other than tt has no Typ. Rows with a sample count are judged at tt on
fixed-seed mismatch draws, which differ between the two netlists. Values
under 0.0001 in their unit are given as 0. "not run" marks a row that has no
value in its view's record.

Schematic
~~~~~~~~~

Every block on its schematic with estimated wire loads.

.. include:: generated/characteristics_schematic.rst

Extracted core
~~~~~~~~~~~~~~

steer_core extracted from its layout (capacitance only) and every other
block on its schematic, which is what CI signs off. The last rows are those
of steer_core's own configuration. Because the extraction carries
capacitance only, the DC figures without mismatch agree closely with the
schematic and the dynamic ones move a little.

.. include:: generated/characteristics_extracted.rst

Model
~~~~~

The Verilog-A model ``models/binary_steer.va`` gives the macro's gain,
temperature dependence, mismatch and wake-up by its equations, for system
simulation and yield. Its parameters come from block runs at each corner
(the ladder, the divider core alone and the mirrors), never from the whole
macro's gain, which it is compared with over codes 4 to 28. The gain error
over temperature extrapolates the model's own equations from the fit
temperature of each corner, so it is not a transistor check at other
temperatures. The transistors are run at 0 C and 100 C by the slow and fast
corners and by the crossings. The wake-up figures are the model's at tt from
its yield run. The last rows are the SystemVerilog pin model's testbench
(Pin model manual).

.. include:: generated/characteristics_model.rst

Gain spread under mismatch
--------------------------

The gain is untrimmed, so each die carries the offsets of its pairs, its PTAT
cell and its OTA. The table gives IOUT[0] sigma over mean over the
fixed-seed samples of the spread bench at tt, drawn core, at every code that
the bench runs, with the row that holds the code where there is one.

.. include:: generated/spread.rst

Noise and supply
----------------

Output current noise of IOUT[0] at tt comes from ``.noise``, in which the
kit's poly resistors make thermal noise. It includes the noise of the
testbench's 20 MOhm reference impedance. The supply columns give the change
of the mean output current as VDD goes from 3.0 to 3.6 V with the load on the
same supply, in percent of its value at 3.3 V. Both are on the drawn core.

.. include:: generated/noise_supply.rst

Code step
---------

The code-step bench steps CODE from 31 to 0 and from 0 to 31 while the macro
is awake, through the 10 kOhm pin drivers. The table gives the time from the
first CODE pin edge until every output stays within 1% of its new value, and
the lowest READY voltage from that edge on.

.. include:: generated/code_step.rst

Model yield
-----------

The model's yield run draws 500 fixed-seed dies at tt. The mismatch of each
die comes from transistor mismatch runs: the branch bench for each output,
the spread bench for a common gain error and an OTA offset solved together,
and mismatch runs of the READY detector alone for its replica ratio and
window. The wake-up time constants are fitted to the transistor wake figures.

.. include:: generated/model_yield.rst

The specification's gain-error row excludes mismatch, and its branch row is
a sigma over dies, so these per-die yields are stricter than the rows. They
show what an untrimmed die gives. The yield is run at tt only.

Crossings
---------

Each block's shortest bench is run once outside CI at the crossings of
process, supply and temperature that the corners leave out: ss at 3.0 V and
100 C, ff at 3.0 V and 100 C, ff at 3.6 V and 0 C, and tt with resistors and
capacitors at wcs against HBT at bcs and the reverse. The table counts the
rows met and missed at each crossing, on the drawn core without mismatch.

.. include:: generated/crossings.rst

Curves
------

.. figure:: plots/gain.png

   Output current and worst gain error against code at tt, slow and fast.

.. figure:: plots/wake.png

   Cold wake-up at tt at codes 0, 16 and 31, IOUT[0] over its final value and READY.

.. figure:: plots/model_temperature.png

   Worst gain error of the Verilog-A model against temperature at five codes.

.. figure:: plots/steer_core.png

   Layout of steer_core (steer_core layout manual).

The first two are drawn by ``tools/plots.py`` from the run folders of the last
``make test``, the third by ``make model-temperature`` and the fourth by
``make layout-plot``.

Open items
----------

Every item stands in ``signoff/pending`` and is printed by every CI run. A
figure is the worst value of the row in the extracted-core record.

.. include:: generated/open_items.rst

Sources
-------

Every figure in the tables above is written by ``make datasheet``
(``tools/datasheet_table.py``) from these records, each written whole by its
make target.

.. include:: generated/sources.rst
