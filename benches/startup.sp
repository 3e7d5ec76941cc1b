binary_steer start-up on a supply ramp
.include cells/binary_steer.spice
.include benches/fixture.spice

.param t_ramp=10u

vdd vdd 0 pwl(0 0 {t_ramp} {vdd})

xreference reference bench_reference
vmref reference iref_pin 0

vpd pd_source 0 0
rpd pd_source pd_pin 1k
* code 16, with CODE[4] following the supply
rc4 vdd c4 10k
rc3 c3 0 10k
rc2 c2 0 10k
rc1 c1 0 10k
rc0 c0 0 10k

xdut vdd 0 iref_pin pd_pin c4 c3 c2 c1 c0 out3 out2 out1 out0 ready binary_steer
cready ready 0 50f

xload0 out0 vdd bench_load
xload1 out1 vdd bench_load
xload2 out2 vdd bench_load
xload3 out3 vdd bench_load

.save v(vdd) v(ready) v(xdut.t0) v(xdut.t31)
.save v(xdut.xptat.collector1) v(xdut.xptat.collector2) v(xdut.xptat.emitter2) v(xdut.xcore.collect_a_ref) v(xdut.xcore.collect_a_tap) v(xdut.xcore.collect_b_ref) v(xdut.xcore.collect_b_tap) v(xdut.taila) v(xdut.tailb)

.control
set num_threads=1
let tstop = 40e-6
tran 10n $&tstop
let ladder = v(xdut.t0) - v(xdut.t31)
let vce_q1 = v(xdut.xptat.collector1)
let vce_q2 = v(xdut.xptat.collector2) - v(xdut.xptat.emitter2)
let vce_a_ref = v(xdut.xcore.collect_a_ref) - v(xdut.taila)
let vce_a_tap = v(xdut.xcore.collect_a_tap) - v(xdut.taila)
let vce_b_ref = v(xdut.xcore.collect_b_ref) - v(xdut.tailb)
let vce_b_tap = v(xdut.xcore.collect_b_tap) - v(xdut.tailb)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd ladder ready vce_q1 vce_q2 vce_a_ref vce_a_tap vce_b_ref vce_b_tap
echo "ramp_end = 10e-6" > startup.events
echo "stop = $&tstop" >> startup.events
.endc
.end
