* binary_steer top level, leaves only

.subckt binary_steer VDD VSS IREF PD CODE[4] CODE[3] CODE[2] CODE[1] CODE[0]
+ IOUT[3] IOUT[2] IOUT[1] IOUT[0] READY

* control logic and READY latch
xctrl VDD VSS PD CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] bg iok wok rok
+ pd_buf pdb_buf c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 boost READY t0 steer_ctrl

* ptat reference and its current outputs
xptat VDD VSS pd_buf pdb_buf bg t0 isnk ref ibias iota irdy steer_ptat

* control voltage
xladder VDD VSS isnk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 steer_ladder
xtree VDD VSS c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tap steer_tree
xbias VDD VSS pd_buf pdb_buf ibias ref vcc vcn hold steer_bias

* divider pairs and loop
xcore VDD VSS ref tap taila tailb vcc la lb dp dn sp sn steer_core
xota VDD VSS pd_buf pdb_buf iota boost dp dn sp sn vg steer_ota
xinput VDD VSS IREF hold pdb_buf vcn vg vgo vgr taila steer_input
xfanout VDD VSS vg vgo vgr vcn tailb icopy irep IOUT[3] IOUT[2] IOUT[1] IOUT[0] steer_fanout

* settling detector
xready VDD VSS pd_buf pdb_buf irdy la lb icopy irep iok wok rok steer_ready

.ends binary_steer
