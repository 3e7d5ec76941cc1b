binary_steer output current noise at codes 0, 16 and 31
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
xload0 load0 vload bench_load
xload1 out1 vload bench_load
xload2 out2 vload bench_load
xload3 out3 vload bench_load

* output 0's current as a voltage, 1 V per A; .noise takes voltages only
hsense sense 0 vm0 1
rsense sense 0 1meg noisy=0
* .noise needs an input source with an ac value; nothing uses its gain
vinput input 0 dc 0 ac 1
rinput input 0 1meg noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach step 0 16 31
  alterparam code = $step
  reset
  * each noise analysis adds two plots, so the old ones go and noise1 is this code's
  destroy all
  op
  let iout0 = i(vm0)
  let ladder = v(xdut.t0) - v(xdut.t31)
  echo "iout0 = $&iout0" > noise_{$step}.events
  echo "ladder = $&ladder" >> noise_{$step}.events
  noise v(sense) vinput dec 20 100 10meg
  setplot noise1
  let density = onoise_spectrum
  wrdata noise_{$step}.dat density
end
.endc
.end
