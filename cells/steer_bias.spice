* steer_bias

.subckt steer_bias VDD VSS pd pdb ibias ref vcc vcn hold

* ptat current input
xbias_n1 ibias ibias VSS VSS sg13_hv_nmos w=4u l=4u
xbias_n2 ibias ibias VSS VSS sg13_hv_nmos w=4u l=4u
xbias_sink bias_p ibias VSS VSS sg13_hv_nmos w=4u l=4u
xbias_p bias_p bias_p VDD VDD sg13_hv_pmos w=4u l=4u

* sink cascode gate
* replica at a sink cascode's 5 uA density over one rhigh drop (about
* 0.5 V, flat over temperature), which leaves the sinks 0.3 V at code 31, fast
xcascode_source1 vcn bias_p VDD VDD sg13_hv_pmos w=4u l=4u
xcascode_source2 vcn bias_p VDD VDD sg13_hv_pmos w=4u l=4u
xreplica vcn vcn replica_source VSS sg13_hv_nmos w=32u l=1u ng=4
xreplica_drop replica_source VSS VSS rhigh w=1u l=160u
xwire_vcn vcn VSS cparasitic c=100f

* core cascode gate
* pmos follower: vcc one threshold above REF, collectors 0.15 to 0.3 V above the bases
xfollower_source vcc bias_p VDD VDD sg13_hv_pmos w=4u l=4u
xfollower VSS ref vcc vcc sg13_hv_pmos w=1u l=4u

* gate line hold
* a copy of the ptat current charges the timer from the moment the bias
* starts, so hold falls 0.65 to 1.05 us after bias-good, with vcn within
* about 10% of final
xhold_source hold_timer bias_p VDD VDD sg13_hv_pmos w=4u l=4u
xhold_cap hold_timer VSS cap_cmim w=20u l=20u
xhold_reset hold_timer pd VSS VSS sg13_hv_nmos w=1u l=0.45u
xhold1_n hold_slow hold_timer VSS VSS sg13_hv_nmos w=0.6u l=2u
xhold1_p hold_slow hold_timer VDD VDD sg13_hv_pmos w=0.6u l=2u
xhold2_n hold_bar hold_slow VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xhold2_p hold_bar hold_slow VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xhold3_n hold hold_bar VSS VSS sg13_hv_nmos w=1u l=0.45u
xhold3_p hold hold_bar VDD VDD sg13_hv_pmos w=2.5u l=0.4u
xhold_wire hold VSS cparasitic c=20f
xhold_slow_wire hold_slow VSS cparasitic c=5f
xhold_bar_wire hold_bar VSS cparasitic c=5f

* power-down clamps
xpd_ibias ibias pd VSS VSS sg13_hv_nmos w=1u l=0.5u
xpd_vcn vcn pd VSS VSS sg13_hv_nmos w=1u l=0.5u
xpd_vcc vcc pd VSS VSS sg13_hv_nmos w=1u l=0.5u
xpd_bias_p bias_p pdb VDD VDD sg13_hv_pmos w=1u l=0.5u

.ends steer_bias
