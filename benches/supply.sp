binary_steer output current against supply at codes 0, 16 and 31
.include cells/binary_steer.spice
.include benches/fixture.spice
.include benches/ptat_start.spice

.param code=16
.param supply={vdd}

* the next stage sits on the same supply
vdd vdd 0 {supply}

xreference reference bench_reference
vmref reference iref_pin 0

vpd pd_source 0 0
rpd pd_source pd_pin 1k
xcode c4 c3 c2 c1 c0 bench_code code={code} supply={supply}

xdut vdd 0 iref_pin pd_pin c4 c3 c2 c1 c0 out3 out2 out1 out0 ready binary_steer
cready ready 0 50f

vm0 load0 out0 0
vm1 load1 out1 0
vm2 load2 out2 0
vm3 load3 out3 0
xload0 load0 vdd bench_load
xload1 load1 vdd bench_load
xload2 load2 vdd bench_load
xload3 load3 vdd bench_load

.control
set num_threads=1
echo "code supply iref ladder iout0 iout1 iout2 iout3" > supply.dat
foreach step 0 16 31
  foreach level 3.0 3.3 3.6
    alterparam code = $step
    alterparam supply = $level
    reset
    op
    let iref = i(vmref)
    let ladder = v(xdut.t0) - v(xdut.t31)
    let iout0 = i(vm0)
    let iout1 = i(vm1)
    let iout2 = i(vm2)
    let iout3 = i(vm3)
    echo "$step $level $&iref $&ladder $&iout0 $&iout1 $&iout2 $&iout3" >> supply.dat
  end
end
.endc
.end
