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
| IREF | current input | 5 uA sourced into the pin, at about 1.0 to 1.3 V |
| PD | input | high powers the macro down |
| CODE[4:0] | input | static gain code |
| IOUT[3:0] | current sink | G x IREF each, 0.6 V to VDD-0.8 V |
| READY | output | high once every output has settled; low in power-down and at power-up |

## Results

Every figure below comes from the `signoff run` that `bash .ci/run` made on a
clean clone at commit c44d80a: the schematic with estimated wire loads, no
mismatch except in the branch row. The run ended in SIGNOFF OPEN, so nothing
here is signed off: only a run that ends in SIGNOFF PASS is.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function, wake.error_db (code 16) | at most 0.5 dB | 0.034 | 0.036 | 0.042 |
| wake_settle, wake.settle_us | at most 10 us | 2.95 | 3.35 | 3.02 |
| ready_time, wake.ready_us | at most 10 us | 3.77 | 4.49 | 3.37 |
| ready_order, wake.ready_margin_us | at least 0 us | 1.40 | 1.76 | 1.07 |
| gain_error, gain.error_db (codes 4 to 28) | at most 0.5 dB (stretch 0.2) | 0.072 | 0.102 | 0.074 |
| branch_sigma, branch.deviation_pct | at most 1.0% (stretch 0.5%) | 0.76, 100 samples | | |
| compliance, compliance.shift_pct (codes 16, 31) | at most 1% | 0.14 | 0.11 | 0.30 |
| phase_margin, loop.pm_deg (codes 0, 16, 31) | at least 50 deg | 90.1 | 89.9 | 90.2 |
| startup, startup.time_us | at most 10 us | 0.02 | 0.03 | 0.00 |
| powerdown_current, pd.idd_na (code 31) | at most 300 nA | | | 35 |
| quiescent_current, iq.idd_ua (code 16) | at most 100 uA | 81.0 | | |
| ready_order_codes, wake.ready_margin_us (codes 0, 18, 31) | at least 0 us | 1.46 | 1.83 | 1.04 |
| model_gain, model.gain_diff_db | at most 0.1 dB | not built | | |

The last but one row is the project's own and holds READY's order at the codes
that settle from above, through a momentary balance and from below. Where a
row runs at several codes, the table gives the worst.

Own rows added since that run are not in the table. The startup bench now
ramps VDD in 1 us, 10 us and 1 ms and holds the worst ramp to the startup
row, where the run above had the 10 us ramp alone. Row ready_at_startup holds
READY at or below 0.3 V from the start of each ramp until the PTAT current has
settled. Rows npn_vce_wake, npn_vce_wake_codes, npn_vce_gain,
npn_vce_compliance and npn_vce_startup hold every npn13G2 at or below 1.5 V
collector-emitter, and each of those benches prints the smallest VCE of the
active devices beside it (vce_min_v). Run alone with `signoff sim`, READY
rises during the 1 ms ramp at tt, slow and fast, so ready_at_startup stands in
`signoff/pending`.

The wake figures are the worse of two runs: a warm one that settles, pulses
PD for 2 us and wakes, and a cold one that starts from the power-down
operating point. The power-down figure counts the current that the four
output loads draw from VDD. The largest npn collector-emitter voltage that
any bench printed is 1.08 V (wake at code 0, slow), inside the model's 1.6 V.

![Output current and worst gain error against code](doc/plots/gain.png)

![Cold wake-up at code 16](doc/plots/wake.png)

The plots are drawn by `tools/plots.py` from the same run's folders.

The wake-up overshoots. When the cascode gate line comes up, the tail and
sink drains rise from VSS and couple into the pre-charged gate lines, which
lift by about 40 mV (a cold wake at tt with the gate lines saved, outside
CI). The outputs then peak near 1.85 times their final value (9.2 uA at code
16, tt, in the plot) about 1.2 us after PD falls, before READY. At code 0 the
outputs settle within 1% in 6.0 to 9.5 us, and READY rises 9.0 to 10.0 us
after PD falls (tt, slow and fast, same run), so the replica test takes most
of the time there.

The branch stretch row is missed, and the model and three of the four planted
faults are not built yet. They stand in `signoff/pending`, which CI prints.

## Layout

The divider core `steer_core` is drawn by `layout/steer_core.py`
(`make layout`, see `doc/layout.rst`), and every row of
`signoff/binary_steer.toml` now runs on its extracted netlist. Its own
configuration `signoff/steer_core.toml` ended in SIGNOFF PASS at commit
e09982d: zero DRC violations, an LVS match, and core_gain_error of
0.077, 0.106 and 0.081 dB at tt, slow and fast (limit 0.5 dB). `make rules`
on the same layout measured the worst N+ point 13.200 um from a substrate tie
(LU.b, limit 20 um) and a worst wide-line spacing margin of +0.310 um (0.530 um
beside a Metal1 line wider than 0.3 um, limit 0.22 um). A whole run of
`signoff/binary_steer.toml` on the same layout (commit 62642b3) missed,
besides the pending rows, only the project's own ready_order_codes row at fast
and code 0 (-1.955 us). The schematic of commit 04b0dbf, before the layout,
misses that point by the same amount (-1.954 us).

![steer_core layout](doc/plots/steer_core.png)

## Set-up and test

The project needs `signoff`, the sign-off command on this machine, besides
ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose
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

`make sim` runs the wake bench at tt and code 16 and prints its figures
(`make sim CODE=0 CORNER=fast` for another point). `make sweeps`, outside CI,
records the wake at codes 0 and 31 beside 16 and the loop at codes 21 and 28.
`signoff sim signoff/binary_steer.toml ptat --corner tt` runs the block bench
of the PTAT cell, ladder and tree, which no row names. `make crossings`, also
outside CI, runs each block's shortest bench at the crossings of process,
supply and temperature that the corners leave out, and `make startup-step`
runs the startup bench with the 1 ms ramp at a 10 ns step beside its 0.2 us
step.
After `make test`, `python3 tools/plots.py` redraws the plots in `doc/plots/`
(it needs matplotlib, listed in `tools/requirements.txt`).

## Documents

- `doc/design_review.rst`: the design review and its covering runs
- `doc/design_notes.rst`: design failures met on the way, with cause and fix
- `doc/layout.rst`: the drawn core, its matching, ties and sign-off figures
- `doc/attempts.rst`: attempts at limits that were missed, with their figures
- `doc/bench_times.rst`: each bench's time at each corner in CI
- `runs/sweeps.txt`: the longer sweeps of `make sweeps`, outside CI
- `runs/crossings.txt`: the crossing runs of `make crossings`, outside CI
- `runs/startup_step.txt`: the step comparison of `make startup-step`, outside CI
