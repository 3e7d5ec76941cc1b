ptat reference, ladder and tap tree at code 16

.include cells/steer_ptat.spice
.include cells/steer_ladder.spice
.include cells/steer_tree.spice
.options method=gear reltol=1e-4

* supply and power-down pulse
Vdd VDD 0 {vdd}
Vpd pd_source 0 PWL(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
Rpd pd_source pd 1k
Vpdb pdb_source 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
Rpdb pdb_source pdb 1k
xwire_pd pd 0 cparasitic c=20f
xwire_pdb pdb 0 cparasitic c=20f

* code 16
Vhigh high 0 {vdd}
Rc4 high c4 10k
Rcb3 high cb3 10k
Rcb2 high cb2 10k
Rcb1 high cb1 10k
Rcb0 high cb0 10k
Rcb4 0 cb4 10k
Rc3 0 c3 10k
Rc2 0 c2 10k
Rc1 0 c1 10k
Rc0 0 c0 10k

* blocks, outputs through meters
xptat VDD 0 pd pdb bg t0_out isnk_out ref_out ibias iota irdy steer_ptat
Vmeter_t0 t0_out t0 0
Vmeter_isnk isnk_out isnk 0
Vmeter_ref ref_out ref 0
xladder VDD 0 isnk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 steer_ladder
xtree VDD 0 c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tap steer_tree

* next-stage diodes
xbias_diode ibias ibias 0 0 sg13_hv_nmos w=2u l=4u
xota_diode iota iota 0 0 sg13_hv_nmos w=2u l=4u
xready_diode irdy irdy 0 0 sg13_hv_nmos w=2u l=4u

* device dvbe at 1 uA a side
* diode-connected units at low current keep re and base-current errors below 0.02%
Iunit1 0 device1 1u
Iunit2 0 device2 1u
xdevice1_0 device1 device1 0 0 npn13G2 Nx=1
xdevice1_1 device1 device1 0 0 npn13G2 Nx=1
xdevice1_2 device1 device1 0 0 npn13G2 Nx=1
xdevice1_3 device1 device1 0 0 npn13G2 Nx=1
xdevice2_0 device2 device2 0 0 npn13G2 Nx=1
xdevice2_1 device2 device2 0 0 npn13G2 Nx=1
xdevice2_2 device2 device2 0 0 npn13G2 Nx=1
xdevice2_3 device2 device2 0 0 npn13G2 Nx=1
xdevice2_4 device2 device2 0 0 npn13G2 Nx=1
xdevice2_5 device2 device2 0 0 npn13G2 Nx=1
xdevice2_6 device2 device2 0 0 npn13G2 Nx=1
xdevice2_7 device2 device2 0 0 npn13G2 Nx=1
xdevice2_8 device2 device2 0 0 npn13G2 Nx=1
xdevice2_9 device2 device2 0 0 npn13G2 Nx=1
xdevice2_10 device2 device2 0 0 npn13G2 Nx=1
xdevice2_11 device2 device2 0 0 npn13G2 Nx=1
xdevice2_12 device2 device2 0 0 npn13G2 Nx=1
xdevice2_13 device2 device2 0 0 npn13G2 Nx=1
xdevice2_14 device2 device2 0 0 npn13G2 Nx=1
xdevice2_15 device2 device2 0 0 npn13G2 Nx=1
xdevice2_16 device2 device2 0 0 npn13G2 Nx=1
xdevice2_17 device2 device2 0 0 npn13G2 Nx=1
xdevice2_18 device2 device2 0 0 npn13G2 Nx=1
xdevice2_19 device2 device2 0 0 npn13G2 Nx=1
xdevice2_20 device2 device2 0 0 npn13G2 Nx=1
xdevice2_21 device2 device2 0 0 npn13G2 Nx=1
xdevice2_22 device2 device2 0 0 npn13G2 Nx=1
xdevice2_23 device2 device2 0 0 npn13G2 Nx=1
xdevice2_24 device2 device2 0 0 npn13G2 Nx=1
xdevice2_25 device2 device2 0 0 npn13G2 Nx=1
xdevice2_26 device2 device2 0 0 npn13G2 Nx=1
xdevice2_27 device2 device2 0 0 npn13G2 Nx=1
xdevice2_28 device2 device2 0 0 npn13G2 Nx=1
xdevice2_29 device2 device2 0 0 npn13G2 Nx=1
xdevice2_30 device2 device2 0 0 npn13G2 Nx=1
xdevice2_31 device2 device2 0 0 npn13G2 Nx=1

* thermal voltage
Bthermal thermal 0 V = 1.380649e-23*(temper+273.15)/1.602176634e-19

.control
set noaskquit
op
let dvbe = v(xptat.emitter2)
let device = v(device1)-v(device2)
let ideal = 1.018*v(thermal)*log(8)
let upper = (v(t15)-v(ref))/(dvbe/12)
let lower = (v(ref)-v(t17))/(dvbe/12)
let span = (v(t0)-v(t31))/(31*dvbe/12)
let upper_device = (v(t15)-v(ref))/(device/12)
let lower_device = (v(ref)-v(t17))/(device/12)
let span_device = (v(t0)-v(t31))/(31*device/12)
let span_ideal = (v(t0)-v(t31))/(31*ideal/12)
let i_ptat_ua = i(Vmeter_t0)*1e6
let i_sink_reference_ua = i(Vmeter_isnk)*1e6
let i_ref_ua = i(Vmeter_ref)*1e6
let dvbe_mv = dvbe*1e3
let dvbe_ratio = dvbe/ideal
let device_ratio = device/ideal
let vcb1 = v(xptat.collector1)-v(xptat.base)
let vcb2 = v(xptat.collector2)-v(xptat.base)
let vce1 = v(xptat.collector1)
let vce2 = v(xptat.collector2)-v(xptat.emitter2)
let ref_v = v(ref)
let idd_ua = -i(Vdd)*1e6
echo "i_ptat_ua = $&i_ptat_ua"
echo "i_sink_reference_ua = $&i_sink_reference_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ratio = $&dvbe_ratio"
echo "device_ratio = $&device_ratio"
echo "step_upper = $&upper"
echo "step_lower = $&lower"
echo "step_span = $&span"
echo "step_upper_device = $&upper_device"
echo "step_lower_device = $&lower_device"
echo "step_span_device = $&span_device"
echo "step_span_ideal = $&span_ideal"
echo "vcb1 = $&vcb1"
echo "vcb2 = $&vcb2"
echo "vce1 = $&vce1"
echo "vce2 = $&vce2"
echo "ref_v = $&ref_v"
echo "idd_ua = $&idd_ua"

save i(Vmeter_t0) v(bg) v(VDD) v(xptat.collector1) v(xptat.collector2) v(xptat.emitter2)
tran 2n 20u
let current = i(Vmeter_t0)
meas tran final avg current from=18u to=20u
let error = abs(current/final-1)
meas tran settled when error=0.01 fall=last
let bg_level = v(bg)/v(VDD)
meas tran bias_good when bg_level=0.5 rise=last
let vce1 = v(xptat.collector1)
let vce2 = v(xptat.collector2)-v(xptat.emitter2)
meas tran vce1_max max vce1
meas tran vce2_max max vce2
let settle_us = (settled-6.0005u)*1e6
let bg_us = (bias_good-6.0005u)*1e6
echo "settle_us = $&settle_us"
echo "bg_us = $&bg_us"
echo "vce1_max = $&vce1_max"
echo "vce2_max = $&vce2_max"
.endc

.end
