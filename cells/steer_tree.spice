.subckt steer_tree VDD VSS c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tap

* level 0, switched by c0
xn0_0 t0 cb0 stage1_0 VSS sg13_hv_nmos w=12u l=0.45u
xp0_0 t0 c0 stage1_0 VDD sg13_hv_pmos w=24u l=0.4u
xn0_1 t1 c0 stage1_0 VSS sg13_hv_nmos w=12u l=0.45u
xp0_1 t1 cb0 stage1_0 VDD sg13_hv_pmos w=24u l=0.4u
xn0_2 t2 cb0 stage1_1 VSS sg13_hv_nmos w=12u l=0.45u
xp0_2 t2 c0 stage1_1 VDD sg13_hv_pmos w=24u l=0.4u
xn0_3 t3 c0 stage1_1 VSS sg13_hv_nmos w=12u l=0.45u
xp0_3 t3 cb0 stage1_1 VDD sg13_hv_pmos w=24u l=0.4u
xn0_4 t4 cb0 stage1_2 VSS sg13_hv_nmos w=12u l=0.45u
xp0_4 t4 c0 stage1_2 VDD sg13_hv_pmos w=24u l=0.4u
xn0_5 t5 c0 stage1_2 VSS sg13_hv_nmos w=12u l=0.45u
xp0_5 t5 cb0 stage1_2 VDD sg13_hv_pmos w=24u l=0.4u
xn0_6 t6 cb0 stage1_3 VSS sg13_hv_nmos w=12u l=0.45u
xp0_6 t6 c0 stage1_3 VDD sg13_hv_pmos w=24u l=0.4u
xn0_7 t7 c0 stage1_3 VSS sg13_hv_nmos w=12u l=0.45u
xp0_7 t7 cb0 stage1_3 VDD sg13_hv_pmos w=24u l=0.4u
xn0_8 t8 cb0 stage1_4 VSS sg13_hv_nmos w=12u l=0.45u
xp0_8 t8 c0 stage1_4 VDD sg13_hv_pmos w=24u l=0.4u
xn0_9 t9 c0 stage1_4 VSS sg13_hv_nmos w=12u l=0.45u
xp0_9 t9 cb0 stage1_4 VDD sg13_hv_pmos w=24u l=0.4u
xn0_10 t10 cb0 stage1_5 VSS sg13_hv_nmos w=12u l=0.45u
xp0_10 t10 c0 stage1_5 VDD sg13_hv_pmos w=24u l=0.4u
xn0_11 t11 c0 stage1_5 VSS sg13_hv_nmos w=12u l=0.45u
xp0_11 t11 cb0 stage1_5 VDD sg13_hv_pmos w=24u l=0.4u
xn0_12 t12 cb0 stage1_6 VSS sg13_hv_nmos w=12u l=0.45u
xp0_12 t12 c0 stage1_6 VDD sg13_hv_pmos w=24u l=0.4u
xn0_13 t13 c0 stage1_6 VSS sg13_hv_nmos w=12u l=0.45u
xp0_13 t13 cb0 stage1_6 VDD sg13_hv_pmos w=24u l=0.4u
xn0_14 t14 cb0 stage1_7 VSS sg13_hv_nmos w=12u l=0.45u
xp0_14 t14 c0 stage1_7 VDD sg13_hv_pmos w=24u l=0.4u
xn0_15 t15 c0 stage1_7 VSS sg13_hv_nmos w=12u l=0.45u
xp0_15 t15 cb0 stage1_7 VDD sg13_hv_pmos w=24u l=0.4u
xn0_16 ref cb0 stage1_8 VSS sg13_hv_nmos w=12u l=0.45u
xp0_16 ref c0 stage1_8 VDD sg13_hv_pmos w=24u l=0.4u
xn0_17 t17 c0 stage1_8 VSS sg13_hv_nmos w=12u l=0.45u
xp0_17 t17 cb0 stage1_8 VDD sg13_hv_pmos w=24u l=0.4u
xn0_18 t18 cb0 stage1_9 VSS sg13_hv_nmos w=12u l=0.45u
xp0_18 t18 c0 stage1_9 VDD sg13_hv_pmos w=24u l=0.4u
xn0_19 t19 c0 stage1_9 VSS sg13_hv_nmos w=12u l=0.45u
xp0_19 t19 cb0 stage1_9 VDD sg13_hv_pmos w=24u l=0.4u
xn0_20 t20 cb0 stage1_10 VSS sg13_hv_nmos w=12u l=0.45u
xp0_20 t20 c0 stage1_10 VDD sg13_hv_pmos w=24u l=0.4u
xn0_21 t21 c0 stage1_10 VSS sg13_hv_nmos w=12u l=0.45u
xp0_21 t21 cb0 stage1_10 VDD sg13_hv_pmos w=24u l=0.4u
xn0_22 t22 cb0 stage1_11 VSS sg13_hv_nmos w=12u l=0.45u
xp0_22 t22 c0 stage1_11 VDD sg13_hv_pmos w=24u l=0.4u
xn0_23 t23 c0 stage1_11 VSS sg13_hv_nmos w=12u l=0.45u
xp0_23 t23 cb0 stage1_11 VDD sg13_hv_pmos w=24u l=0.4u
xn0_24 t24 cb0 stage1_12 VSS sg13_hv_nmos w=12u l=0.45u
xp0_24 t24 c0 stage1_12 VDD sg13_hv_pmos w=24u l=0.4u
xn0_25 t25 c0 stage1_12 VSS sg13_hv_nmos w=12u l=0.45u
xp0_25 t25 cb0 stage1_12 VDD sg13_hv_pmos w=24u l=0.4u
xn0_26 t26 cb0 stage1_13 VSS sg13_hv_nmos w=12u l=0.45u
xp0_26 t26 c0 stage1_13 VDD sg13_hv_pmos w=24u l=0.4u
xn0_27 t27 c0 stage1_13 VSS sg13_hv_nmos w=12u l=0.45u
xp0_27 t27 cb0 stage1_13 VDD sg13_hv_pmos w=24u l=0.4u
xn0_28 t28 cb0 stage1_14 VSS sg13_hv_nmos w=12u l=0.45u
xp0_28 t28 c0 stage1_14 VDD sg13_hv_pmos w=24u l=0.4u
xn0_29 t29 c0 stage1_14 VSS sg13_hv_nmos w=12u l=0.45u
xp0_29 t29 cb0 stage1_14 VDD sg13_hv_pmos w=24u l=0.4u
xn0_30 t30 cb0 stage1_15 VSS sg13_hv_nmos w=12u l=0.45u
xp0_30 t30 c0 stage1_15 VDD sg13_hv_pmos w=24u l=0.4u
xn0_31 t31 c0 stage1_15 VSS sg13_hv_nmos w=12u l=0.45u
xp0_31 t31 cb0 stage1_15 VDD sg13_hv_pmos w=24u l=0.4u

* level 1, switched by c1
xn1_0 stage1_0 cb1 stage2_0 VSS sg13_hv_nmos w=12u l=0.45u
xp1_0 stage1_0 c1 stage2_0 VDD sg13_hv_pmos w=24u l=0.4u
xn1_1 stage1_1 c1 stage2_0 VSS sg13_hv_nmos w=12u l=0.45u
xp1_1 stage1_1 cb1 stage2_0 VDD sg13_hv_pmos w=24u l=0.4u
xn1_2 stage1_2 cb1 stage2_1 VSS sg13_hv_nmos w=12u l=0.45u
xp1_2 stage1_2 c1 stage2_1 VDD sg13_hv_pmos w=24u l=0.4u
xn1_3 stage1_3 c1 stage2_1 VSS sg13_hv_nmos w=12u l=0.45u
xp1_3 stage1_3 cb1 stage2_1 VDD sg13_hv_pmos w=24u l=0.4u
xn1_4 stage1_4 cb1 stage2_2 VSS sg13_hv_nmos w=12u l=0.45u
xp1_4 stage1_4 c1 stage2_2 VDD sg13_hv_pmos w=24u l=0.4u
xn1_5 stage1_5 c1 stage2_2 VSS sg13_hv_nmos w=12u l=0.45u
xp1_5 stage1_5 cb1 stage2_2 VDD sg13_hv_pmos w=24u l=0.4u
xn1_6 stage1_6 cb1 stage2_3 VSS sg13_hv_nmos w=12u l=0.45u
xp1_6 stage1_6 c1 stage2_3 VDD sg13_hv_pmos w=24u l=0.4u
xn1_7 stage1_7 c1 stage2_3 VSS sg13_hv_nmos w=12u l=0.45u
xp1_7 stage1_7 cb1 stage2_3 VDD sg13_hv_pmos w=24u l=0.4u
xn1_8 stage1_8 cb1 stage2_4 VSS sg13_hv_nmos w=12u l=0.45u
xp1_8 stage1_8 c1 stage2_4 VDD sg13_hv_pmos w=24u l=0.4u
xn1_9 stage1_9 c1 stage2_4 VSS sg13_hv_nmos w=12u l=0.45u
xp1_9 stage1_9 cb1 stage2_4 VDD sg13_hv_pmos w=24u l=0.4u
xn1_10 stage1_10 cb1 stage2_5 VSS sg13_hv_nmos w=12u l=0.45u
xp1_10 stage1_10 c1 stage2_5 VDD sg13_hv_pmos w=24u l=0.4u
xn1_11 stage1_11 c1 stage2_5 VSS sg13_hv_nmos w=12u l=0.45u
xp1_11 stage1_11 cb1 stage2_5 VDD sg13_hv_pmos w=24u l=0.4u
xn1_12 stage1_12 cb1 stage2_6 VSS sg13_hv_nmos w=12u l=0.45u
xp1_12 stage1_12 c1 stage2_6 VDD sg13_hv_pmos w=24u l=0.4u
xn1_13 stage1_13 c1 stage2_6 VSS sg13_hv_nmos w=12u l=0.45u
xp1_13 stage1_13 cb1 stage2_6 VDD sg13_hv_pmos w=24u l=0.4u
xn1_14 stage1_14 cb1 stage2_7 VSS sg13_hv_nmos w=12u l=0.45u
xp1_14 stage1_14 c1 stage2_7 VDD sg13_hv_pmos w=24u l=0.4u
xn1_15 stage1_15 c1 stage2_7 VSS sg13_hv_nmos w=12u l=0.45u
xp1_15 stage1_15 cb1 stage2_7 VDD sg13_hv_pmos w=24u l=0.4u

* level 2, switched by c2
xn2_0 stage2_0 cb2 stage3_0 VSS sg13_hv_nmos w=12u l=0.45u
xp2_0 stage2_0 c2 stage3_0 VDD sg13_hv_pmos w=24u l=0.4u
xn2_1 stage2_1 c2 stage3_0 VSS sg13_hv_nmos w=12u l=0.45u
xp2_1 stage2_1 cb2 stage3_0 VDD sg13_hv_pmos w=24u l=0.4u
xn2_2 stage2_2 cb2 stage3_1 VSS sg13_hv_nmos w=12u l=0.45u
xp2_2 stage2_2 c2 stage3_1 VDD sg13_hv_pmos w=24u l=0.4u
xn2_3 stage2_3 c2 stage3_1 VSS sg13_hv_nmos w=12u l=0.45u
xp2_3 stage2_3 cb2 stage3_1 VDD sg13_hv_pmos w=24u l=0.4u
xn2_4 stage2_4 cb2 stage3_2 VSS sg13_hv_nmos w=12u l=0.45u
xp2_4 stage2_4 c2 stage3_2 VDD sg13_hv_pmos w=24u l=0.4u
xn2_5 stage2_5 c2 stage3_2 VSS sg13_hv_nmos w=12u l=0.45u
xp2_5 stage2_5 cb2 stage3_2 VDD sg13_hv_pmos w=24u l=0.4u
xn2_6 stage2_6 cb2 stage3_3 VSS sg13_hv_nmos w=12u l=0.45u
xp2_6 stage2_6 c2 stage3_3 VDD sg13_hv_pmos w=24u l=0.4u
xn2_7 stage2_7 c2 stage3_3 VSS sg13_hv_nmos w=12u l=0.45u
xp2_7 stage2_7 cb2 stage3_3 VDD sg13_hv_pmos w=24u l=0.4u

* level 3, switched by c3
xn3_0 stage3_0 cb3 stage4_0 VSS sg13_hv_nmos w=12u l=0.45u
xp3_0 stage3_0 c3 stage4_0 VDD sg13_hv_pmos w=24u l=0.4u
xn3_1 stage3_1 c3 stage4_0 VSS sg13_hv_nmos w=12u l=0.45u
xp3_1 stage3_1 cb3 stage4_0 VDD sg13_hv_pmos w=24u l=0.4u
xn3_2 stage3_2 cb3 stage4_1 VSS sg13_hv_nmos w=12u l=0.45u
xp3_2 stage3_2 c3 stage4_1 VDD sg13_hv_pmos w=24u l=0.4u
xn3_3 stage3_3 c3 stage4_1 VSS sg13_hv_nmos w=12u l=0.45u
xp3_3 stage3_3 cb3 stage4_1 VDD sg13_hv_pmos w=24u l=0.4u

* level 4, switched by c4
xn4_0 stage4_0 cb4 tap VSS sg13_hv_nmos w=12u l=0.45u
xp4_0 stage4_0 c4 tap VDD sg13_hv_pmos w=24u l=0.4u
xn4_1 stage4_1 c4 tap VSS sg13_hv_nmos w=12u l=0.45u
xp4_1 stage4_1 cb4 tap VDD sg13_hv_pmos w=24u l=0.4u

* wire loads
xwire_tap tap VSS cparasitic c=50f

.ends steer_tree
