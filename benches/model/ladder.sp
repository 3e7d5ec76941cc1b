binary_steer model fit: control voltage of the ptat cell, ladder and tree at every code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice

.param code=16 iload=0

vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
vpdb pdb_source 0 {vdd}
rpdb pdb_source pdb 1k

* code pins and complements behind 10 kOhm
v4 d4 0 {vdd*floor(code/16)}
v3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
v2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
v1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
v0 d0 0 {vdd*(code-2*floor(code/2))}
vb4 e4 0 {vdd-vdd*floor(code/16)}
vb3 e3 0 {vdd-vdd*(floor(code/8)-2*floor(code/16))}
vb2 e2 0 {vdd-vdd*(floor(code/4)-2*floor(code/8))}
vb1 e1 0 {vdd-vdd*(floor(code/2)-2*floor(code/4))}
vb0 e0 0 {vdd-vdd*(code-2*floor(code/2))}
r4 d4 c4 10k
r3 d3 c3 10k
r2 d2 c2 10k
r1 d1 c1 10k
r0 d0 c0 10k
rb4 e4 cb4 10k
rb3 e3 cb3 10k
rb2 e2 cb2 10k
rb1 e1 cb1 10k
rb0 e0 cb0 10k

xptat vdd 0 pd pdb bg t0 isnk ref ibias iota irdy steer_ptat
xladder vdd 0 isnk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 steer_ladder
xtree vdd 0 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tap steer_tree
xbias vdd 0 pd pdb ibias ref vcc vcn hold steer_bias

* next stages of the ptat outputs and the tap's base current
xota_diode iota iota 0 0 sg13_hv_nmos w=2u l=4u
xready_diode irdy irdy 0 0 sg13_hv_nmos w=2u l=4u
iload tap 0 dc {iload}

.control
set num_threads=1
echo "code iload vc ref vcc vcn ladder" > ladder.dat
* every code unloaded, then every fourth code with 50 nA drawn from the tap
foreach load 0 50n
  let current = $load
  let stride = 1 + 3 * (current gt 0)
  let step = 0
  while step <= 31
    alterparam code = $&step
    alterparam iload = $load
    reset
    op
    let vc = v(ref) - v(tap)
    let ladder = v(t0) - v(t31)
    let vref = v(ref)
    let vcasc = v(vcc)
    let vcn = v(vcn)
    echo "$&step $&current $&vc $&vref $&vcasc $&vcn $&ladder" >> ladder.dat
    let step = step + stride
  end
end
.endc
.end
