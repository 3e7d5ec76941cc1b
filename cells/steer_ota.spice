* steer_ota

.subckt steer_ota VDD VSS pd pdb iota boost dp dn sp sn vg

* bias from the ptat current
xbias_n1 iota iota VSS VSS sg13_hv_nmos w=4u l=4u
xbias_n2 iota iota VSS VSS sg13_hv_nmos w=4u l=4u
xbias_sink bias_p iota VSS VSS sg13_hv_nmos w=4u l=4u
xbias_p bias_p bias_p bias_p_leg VDD sg13_hv_pmos w=4u l=4u
xbias_p_leg bias_p_leg VDD VSS rppd w=0.5u l=1000u

* tail and degeneration
* 80 kOhm rhigh legs, so gm tracks the core's rhigh loads; no longer, since
* the folding and mirror mismatch is referred to the input through them
xtail1 tail iota VSS VSS sg13_hv_nmos w=4u l=4u
xtail2 tail iota VSS VSS sg13_hv_nmos w=4u l=4u
xdegen_plus1 sp degen_plus VSS rhigh w=1u l=30u
xdegen_plus2 degen_plus tail VSS rhigh w=1u l=30u
xdegen_minus1 sn degen_minus VSS rhigh w=1u l=30u
xdegen_minus2 degen_minus tail VSS rhigh w=1u l=30u
* half the degeneration shorted at codes 0 and 1, where the loop gain is
* ten times lower; all of it overshoots at code 0, slow
xboost_plus sp boost degen_plus VSS sg13_hv_nmos w=4u l=0.5u
xboost_minus sn boost degen_minus VSS sg13_hv_nmos w=4u l=0.5u

* folding sources
* 270 mV rppd legs set the folding currents instead of the pmos thresholds;
* dp and dn keep 1.3 V of headroom above them
xfold_plus1 dp bias_p fold_plus1 VDD sg13_hv_pmos w=4u l=4u
xfold_plus2 dp bias_p fold_plus2 VDD sg13_hv_pmos w=4u l=4u
xfold_minus1 dn bias_p fold_minus1 VDD sg13_hv_pmos w=4u l=4u
xfold_minus2 dn bias_p fold_minus2 VDD sg13_hv_pmos w=4u l=4u
xfold_leg_plus1 fold_plus1 VDD VSS rppd w=0.5u l=1000u
xfold_leg_plus2 fold_plus2 VDD VSS rppd w=0.5u l=1000u
xfold_leg_minus1 fold_minus1 VDD VSS rppd w=0.5u l=1000u
xfold_leg_minus2 fold_minus2 VDD VSS rppd w=0.5u l=1000u

* pmos cascode bias
* the diode's leg repeats the folding legs' drop, which keeps the folding
* sources' vds
xcascode_p_diode cascode_p_top cascode_p_top cascode_p_leg VDD sg13_hv_pmos w=8u l=3u
xcascode_p_leg cascode_p_leg VDD VSS rppd w=0.5u l=1000u
xcascode_p_drop cascode_p_top cascode_p VSS rhigh w=1u l=175u
xcascode_p_sink cascode_p iota VSS VSS sg13_hv_nmos w=4u l=4u

* nmos cascode bias
xcascode_n_source cascode_n bias_p cascode_n_source_leg VDD sg13_hv_pmos w=4u l=4u
xcascode_n_source_leg cascode_n_source_leg VDD VSS rppd w=0.5u l=1000u
xcascode_n_drop cascode_n cascode_n_bottom VSS rhigh w=1u l=140u
xcascode_n_diode cascode_n_bottom cascode_n_bottom cascode_n_leg VSS sg13_hv_nmos w=24u l=3u
xcascode_n_leg cascode_n_leg VSS VSS rppd w=0.5u l=250u

* cascodes
xcasp_plus mirror cascode_p dp VDD sg13_hv_pmos w=8u l=3u
xcasp_minus vg cascode_p dn VDD sg13_hv_pmos w=8u l=3u
xcasn_plus mirror cascode_n mirror_plus VSS sg13_hv_nmos w=24u l=3u
xcasn_minus vg cascode_n mirror_minus VSS sg13_hv_nmos w=24u l=3u

* mirror load
* 36 mV legs only, since vg falls to 0.32 V at code 0, fast; they halve the
* mirror's offset share
xmirror_plus mirror_plus mirror mirror_leg_plus VSS sg13_hv_nmos w=32u l=4u
xmirror_minus mirror_minus mirror mirror_leg_minus VSS sg13_hv_nmos w=32u l=4u
xmirror_leg_plus mirror_leg_plus VSS VSS rppd w=0.5u l=250u
xmirror_leg_minus mirror_leg_minus VSS VSS rppd w=0.5u l=250u

* compensation
* series rppd zero near 1.7 MHz wins back the 8 degrees that the legs cost
xcomp comp VSS cap_cmim w=40u l=40u
xcomp_zero vg comp VSS rppd w=1u l=150u
xwire_vg vg VSS cparasitic c=50f

* leg and zero node wire loads
* needed, or a mismatch sample stops with timestep too small as READY sets
xwire_bias_p_leg bias_p_leg VSS cparasitic c=5f
xwire_fold_plus1 fold_plus1 VSS cparasitic c=5f
xwire_fold_plus2 fold_plus2 VSS cparasitic c=5f
xwire_fold_minus1 fold_minus1 VSS cparasitic c=5f
xwire_fold_minus2 fold_minus2 VSS cparasitic c=5f
xwire_cascode_p_leg cascode_p_leg VSS cparasitic c=5f
xwire_cascode_n_source_leg cascode_n_source_leg VSS cparasitic c=5f
xwire_cascode_n_leg cascode_n_leg VSS cparasitic c=5f
xwire_mirror_leg_plus mirror_leg_plus VSS cparasitic c=5f
xwire_mirror_leg_minus mirror_leg_minus VSS cparasitic c=5f
xwire_comp comp VSS cparasitic c=5f

* power-down clamps
xpd_iota iota pd VSS VSS sg13_hv_nmos w=1u l=0.5u
xpd_cascode_n cascode_n pd VSS VSS sg13_hv_nmos w=1u l=0.5u
xpd_mirror mirror pd VSS VSS sg13_hv_nmos w=1u l=0.5u
* tail held at VDD like the pair's gates, so it reaches its working point
* within a few hundred ns of wake-up instead of a microsecond from VSS
xpd_tail tail pdb VDD VDD sg13_hv_pmos w=1u l=0.5u
xpd_bias_p bias_p pdb VDD VDD sg13_hv_pmos w=1u l=0.5u
xpd_cascode_p cascode_p pdb VDD VDD sg13_hv_pmos w=1u l=0.5u

.ends steer_ota
