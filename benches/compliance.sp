binary_steer output compliance
.include cells/binary_steer.spice
.include benches/fixture.spice
.include benches/ptat_start.spice

.param code=16

vdd vdd 0 {vdd}

xreference reference bench_reference
vmref reference iref_pin 0

vpd pd_source 0 0
rpd pd_source pd_pin 1k
xcode c4 c3 c2 c1 c0 bench_code code={code} supply={vdd}

xdut vdd 0 iref_pin pd_pin c4 c3 c2 c1 c0 out3 out2 out1 out0 ready binary_steer
cready ready 0 50f

* outputs held at a mid level, one swept at a time
vf0 out0 0 {vdd-1}
vf1 out1 0 {vdd-1}
vf2 out2 0 {vdd-1}
vf3 out3 0 {vdd-1}

.save v(out0) v(out1) v(out2) v(out3) i(vf0) i(vf1) i(vf2) i(vf3) v(vdd) v(xdut.t0) v(xdut.t31)
.save v(xdut.xptat.collector1) v(xdut.xptat.collector2) v(xdut.xptat.emitter2) v(xdut.xcore.collect_a_ref) v(xdut.xcore.collect_a_tap) v(xdut.xcore.collect_b_ref) v(xdut.xcore.collect_b_tap) v(xdut.taila) v(xdut.tailb)
.save v(xdut.xladder.ref_upper) v(xdut.xladder.ref_middle)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd) - 0.8
set top = "$&top"

* one output swept at a time, the others held at their mid level
foreach index 0 1 2 3
  dc vf{$index} 0.6 $top 0.02
  let vout = v(out{$index})
  let iout = -i(vf{$index})
  let ladder = v(xdut.t0) - v(xdut.t31)
  let vce_q1 = v(xdut.xptat.collector1)
  let vce_q2 = v(xdut.xptat.collector2) - v(xdut.xptat.emitter2)
  let vce_a_ref = v(xdut.xcore.collect_a_ref) - v(xdut.taila)
  let vce_a_tap = v(xdut.xcore.collect_a_tap) - v(xdut.taila)
  let vce_b_ref = v(xdut.xcore.collect_b_ref) - v(xdut.tailb)
  let vce_b_tap = v(xdut.xcore.collect_b_tap) - v(xdut.tailb)
  let vce_ref_upper = v(xdut.xladder.ref_upper) - v(xdut.xladder.ref_middle)
  let vce_ref_lower = v(xdut.xladder.ref_middle)
  wrdata compliance{$index}.dat vout iout ladder vce_q1 vce_q2 vce_a_ref vce_a_tap vce_b_ref vce_b_tap vce_ref_upper vce_ref_lower
end
.endc
.end
