binary_steer start-up on supply ramps of 1 us, 10 us and 1 ms
.include cells/binary_steer.spice
.include benches/fixture.spice

.param t_ramp=1m
.param long_step=0.2u
.csparam long_step={long_step}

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
.save v(xdut.xladder.ref_upper) v(xdut.xladder.ref_middle)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each ramp is followed by 30 us at full supply
* The 1 ms ramp runs at a maximum step of long_step, because 10 ns there costs about
* 100,000 time points (make startup-step compares the two). It runs first and in
* backward Euler: with second-order gear it stopped with 'timestep too small' on an
* npn of the PTAT cell or the ladder at three crossings, and at 0.5 us in backward
* Euler it stopped at tt as the ladder's REF diodes turned on. The short ramps run in
* backward Euler as well: in second-order gear the 10 us ramp stopped at tt on the PTAT
* cell's Q1 once its self-heating was off.
option maxord=1
foreach ramp 1m 1u 10u
  strcmp slow $ramp "1m"
  if $slow ne 0
    alterparam t_ramp = $ramp
    reset
    option maxord=1
  end
  let ramp_end = $ramp
  let tstop = ramp_end + 30e-6
  if ramp_end > 100e-6
    let step = long_step
  else
    let step = 10e-9
  end
  tran $&step $&tstop 0 $&step

  let ladder = v(xdut.t0) - v(xdut.t31)
  let vce_q1 = v(xdut.xptat.collector1)
  let vce_q2 = v(xdut.xptat.collector2) - v(xdut.xptat.emitter2)
  let vce_a_ref = v(xdut.xcore.collect_a_ref) - v(xdut.taila)
  let vce_a_tap = v(xdut.xcore.collect_a_tap) - v(xdut.taila)
  let vce_b_ref = v(xdut.xcore.collect_b_ref) - v(xdut.tailb)
  let vce_b_tap = v(xdut.xcore.collect_b_tap) - v(xdut.tailb)
  let vce_ref_upper = v(xdut.xladder.ref_upper) - v(xdut.xladder.ref_middle)
  let vce_ref_lower = v(xdut.xladder.ref_middle)
  wrdata startup_{$ramp}.dat vdd ladder ready vce_q1 vce_q2 vce_a_ref vce_a_tap vce_b_ref vce_b_tap vce_ref_upper vce_ref_lower
  echo "ramp_end = $&ramp_end" > startup_{$ramp}.events
  echo "stop = $&tstop" >> startup_{$ramp}.events
  echo "step = $&step" >> startup_{$ramp}.events
end
.endc
.end
