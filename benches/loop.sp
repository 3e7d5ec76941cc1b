binary_steer loop gain at the OTA output
.include benches/fixture.spice

.param code=16
.param voltage_probe=1

vdd vdd 0 {vdd}
vload vload 0 {vdd}

xreference iref_pin bench_reference

vpd pd_source 0 0
rpd pd_source pd_pin 1k
xcode code4 code3 code2 code1 code0 bench_code code={code} supply={vdd}

* the leaves as in binary_steer, with a Tian probe between the OTA output and the tail gate line
xctrl vdd 0 pd_pin code4 code3 code2 code1 code0 bg iok wok rok
+ pd_buf pdb_buf c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 boost ready t0 steer_ctrl
xptat vdd 0 pd_buf pdb_buf bg t0 isnk ref ibias iota irdy steer_ptat
xladder vdd 0 isnk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 steer_ladder
xtree vdd 0 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tap steer_tree
xbias vdd 0 pd_buf pdb_buf ibias ref vcc vcn hold steer_bias
xcore vdd 0 ref tap taila tailb vcc la lb dp dn sp sn steer_core
xota vdd 0 pd_buf pdb_buf iota boost dp dn sp sn vg_ota steer_ota
xinput vdd 0 iref_pin hold pdb_buf vcn vg vgo vgr taila steer_input
xfanout vdd 0 vg vgo vgr vcn tailb icopy irep out3 out2 out1 out0 steer_fanout
xready vdd 0 pd_buf pdb_buf irdy la lb icopy irep iok wok rok steer_ready
cready ready 0 50f

vprobe vg_ota vg dc 0 ac {voltage_probe}
iprobe 0 vg_ota dc 0 ac {1-voltage_probe}

xload0 out0 vload bench_load
xload1 out1 vload bench_load
xload2 out2 vload bench_load
xload3 out3 vload bench_load

.save v(vg_ota) i(vprobe)

.control
set num_threads=1
ac dec 40 10 1g
let voltage = v(vg_ota)
let current = i(vprobe)
alterparam voltage_probe=0
reset
ac dec 40 10 1g
let return = -1/(1-1/(2*(ac1.current*v(vg_ota)-ac1.voltage*i(vprobe))+ac1.voltage+i(vprobe)))
let real = real(return)
let imag = imag(return)
set wr_singlescale
set wr_vecnames
wrdata loop.dat real imag
.endc
.end
