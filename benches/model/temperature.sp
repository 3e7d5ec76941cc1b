binary_steer model gain at every code from 0 to 100 C
.include $SIGNOFF_HEADER
.include $ROOT/benches/fixture.spice

.param code=16

.model steer_model binary_steer $PARAMETERS

vdd vdd 0 {vdd}
vload vload 0 {vdd}

xreference reference bench_reference
vmref reference iref_pin 0

vpd pd_source 0 0
rpd pd_source pd_pin 1k
xcode c4 c3 c2 c1 c0 bench_code code={code} supply={vdd}

ndut vdd 0 iref_pin pd_pin c4 c3 c2 c1 c0 out3 out2 out1 out0 ready steer_model
cready ready 0 50f

vm0 load0 out0 0
vm1 load1 out1 0
vm2 load2 out2 0
vm3 load3 out3 0
xload0 load0 vload bench_load
xload1 load1 vload bench_load
xload2 load2 vload bench_load
xload3 load3 vload bench_load

.control
set num_threads=1
echo "temp code iref iout0 iout1 iout2 iout3" > temperature.dat
foreach celsius $TEMPERATURES
  let step = 0
  while step <= 31
    alterparam code = $&step
    reset
    option temp = $celsius
    op
    let iref = i(vmref)
    let iout0 = i(vm0)
    let iout1 = i(vm1)
    let iout2 = i(vm2)
    let iout3 = i(vm3)
    echo "$celsius $&step $&iref $&iout0 $&iout1 $&iout2 $&iout3" >> temperature.dat
    let step = step + 1
  end
end
.endc
.end
