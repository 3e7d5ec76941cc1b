# binary-steer

binary-steer is a bias-distribution macro in IHP SG13G2. It sinks four matched
currents IOUT[3:0] = G x IREF from a 5 uA reference, with G = 2^((code-16)/4)
set by CODE[4:0] from 1/16 to 13.5 in 1.5 dB steps. The gain comes from two
npn13G2 current-divider pairs steered by a PTAT control voltage taken from a
resistor ladder, so it holds over temperature. The macro runs from one supply
of 3.0 to 3.6 V, has a power-down pin, and flags settled outputs on READY.

## Block diagram

```
                 +-------------------------------------------+
 CODE[4:0], PD ->| steer_ctrl: buffers, READY latch and reset |--> READY
                 +-------------------------------------------+
                   c, cb to the tree; pd, pdb to every block;
                   bg from steer_ptat; iok, wok, rok from steer_ready

 steer_ptat --I_PTAT--+--> steer_ladder --t0..t31--> steer_tree
                      |         | REF                    | TAP
                      |         v                        v
                      +--> steer_bias --vcc, vcn--> steer_core
                      |                          ^ taila  ^ tailb    | la, lb
                      |                          |        |          v
 IREF ------------------> steer_input -----------+        |      steer_ota
                      |   (pre-charges vg, vgo, vgr)      |          | vg
                      |                             steer_fanout <---+
                      |                              |       |
                      |                              |       +--> IOUT[3:0]
                      |                              | icopy, irep
                      |                              v
                      +----------------------> steer_ready <-- la, lb
```

I_PTAT also biases the OTA. The OTA compares the REF-side collector of pair A, whose tail is the IREF
copy, with the TAP-side collector of pair B, whose tail it drives. The same
gate drives the four output sinks through a series rppd line. Each leaf is one
hand-written SPICE subcircuit in `cells/`, and `cells/binary_steer.spice`
only connects them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, ground and substrate |
| IREF | current input | 5 uA sourced into the pin, at about 1.17 V at tt (supply bench, `make datasheet-benches` at aef3962) |
| PD | input | high powers the macro down |
| CODE[4:0] | input | static gain code |
| IOUT[3:0] | current sink | G x IREF each, 0.6 V to VDD-0.8 V |
| READY | output | high once every output has settled; low in power-down and at power-up |

## Results

The [datasheet](doc/datasheet.rst) gives every row with its least, typical
and greatest value over the corners for the schematic and the drawn core,
the gain spread under mismatch, the model's agreement and yield, the noise,
the supply sensitivity, the curves and the open items. The table below is the
specification's binding rows and the model's and pin model's rows, worst over
tt, slow and fast.

| Row | Limit | Schematic | Extracted core |
|---|---|---|---|
| gain error over codes 4 to 28 | within 0.5 dB | 0.104 dB (slow) | 0.104 dB (slow) |
| branch IOUT sigma/mean at code 16, 100 samples | at most 1% | 0.89% | 0.83% |
| IOUT change, output at 0.6 V to VDD-0.8 V | under 1% | 0.30% (fast, code 31) | 0.30% (fast, code 31) |
| loop phase margin, codes 0, 16 and 31 | at least 50 deg | 61.0 deg (slow, code 16) | 59.7 deg (slow, code 16) |
| PTAT start-up after the supply ramp | at most 10 us | 0.82 us (slow) | 0.82 us (slow) |
| outputs within 1% after PD falls, code 16 | by 10 us | 4.79 us (slow) | 4.76 us (slow) |
| READY after PD falls, code 16 | before 10 us | 4.93 us (slow) | 4.88 us (slow) |
| READY less the time all outputs are within 5% | at least 0 | 2.09 us (fast) | 2.09 us (fast) |
| VDD current with PD high, code 31, fast | at most 300 nA | 39.1 nA | 39.1 nA |
| quiescent VDD current, code 16, tt | at most 100 uA | 88.1 uA | 88.1 uA |
| Verilog-A model against transistors, codes 4 to 28 | at most 0.1 dB | not run | 0.030 dB (fast) |
| pin model testbench failures, and unknown outputs from time zero | 0 and 0 | not run | 0 and 0 |

The extracted-core column is the `signoff run` that `bash .ci/run` made on a
clean clone at commit 2997a8b, with an empty HOME and a bare PATH (the
distribution's python3). steer_core is simulated from its extracted layout,
capacitance only, and every other block from its schematic with estimated
wire loads, so the DC figures without mismatch agree between the two
columns, the mismatch rows differ by their draws, and the dynamic ones move
a little. signoff's own table still writes "on the schematic" for every row.
The schematic column is `make schematic-run`, started at commit 233b242,
whose circuits differ from 2997a8b only in the startup bench's integration of
the 1 ms ramp (`runs/schematic.txt`). The run ended in SIGNOFF OPEN for
binary_steer, every failure standing in `signoff/pending`, and SIGNOFF PASS
for steer_core, and the faults check caught all three planted faults of
binary_steer and the layout fault of steer_core. `make test` then stopped
with an error in `tools/bench_times.py`, which did not yet time a command
bench (fixed after the run). The whole of `.ci/run` took 27 min 17 s. The
clean-clone run at commit c7db644, with that fix, gave the same value for
every row at every corner, the same verdicts and caught faults, and ended
without error in 25 min 8 s. Nothing in binary_steer is signed off: only a run that
ends in SIGNOFF PASS is.

The project's own rows (READY order, overshoot and timing at codes 0, 18 and
31, the wake-up over 20 mismatch samples, READY during 1 us, 10 us and 1 ms
supply ramps, npn VCE on every bench, and the gain spread) are in the
datasheet. All are met except two gain-spread rows. The untrimmed IOUT[0]
sigma over mean, 20 fixed-seed samples at tt, is 2.81% at code 16 against 3%,
5.11% at code 4 and 5.28% at code 28 against 5%, and 6.17% and 6.34% at codes
0 and 31 (`make spread`, `runs/spread.txt`). A 20-sample sigma is uncertain
by about a sixth, and three attempts are on file
([Attempts at missed limits](doc/attempts.rst)).

Missed rows stand in `signoff/pending`, which CI prints: the gain spread at
codes 4 and 28 and the branch stretch row (0.83% against 0.5%).

![Output current and worst gain error against code](doc/plots/gain.png)

![Cold wake-up at codes 0, 16 and 31](doc/plots/wake.png)

The plots are drawn by `tools/plots.py` from the run folders of the CI run at
commit 2997a8b.

`make crossings`, outside CI, runs each block's shortest bench at ss, 3.0 V,
100 C, ff, 3.0 V, 100 C, ff, 3.6 V, 0 C, and tt with resistors and capacitors
at wcs against HBT at bcs and the reverse (`runs/crossings.txt`, commit
d5e127e, drawn core). Every bench met its rows at every crossing.

## Layout

The divider core `steer_core` is drawn by `layout/steer_core.py`
(`make layout`, see the [steer_core layout](doc/layout.rst) manual), and every row of
`signoff/binary_steer.toml` now runs on its extracted netlist. Its own
configuration `signoff/steer_core.toml` ended in SIGNOFF PASS in the same
clean-clone run: zero DRC violations, an LVS match, and core_gain_error of
0.074, 0.104 and 0.096 dB at tt, slow and fast, and its planted layout fault (a unit of pair A drawn on the
wrong side) is caught by LVS. `make rules` on the same layout measured the
worst N+ point 13.200 um from a substrate tie (LU.b, limit 20 um) and a worst
wide-line spacing margin of +0.310 um (0.530 um beside a Metal1 line wider
than 0.3 um, limit 0.22 um).

![steer_core layout](doc/plots/steer_core.png)

## Pin model

`rtl/binary_steer.sv` is the macro's view for a chip's digital and
mixed-signal simulation. It has no supply pins and no analog behaviour beyond
the ideal gain and the READY timing of the transistor runs. The corner is
chosen by the parameter CORNER ("tt", "slow" or "fast", as in the sign-off
corners), and any other value stops the simulation at time zero.

| Port | Type | Function |
|---|---|---|
| PD | input wire | high powers the model down |
| CODE[4:0] | input wire [4:0] | gain code |
| IREF | input real | reference current in A, into the pin |
| IOUT[3:0] | output real [3:0] | output currents in A, sunk into the pins |
| READY | output logic | high once the wake-up time has passed |

IREF is a real port rather than a parameter, so a chip's reference model can
drive it and the outputs follow it at once. While PD is high, READY is low
and the outputs are zero. After PD falls, READY rises once the wake-up time
of the code and corner has passed, and the outputs step to G x IREF at the
same moment. The transistor outputs are within 1% of that value before
READY rises.

READY is cleared at once by PD and by an unknown or floating (x or z) PD or
CODE bit, which also zeroes the outputs and prints a warning with the time.
Once the inputs are known again with PD low, a new wake-up count starts. A
CODE change while READY is high leaves READY high, because the macro's READY
latch is reset only by PD, at power-on and by a supply dip that drops the
headroom flag, bias-good or the load-drop flag, and the model has no supply. The outputs take the new gain at
once, whereas the macro's take a few microseconds, and READY does not flag
that settling. A CODE change before READY has risen restarts the count with
the new code's full wake-up time. No transistor run covers a code step during
the wake-up, so that delay is taken as a full wake-up rather than measured.
Time zero with PD low counts as a PD fall, because the model has no supply
ramp.

The wake-up times below are READY after PD falls on the wake bench, the later
of its warm and cold wake, with steer_core extracted and every other block on
its schematic. Codes 0, 16, 18 and 31 come from `signoff sim` on the cells of
commit 8f27460 and the other codes from the same bench on commit 233b242,
whose cells differ only in a comment. Between measured codes the model
interpolates linearly in code. Codes 7 and 8 are both measured because the
settle timer runs about three times longer below code 8.

| Code | tt (us) | slow (us) | fast (us) |
|---|---|---|---|
| 0 | 7.127 | 8.759 | 5.443 |
| 4 | 7.558 | 9.019 | 5.975 |
| 7 | 7.346 | 8.680 | 6.282 |
| 8 | 4.123 | 4.880 | 3.571 |
| 12 | 3.898 | 4.283 | 3.464 |
| 16 | 4.483 | 4.878 | 4.301 |
| 18 | 4.586 | 5.257 | 4.221 |
| 24 | 4.803 | 5.625 | 4.020 |
| 31 | 5.741 | 6.880 | 4.869 |

The corners are those of the sign-off configuration: tt (3.3 V, 27 C), slow
(ss, 3.0 V, 0 C, passives and HBT at wcs) and fast (ff, 3.6 V, 100 C, bcs).

The testbench `benches/binary_steer_tb.sv` runs the tt, slow and fast models
side by side. It checks that READY is low and the outputs zero under PD,
the READY rise time at codes 0, 10, 16 and 31 within 1 ns, G x IREF on every
output at all 32 codes, READY cleared at once by PD, a PD pulse and a CODE
change during the wake-up, and x and z on PD and on CODE bits. With PD high
from time zero it samples every output every 10 ns and counts those that are
unknown. `python3 -m steer.digital` compiles and runs it with Icarus Verilog
13 (`iverilog -g2012`, `vvp`) in `build/digital/`, and `signoff sim
signoff/binary_steer.toml digital` runs it as the bench digital, which prints
failures and unknown_outputs. A failed compile or run, a missing count, or a
warning count other than one for each unknown input in each model, fails the
bench. The bench also reads the steer_ctrl netlist that signoff passes it,
and counts a failure when the READY latch is reset by anything other than pd,
por and the complements of the headroom, bias-good and load-drop flags
(hok_bar, bg_bar and iok_bar, each checked to come from its flag through an
inverter), because the model's handling of CODE changes rests on that.

The planted logic fault (`tests/faults/logic_pd_keeps_count.patch`) lets a
wake-up count run on after PD rises, so READY rises with PD still high.
The bench digital must fail under it.

The kit's stock OpenROAD flow is not run, because the macro's only logic is a
few hv CMOS gates at VDD, which the transistor benches judge, and the kit's
standard cells are 1.2 V core cells.

## Set-up and test

The project needs `signoff`, the sign-off command on this machine, besides
ngspice, OpenVAF, Icarus Verilog 13 (iverilog and vvp) and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a `signoff run` whose
last line is SIGNOFF PASS is signed off.

```
python3 -m venv build/venv
build/venv/bin/python -m pip install -r requirements.txt
PATH="$PWD/build/venv/bin:$PATH" make test
```

The first two lines set up the Python packages that the benches'
measurements and the tests import, in a virtual environment under `build/`,
because a distribution's own python3 refuses pip as an externally managed
environment (PEP 668). The venv needs the distribution's python3-venv
package. `make test` runs pytest, builds the core's layout and
measures its two rules, then runs `signoff run` on each configuration in
`signoff/`, prints each bench's time at each corner and the
pending list, and ends with each configuration's verdict. `bash .ci/run` does
both steps on a bare machine, apt packages included.

`make layout` writes `build/layout/steer_core.gds` with `$PYTHON_EXE`
(default `/opt/eda/bin/python`, which has the klayout module). `make rules`
measures LU.b and the wide-line spacing rule on it with `tools/rules.py`, and
`make layout-plot` redraws `doc/plots/steer_core.png`. The rule tests in
`tests/test_rules.py` write their small layouts into `tests/cases/rules/`
with `make_rules_cases.py` beside them each time they run, and fail when no
Python with the klayout module is found.

`make model` compiles the Verilog-A model into `build/binary_steer.osdi`.
The model bench compiles its own copy in its run folder.
`make model-temperature` and `make model-yield`, outside CI, record the
model's 32-code sweep from 0 to 100 C at each corner and its 500-sample
yield at a corner (see the [Verilog-A model](doc/model.rst) manual).

`make sim` runs the wake bench at tt and code 16 and prints its figures
(`make sim CODE=0 CORNER=fast` for another point). `make sweeps`, outside CI,
records the wake at codes 0 and 31 beside 16 and the loop at codes 21 and 28.
`signoff sim signoff/binary_steer.toml ptat --corner tt` runs the block bench
of the PTAT cell, ladder and tree, which no row names. `make crossings`, also
outside CI, runs each block's shortest bench at the crossings of process,
supply and temperature that the corners leave out, and `make startup-step`
runs the startup bench with the 1 ms ramp at a 10 ns step beside its 0.2 us
step. `make spread`, `make schematic-run` and `make datasheet-benches`, also
outside CI, record the gain spread at every code, every row with the core on
its schematic, and the noise and supply figures of the datasheet, and
`python3 tools/datasheet_table.py` writes the datasheet's row table from the
schematic record and a CI run's values.
After `make test`, `python3 tools/plots.py` redraws the plots in `doc/plots/`
(it needs matplotlib, listed in `tools/requirements.txt`).

## Documents

- [binary-steer datasheet](doc/datasheet.rst), the reference manual with every row, curve and open item
- [Design review](doc/design_review.rst), with the run or row that covers each finding
- [Design failures met on the way](doc/design_notes.rst), each with its cause and fix
- [steer_core layout](doc/layout.rst), the drawn core with its matching, ties and sign-off figures
- [Attempts at missed limits](doc/attempts.rst), with their figures
- [Verilog-A model](doc/model.rst), its equations, parameters and model bench
- [Bench times](doc/bench_times.rst), each bench's time at each corner in CI
- `runs/sweeps.txt`: the longer sweeps of `make sweeps`, outside CI
- `runs/crossings.txt`: the crossing runs of `make crossings`, outside CI
- `runs/schematic.txt` and `runs/schematic_values.csv`: every row with the core on its schematic (`make schematic-run`)
- `runs/extracted_values.csv`: each row's value at each corner in the clean-clone CI run at commit 2997a8b, copied from its run folder
- `runs/spread.txt`: the gain spread at every code of the spread bench (`make spread`)
- `runs/noise_supply.txt`: the datasheet's noise and supply figures (`make datasheet-benches`)
- `runs/wake_codes.txt`: the wake bench at codes 4, 7, 8, 12 and 24, behind the pin model's table
- `runs/startup_step.txt`: the step comparison of `make startup-step`, outside CI
- `runs/model_temperature.txt`: the model's 32-code sweep from 0 to 100 C at each corner, `make model-temperature`, outside CI
- `runs/model_yield_tt.txt`: the model's 500-sample yield at tt against the binding rows it carries, `make model-yield`, outside CI
