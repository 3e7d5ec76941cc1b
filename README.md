# binary-steer

binary-steer is a bias-distribution macro in IHP SG13G2. It sinks four matched
currents IOUT[3:0] = G x IREF from a 5 uA reference, with G = 2^((code-16)/4)
set by CODE[4:0] from 1/16 to 13.5 in 1.5 dB steps. The gain comes from two
npn13G2 current-divider pairs steered by a PTAT control voltage taken from a
resistor ladder, so it holds over temperature. The macro runs from one supply
of 3.0 to 3.6 V, has a power-down pin, and flags settled outputs on READY.

## Block diagram

```
                 CODE[4:0]      PD
                     |           |
                +----v-----------v----+
                |     steer_ctrl      |----------------------------> READY
                +--+---------+-----+--+
           c, cb   |         |     | pd, pdb           ^ bg, iok, wok, rok
                   v         |     +--------------+    |
  +------------+  +-----------+                   |  +-+-----------+
  | steer_ptat |->| steer_    |  t0..t31 +-------+ |  | steer_ready |
  | dVBE cell, |  | ladder    |--------->| steer_| |  +-^-------^---+
  | start-up,  |  +-----------+   REF    | tree  | |    | la,lb | icopy, irep
  | bias-good  |------------------+      +---+---+ |    |       |
  +-----+------+                  |   REF    | TAP |    |       |
        | I_PTAT                  v          v     |    |       |
        |  +------------+     +--------------------+-+  |       |
        +->| steer_bias |---->|      steer_core      |--+       |
        |  +------------+ vcc |  pair A  |  pair B   | la, lb   |
        |               vcn   +----^-----------^-----+          |
        |                          | taila     | tailb          |
        |  +------------+          |     +-----+--------+       |
 IREF ---->| steer_input|----------+     | steer_fanout |-------+
        |  +------------+  vg, vgo, vgr  |  tail, copy, |
        |        ^    precharge in PD    |  4 outputs,  |----> IOUT[3:0]
        |        |                       |  replica     |
        |  +-----+-----+      vg         +------^-------+
        +->| steer_ota |--------------------------+
           +-----------+   (inputs la, lb from the core)
```

The OTA compares the REF-side collector of pair A, whose tail is the IREF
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

Every figure below is from the schematic with estimated wire loads, no
mismatch except the branch row, run with `signoff sim
signoff/binary_steer.toml BENCH --corner CORNER` at commit 36d977d. None is
signed off: only a `signoff run` that ends in SIGNOFF PASS is.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function, wake.error_db (code 16) | at most 0.5 dB | 0.034 | 0.036 | 0.042 |
| wake_settle, wake.settle_us | at most 10 us | 2.95 | 3.34 | 3.02 |
| ready_time, wake.ready_us | at most 10 us | 3.66 | 4.33 | 3.29 |
| ready_order, wake.ready_margin_us | at least 0 us | 1.29 | 1.61 | 0.99 |
| gain_error, gain.error_db (codes 4 to 28) | at most 0.5 dB (stretch 0.2) | 0.072 | 0.102 | 0.074 |
| branch_sigma, branch.deviation_pct | at most 1.0% (stretch 0.5%) | 0.76, 100 samples | | |
| compliance, compliance.shift_pct (codes 16, 31) | at most 1% | 0.137 | 0.105 | 0.297 |
| phase_margin, loop.pm_deg (codes 0, 16, 31) | at least 50 deg | 90.1 | 89.9 | 90.2 |
| startup, startup.time_us | at most 10 us | 0.02 | 0.03 | 0.00 |
| powerdown_current, pd.idd_na (code 31) | at most 300 nA | | | 35 |
| quiescent_current, iq.idd_ua (code 16) | at most 100 uA | 81.0 | | |
| model_gain, model.gain_diff_db | at most 0.1 dB | not built | | |

The wake figures are the worse of two runs: a warm one that settles, pulses
PD for 2 us and wakes, and a cold one that starts from the power-down
operating point. The power-down figure counts the current that the four
output loads draw from VDD. The largest npn collector-emitter voltage that
any bench printed is 0.99 V (gain, fast), inside the model's 1.6 V.

The branch stretch row is missed, and the model, the drawn core with its own
configuration and the four planted faults are not built yet. They stand in
`signoff/pending`, which CI prints.

## Set-up and test

The project needs `signoff`, the sign-off command on this machine, besides
ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose
last line is SIGNOFF PASS is signed off.

```
bash .ci/run      # installs what the tests use, then runs make test
make test         # pytest, signoff run on each configuration, the pending list
```

`make sim` runs the wake bench at tt and code 16 and prints its figures
(`make sim CODE=0 CORNER=fast` for another point). `make sweeps`, outside CI,
records the wake at codes 0 and 31 beside 16 and the loop at codes 21 and 28.

## Documents

- `doc/design_review.rst`: the design review and its covering runs
- `doc/design_notes.rst`: design failures met on the way, with cause and fix
- `doc/attempts.rst`: attempts at limits that were missed, with their figures
- `doc/bench_times.rst`: each bench's time at each corner in CI
