binary_steer CODE step while awake, 31 to 0 and 0 to 31
.include cells/binary_steer.spice
.include benches/fixture.spice
.include benches/ptat_start.spice
.param code_from=31 code_to=0
.param t_step=20u

vdd vdd 0 {vdd}
vload vload 0 {vdd}

xreference reference bench_reference
vmref reference iref_pin 0

vpd pd_source 0 0
rpd pd_source pd_pin 1k

* code pins behind their 10 kOhm drivers, stepped with 1 ns edges
v4 d4 0 pwl(0 {vdd*floor(code_from/16)} {t_step} {vdd*floor(code_from/16)} {t_step+1n} {vdd*floor(code_to/16)})
v3 d3 0 pwl(0 {vdd*(floor(code_from/8)-2*floor(code_from/16))} {t_step} {vdd*(floor(code_from/8)-2*floor(code_from/16))} {t_step+1n} {vdd*(floor(code_to/8)-2*floor(code_to/16))})
v2 d2 0 pwl(0 {vdd*(floor(code_from/4)-2*floor(code_from/8))} {t_step} {vdd*(floor(code_from/4)-2*floor(code_from/8))} {t_step+1n} {vdd*(floor(code_to/4)-2*floor(code_to/8))})
v1 d1 0 pwl(0 {vdd*(floor(code_from/2)-2*floor(code_from/4))} {t_step} {vdd*(floor(code_from/2)-2*floor(code_from/4))} {t_step+1n} {vdd*(floor(code_to/2)-2*floor(code_to/4))})
v0 d0 0 pwl(0 {vdd*(code_from-2*floor(code_from/2))} {t_step} {vdd*(code_from-2*floor(code_from/2))} {t_step+1n} {vdd*(code_to-2*floor(code_to/2))})
r4 d4 c4 10k
r3 d3 c3 10k
r2 d2 c2 10k
r1 d1 c1 10k
r0 d0 c0 10k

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

.save v(vdd) v(ready) v(c4) v(c3) v(c2) v(c1) v(c0) i(vm0) i(vm1) i(vm2) i(vm3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both runs start from the awake operating point at the first code and wait
* 20 us, longer than any wake-up, so READY is set before the step
foreach run down up
  strcmp down $run "down"
  if $down = 0
    let from = 31
    let to = 0
  else
    alterparam code_from=0
    alterparam code_to=31
    reset
    let from = 0
    let to = 31
  end
  tran 10n 50u

  let iout0 = i(vm0)
  let iout1 = i(vm1)
  let iout2 = i(vm2)
  let iout3 = i(vm3)
  wrdata code_step_{$run}.dat vdd ready c4 c3 c2 c1 c0 iout0 iout1 iout2 iout3
  echo "stop = 50e-6" > code_step_{$run}.events
  echo "code_from = $&from" >> code_step_{$run}.events
  echo "code_to = $&to" >> code_step_{$run}.events
end
.endc
.end
