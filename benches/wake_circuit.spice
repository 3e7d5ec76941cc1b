vdd vdd 0 {vdd}
vload vload 0 {vdd}
vcode code_mark 0 {code}

xreference reference bench_reference
vmref reference iref_pin 0

vpd pd_source 0 pwl(0 {pd_start*vdd} {t_rise} {pd_start*vdd} {t_rise+1n} {vdd} {t_fall} {vdd} {t_fall+1n} 0)
rpd pd_source pd_pin 1k
xcode c4 c3 c2 c1 c0 bench_code code={code} supply={vdd}

xdut vdd 0 iref_pin pd_pin c4 c3 c2 c1 c0 out3 out2 out1 out0 ready binary_steer
cready ready 0 50f
.include benches/ptat_start.spice

vm0 load0 out0 0
vm1 load1 out1 0
vm2 load2 out2 0
vm3 load3 out3 0
xload0 load0 vload bench_load
xload1 load1 vload bench_load
xload2 load2 vload bench_load
xload3 load3 vload bench_load

.save v(vdd) v(pd_pin) v(ready) v(code_mark) i(vmref) i(vm0) i(vm1) i(vm2) i(vm3)
* npn collectors and emitters, for the collector-emitter voltages
.save v(xdut.xptat.collector1) v(xdut.xptat.collector2) v(xdut.xptat.emitter2) v(xdut.xcore.collect_a_ref) v(xdut.xcore.collect_a_tap) v(xdut.xcore.collect_b_ref) v(xdut.xcore.collect_b_tap) v(xdut.taila) v(xdut.tailb)
.save v(xdut.xladder.ref_upper) v(xdut.xladder.ref_middle)
