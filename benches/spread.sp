binary_steer output 0 at codes 0, 4, 16, 28 and 31, for the spread under mismatch
.include cells/binary_steer.spice
.include benches/fixture.spice
.include benches/ptat_start.spice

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

.control
set num_threads=1
echo "code iref ladder iout0 iout1 iout2 iout3" > spread.dat
foreach step 0 4 16 28 31
  alterparam code = $step
  reset
  op
  let iref = i(vmref)
  let ladder = v(xdut.t0) - v(xdut.t31)
  let iout0 = i(vm0)
  let iout1 = i(vm1)
  let iout2 = i(vm2)
  let iout3 = i(vm3)
  echo "$step $&iref $&ladder $&iout0 $&iout1 $&iout2 $&iout3" >> spread.dat
end
.endc
.end
