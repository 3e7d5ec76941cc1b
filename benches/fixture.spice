* testbench fixtures around binary_steer

* simulator settings of every bench
* gear with reltol 1e-4 keeps the hv MOS models out of 'timestep too small'; abstol
* and vntol sit one decade above the defaults, because the READY flags and the PTAT
* start-up otherwise stop the transient step at random points (see the design notes)
.options method=gear reltol=1e-4 abstol=1e-11 vntol=1e-5
* nodes that only leakage defines (the extracted rhigh bodies, and the substrate and
* thermal nodes of every npn, whose self-heating stalls at zero current) get 100 GOhm
* to ground, a few pA a node; with 1 TOhm the operating point of some mismatch samples
* failed in every method
.options rshunt=1e11
* 200 newton iterations at each dc sweep point instead of 50; the core's dummy npn
* units lost a sweep point at fast
.options itl2=200

.subckt bench_code c4 c3 c2 c1 c0 code=16 supply=3.3
* static code pins behind their 10 kOhm drivers
v4 d4 0 {supply*floor(code/16)}
v3 d3 0 {supply*(floor(code/8)-2*floor(code/16))}
v2 d2 0 {supply*(floor(code/4)-2*floor(code/8))}
v1 d1 0 {supply*(floor(code/2)-2*floor(code/4))}
v0 d0 0 {supply*(code-2*floor(code/2))}
r4 d4 c4 10k
r3 d3 c3 10k
r2 d2 c2 10k
r1 d1 c1 10k
r0 d0 c0 10k
.ends bench_code

.subckt bench_reference pin
* chip reference: 5 uA with its source impedance
iref 0 pin dc 5u
rsource pin 0 20meg
csource pin 0 2p
.ends bench_reference

.subckt bench_load out supply
* next stage: diode-connected pmos and 2 pF
xdiode out out supply supply sg13_hv_pmos w=20u l=1u
cload out 0 2p
.ends bench_load
