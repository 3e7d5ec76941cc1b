binary_steer quiescent supply current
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

* output loads on their own supply, so they stay out of the figure
xload0 out0 vload bench_load
xload1 out1 vload bench_load
xload2 out2 vload bench_load
xload3 out3 vload bench_load

.save v(vdd) i(vdd) v(ready) v(xdut.t0) v(xdut.t31)

.control
set num_threads=1
let tstop = 30e-6
tran 10n $&tstop
let idd = -i(vdd)
let ladder = v(xdut.t0) - v(xdut.t31)
set wr_singlescale
set wr_vecnames
wrdata iq.dat idd ladder vdd ready
echo "window = 5e-6" > iq.events
echo "stop = $&tstop" >> iq.events
.endc
.end
