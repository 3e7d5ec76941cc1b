binary_steer supply dips to 1.0 V and 1.5 V while awake
.include cells/binary_steer.spice
.include benches/fixture.spice
.include benches/ptat_start.spice
.param code=16

* dip schedule
* Each dip falls in 100 ns, holds for 5 us and returns in 1 us, and its window
* runs 40 us past the return. At code 0 the outputs sag again by about 1% as
* the replica compare trips and creep back for some 20 us, so a shorter window
* reads settling against a value that is still moving. The loads stay on their
* own supply, so an output that leaves its band does so because of the macro.
.param first=2u fall=100n hold=5u rise=1u window=40u
.param second={first+fall+hold+rise+window}
.param low1=1.0 low2=1.5
.csparam first={first} second={second} fall={fall} hold={hold} rise={rise} window={window} low1={low1} low2={low2}
vdd vdd 0 pwl(0 {vdd} {first} {vdd} {first+fall} {low1} {first+fall+hold} {low1}
+ {first+fall+hold+rise} {vdd} {second} {vdd} {second+fall} {low2} {second+fall+hold} {low2}
+ {second+fall+hold+rise} {vdd})
vload vload 0 {vdd}
vcode code_mark 0 {code}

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

.save v(vdd) v(ready) v(code_mark) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.t0) v(xdut.t31)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* backward Euler: with second-order gear the 1.5 V dip stopped with 'timestep too
* small' on the ptat cell's Q1 at tt as the READY latch cleared
option maxord=1
let tstop = second + fall + hold + rise + window
tran 10n $&tstop

let iout0 = i(vm0)
let iout1 = i(vm1)
let iout2 = i(vm2)
let iout3 = i(vm3)
let ladder = v(xdut.t0) - v(xdut.t31)
wrdata dip.dat vdd ready iout0 iout1 iout2 iout3 ladder

* the dips as the measurement reads them
let code = v(code_mark)[0]
let supply = v(vdd)[0]
echo "stop = $&tstop" > dip.events
echo "code = $&code" >> dip.events
echo "supply = $&supply" >> dip.events
echo "fall = $&fall" >> dip.events
echo "hold = $&hold" >> dip.events
echo "rise = $&rise" >> dip.events
echo "start_1 = $&first" >> dip.events
echo "level_1 = $&low1" >> dip.events
echo "start_2 = $&second" >> dip.events
echo "level_2 = $&low2" >> dip.events
.endc
.end
