binary_steer model fit: input copy and fan-out mirrors with a forced gate line
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vload vload 0 {vdd}
vhold hold 0 0
vpdb pdb 0 {vdd}
vbias vcn 0 $VCN
vgate vg 0 0.8

xreference reference bench_reference
vmref reference iref_pin 0
xinput vdd 0 iref_pin hold pdb vcn vg vgo vgr taila steer_input
vtaila taila 0 $TAILA

xfanout vdd 0 vg vgo vgr vcn tailb icopy irep out3 out2 out1 out0 steer_fanout
vtailb tailb 0 $TAILB
vcopy icopy vload 0
vreplica irep vload 0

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
set wr_singlescale
set wr_vecnames
dc vgate $GATE_LOW $GATE_HIGH 2m
let iref = i(vmref)
let taila = -i(vtaila)
let tailb = -i(vtailb)
let iout0 = i(vm0)
let iout1 = i(vm1)
let iout2 = i(vm2)
let iout3 = i(vm3)
wrdata mirror.dat iref taila tailb iout0 iout1 iout2 iout3
.endc
.end
