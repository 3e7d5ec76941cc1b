.subckt steer_ladder VDD VSS isnk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ ref t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* string of 31 r_ptat units
xsegment0 t0 t1 VSS rppd w=2u l=3.26u b=0
xsegment1 t1 t2 VSS rppd w=2u l=3.26u b=0
xsegment2 t2 t3 VSS rppd w=2u l=3.26u b=0
xsegment3 t3 t4 VSS rppd w=2u l=3.26u b=0
xsegment4 t4 t5 VSS rppd w=2u l=3.26u b=0
xsegment5 t5 t6 VSS rppd w=2u l=3.26u b=0
xsegment6 t6 t7 VSS rppd w=2u l=3.26u b=0
xsegment7 t7 t8 VSS rppd w=2u l=3.26u b=0
xsegment8 t8 t9 VSS rppd w=2u l=3.26u b=0
xsegment9 t9 t10 VSS rppd w=2u l=3.26u b=0
xsegment10 t10 t11 VSS rppd w=2u l=3.26u b=0
xsegment11 t11 t12 VSS rppd w=2u l=3.26u b=0
xsegment12 t12 t13 VSS rppd w=2u l=3.26u b=0
xsegment13 t13 t14 VSS rppd w=2u l=3.26u b=0
xsegment14 t14 t15 VSS rppd w=2u l=3.26u b=0
xsegment15 t15 ref VSS rppd w=2u l=3.26u b=0
xsegment16 ref t17 VSS rppd w=2u l=3.26u b=0
xsegment17 t17 t18 VSS rppd w=2u l=3.26u b=0
xsegment18 t18 t19 VSS rppd w=2u l=3.26u b=0
xsegment19 t19 t20 VSS rppd w=2u l=3.26u b=0
xsegment20 t20 t21 VSS rppd w=2u l=3.26u b=0
xsegment21 t21 t22 VSS rppd w=2u l=3.26u b=0
xsegment22 t22 t23 VSS rppd w=2u l=3.26u b=0
xsegment23 t23 t24 VSS rppd w=2u l=3.26u b=0
xsegment24 t24 t25 VSS rppd w=2u l=3.26u b=0
xsegment25 t25 t26 VSS rppd w=2u l=3.26u b=0
xsegment26 t26 t27 VSS rppd w=2u l=3.26u b=0
xsegment27 t27 t28 VSS rppd w=2u l=3.26u b=0
xsegment28 t28 t29 VSS rppd w=2u l=3.26u b=0
xsegment29 t29 t30 VSS rppd w=2u l=3.26u b=0
xsegment30 t30 t31 VSS rppd w=2u l=3.26u b=0

* ref element
* the rppd lifts ref by about 40 mV so it stays above 1.2 V when hot; self-heating
* off as in the ptat cell
xref_resistor ref ref_upper VSS rppd w=1u l=30u b=0
xref_upper ref_upper ref_upper ref_middle VSS npn13G2 Nx=1 selft=0
xref_lower ref_middle ref_middle VSS VSS npn13G2 Nx=1 selft=0

* sink reference, self-biased cascode
* the rhigh holds every sink mirror near 0.45 V vds without a bias branch of its own
* no pd switch is needed, because isnk is zero while the ptat cell is off
xsink_reference_cascode sink_gate isnk sink_reference_source VSS sg13_hv_nmos w=4u l=1u
xsink_reference_mirror sink_reference_source sink_gate VSS VSS sg13_hv_nmos w=2u l=4u
xsink_resistor isnk sink_gate VSS rhigh w=0.5u l=54u b=0

* bottom sink, five reference units
xsink_mirror0 sink_source0 sink_gate VSS VSS sg13_hv_nmos w=2u l=4u
xsink_mirror1 sink_source1 sink_gate VSS VSS sg13_hv_nmos w=2u l=4u
xsink_mirror2 sink_source2 sink_gate VSS VSS sg13_hv_nmos w=2u l=4u
xsink_mirror3 sink_source3 sink_gate VSS VSS sg13_hv_nmos w=2u l=4u
xsink_mirror4 sink_source4 sink_gate VSS VSS sg13_hv_nmos w=2u l=4u
xsink_cascode0 t31 isnk sink_source0 VSS sg13_hv_nmos w=4u l=1u
xsink_cascode1 t31 isnk sink_source1 VSS sg13_hv_nmos w=4u l=1u
xsink_cascode2 t31 isnk sink_source2 VSS sg13_hv_nmos w=4u l=1u
xsink_cascode3 t31 isnk sink_source3 VSS sg13_hv_nmos w=4u l=1u
xsink_cascode4 t31 isnk sink_source4 VSS sg13_hv_nmos w=4u l=1u

* wire loads
xwire_top t0 VSS cparasitic c=20f
xwire_ref ref VSS cparasitic c=50f
xwire_bottom t31 VSS cparasitic c=20f

.ends steer_ladder
