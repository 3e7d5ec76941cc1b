binary_steer wake-up from power-down
.include cells/binary_steer.spice
.include benches/fixture.spice
.param code=16
.param pd_start=0 t_rise=2u t_fall=4u
.include benches/wake_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* warm wake: 2 us from the settled operating point, 2 us power-down pulse, release
* cold wake: from the power-down operating point, where leakage has set every stored node
foreach run warm cold
  strcmp warm $run "warm"
  if $warm = 0
    let tstop = 20e-6
  else
    alterparam pd_start=1
    alterparam t_rise=0.5u
    alterparam t_fall=1u
    reset
    let tstop = 16e-6
  end
  tran 10n $&tstop

  let pd = v(pd_pin)
  let iref = i(vmref)
  let iout0 = i(vm0)
  let iout1 = i(vm1)
  let iout2 = i(vm2)
  let iout3 = i(vm3)
  let vce_q1 = v(xdut.xptat.collector1)
  let vce_q2 = v(xdut.xptat.collector2) - v(xdut.xptat.emitter2)
  let vce_a_ref = v(xdut.xcore.collect_a_ref) - v(xdut.taila)
  let vce_a_tap = v(xdut.xcore.collect_a_tap) - v(xdut.taila)
  let vce_b_ref = v(xdut.xcore.collect_b_ref) - v(xdut.tailb)
  let vce_b_tap = v(xdut.xcore.collect_b_tap) - v(xdut.tailb)
  let vce_ref_upper = v(xdut.xladder.ref_upper) - v(xdut.xladder.ref_middle)
  let vce_ref_lower = v(xdut.xladder.ref_middle)
  wrdata wake_{$run}.dat vdd pd ready iref iout0 iout1 iout2 iout3 vce_q1 vce_q2 vce_a_ref vce_a_tap vce_b_ref vce_b_tap vce_ref_upper vce_ref_lower
  let code = v(code_mark)[0]
  echo "stop = $&tstop" > wake_{$run}.events
  echo "code = $&code" >> wake_{$run}.events
end
.endc
.end
