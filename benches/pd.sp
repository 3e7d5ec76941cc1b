binary_steer supply current in power-down
.include cells/binary_steer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}

xreference reference bench_reference
vmref reference iref_pin 0

vpd pd_source 0 {vdd}
rpd pd_source pd_pin 1k
xcode c4 c3 c2 c1 c0 bench_code code=31 supply={vdd}

xdut vdd 0 iref_pin pd_pin c4 c3 c2 c1 c0 out3 out2 out1 out0 ready binary_steer
cready ready 0 50f

* output loads hang on VDD, so their current counts
xload0 out0 vdd bench_load
xload1 out1 vdd bench_load
xload2 out2 vdd bench_load
xload3 out3 vdd bench_load

.save i(vdd)

.control
set num_threads=1
let tstop = 20e-6
tran 10n $&tstop
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata pd.dat idd
echo "window = 5e-6" > pd.events
echo "stop = $&tstop" >> pd.events
.endc
.end
