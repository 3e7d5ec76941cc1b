binary-steer pin model
======================

``rtl/binary_steer.sv`` is the macro's view for a chip's digital and
mixed-signal simulation. It has no supply pins and no analog behaviour beyond
the ideal gain G = 2^((code-16)/4) and the READY timing of the transistor
runs. The corner is chosen by the parameter CORNER ("tt", "slow" or "fast",
the sign-off corners), and any other value stops the simulation at time zero.

Ports
-----

=========  =================  ===============================================
Port       Type               Function
=========  =================  ===============================================
PD         input wire         high powers the model down
CODE[4:0]  input wire [4:0]   gain code
IREF       input real         reference current in A, into the pin
IOUT[3:0]  output real [3:0]  output currents in A, sunk into the pins
READY      output logic       high once the wake-up time has passed
=========  =================  ===============================================

IREF is a real port rather than a parameter, so a chip's reference model can
drive it. The outputs follow a change of IREF at once.

Behaviour
---------

While PD is high, READY is low and every output is zero. After PD falls, the
wake-up time of the code and corner is counted, and then READY rises and the
outputs step to G x IREF together. The transistor outputs are within 1% of
that value before READY rises, so the model's outputs are late rather than
early. Time zero with PD
low counts as a PD fall, because the model has no supply ramp.

A CODE change while READY is high leaves READY high. The macro's READY latch
did so when its only resets were PD and the power-on reset. Since the pair A
load-drop flag clears it as well, a step from 31 to 0 takes READY low in the
macro, while a step from 0 to 31 leaves it high. The pin model does not show
the first (an open item). The outputs hold the old gain for the code-change
time of the corner and then step to the new gain. A further change during that count
restarts it with the new code. The code-change time is the measured step in
the same direction (31 to 0 for a falling code, 0 to 31 for a rising one).
Smaller steps are given the same time, because no bench has timed them.

A CODE change before READY has risen restarts the wake-up count with the new
code's full wake-up time. No transistor run covers a code step during the
wake-up, so this is taken as the slow case rather than measured.

READY is cleared at once by PD and by an unknown or floating (x or z) bit on
PD or CODE, which also zeroes the outputs and prints a warning with the time.
Once the inputs are known again with PD low, a new wake-up count starts. The
macro's latch is also cleared by its power-on reset and by its headroom,
bias-good and load-drop flags on a supply dip. The model has no supply, so it does not
show that case.

Wake-up time
------------

The table gives READY after PD falls on the wake bench, the later of its warm
and cold wake, with steer_core extracted and every other block on its
schematic. Between measured codes the model interpolates linearly in code.
Codes 7 and 8 are both measured because the settle timer runs about three
times longer below code 8.

.. include:: generated/wake_codes.rst

The model carries these times as constants, which must be updated from this
table whenever the records are rerun.

Code-change time
----------------

The table gives the time from a CODE step while awake until every output is
within 1% of its new value, and the lowest READY voltage through the step,
from the code-step bench.

.. include:: generated/code_step.rst

Testbench
---------

``benches/binary_steer_tb.sv`` runs the tt, slow and fast models side by
side. It checks:

* READY low and every output zero under PD, from time zero and at all 32
  codes
* the READY rise time at codes 0, 10, 16 and 31, within 1 ns of the model's
  table
* G x IREF on every output at all 32 codes and at a second IREF, with READY
  staying high through every code change
* code steps from 31 to 0 and from 0 to 31 while awake, and a second change
  during the count, with the old gain held for the code-change time and
  READY staying high
* READY cleared at once by PD, a 100 ns PD pulse, PD rising during the
  wake-up, and a CODE change during the wake-up
* x and z on PD and on CODE bits, each followed by a new wake-up

With PD high from time zero it samples every output every 10 ns and counts
those that are unknown. ``python3 -m steer.digital`` compiles and runs it
with Icarus Verilog 13 (``iverilog -g2012``, ``vvp``) in ``build/digital/``,
and ``signoff sim signoff/binary_steer.toml digital`` runs it as the command
bench digital, which prints failures and unknown_outputs for the rows
digital_bench and digital_reset. A failed compile or run, a missing count, or
a warning count other than one for each unknown input in each model fails the
bench. The bench also reads the steer_ctrl netlist that signoff passes it and
counts a failure when the READY latch is reset by a net that the model does
not account for, because the model's handling of CODE changes rests on the
latch.

Planted fault
-------------

``tests/faults/logic_pd_keeps_count.patch`` lets a wake-up count run on after
PD rises, so READY rises with PD still high. The row digital_bench must fail
under it.

The kit's stock OpenROAD flow is not run, because the macro's only logic is a
few hv CMOS gates at VDD, which the transistor benches judge, and the kit's
standard cells are 1.2 V core cells.
