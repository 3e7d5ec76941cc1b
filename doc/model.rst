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
constant tau_bias, and a settle state follows the bias state with
tau_loop + tau_low (31 - code) / 31, so low codes settle later. The outputs
scale with the settle state, and READY is VDD times a tanh step of that
state around 0.985.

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
vos (instance)                 OTA input offset                  mismatch draw
mismatch0 to 3 (instance)      output error of one die           mismatch draw
tau_bias, tau_loop, tau_low    wake-up time constants            defaults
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
macro     the whole macro on transistors, as the gain bench           transistor gain
========  ==========================================================  ===================

The macro run starts first and runs beside the block runs. The bench prints
gain_diff_db, the largest difference between the model's and the
transistors' gain over codes 4 to 28 and the four outputs, and fails when
any run or fit fails. The fitted parameters are written to
``parameters.txt`` in the run folder.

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
12/11, which the model follows because it takes the step from the ladder
run, so the gain error row (at most 0.5 dB over codes 4 to 28) catches it.
``signoff run signoff/binary_steer.toml --only faults`` at commit 5b5bd79
measured 1.667 to 1.680 dB on that row at the three corners with the patch
applied.
