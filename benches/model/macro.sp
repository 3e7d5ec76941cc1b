binary_steer transistor gain over codes 4 to 28, the model's reference
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/binary_steer.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ptat_start.spice

.param code=16

vdd vdd 0 {vdd}
vload vload 0 {vdd}

xreference reference bench_reference
vmref reference iref_pin 0

vpd pd_source 0 0
rpd pd_source pd_pin 1k
xcode c4 c3 c2 c1 c0 bench_code code={code} supply={vdd}

xdut vdd 0 iref_pin pd_pin c4 c3 c2 c1 c0 out3 out2 out1 out0 ready binary_steer
cready ready 0 50f

vm0 load0 out0 0
vm1 load1 out1 0
vm2 load2 out2 0
vm3 load3 out3 0
xload0 load0 vload bench_load
xload1 load1 vload bench_load
xload2 load2 vload bench_load
xload3 load3 vload bench_load

.save i(vmref) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.t0) v(xdut.t31)
.save v(xdut.xptat.collector1) v(xdut.xptat.collector2) v(xdut.xptat.emitter2) v(xdut.xcore.collect_a_ref) v(xdut.xcore.collect_a_tap) v(xdut.xcore.collect_b_ref) v(xdut.xcore.collect_b_tap) v(xdut.taila) v(xdut.tailb)
.save v(xdut.xladder.ref_upper) v(xdut.xladder.ref_middle)

.control
set num_threads=1
* one operating point a code
echo "code iref ladder iout0 iout1 iout2 iout3 vce_q1 vce_q2 vce_a_ref vce_a_tap vce_b_ref vce_b_tap vce_ref_upper vce_ref_lower" > gain.dat
let step = 4
while step <= 28
  alterparam code = $&step
  reset
  op
  let iref = i(vmref)
  let ladder = v(xdut.t0) - v(xdut.t31)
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
  echo "$&step $&iref $&ladder $&iout0 $&iout1 $&iout2 $&iout3 $&vce_q1 $&vce_q2 $&vce_a_ref $&vce_a_tap $&vce_b_ref $&vce_b_tap $&vce_ref_upper $&vce_ref_lower" >> gain.dat
  let step = step + 1
end
.endc
.end
