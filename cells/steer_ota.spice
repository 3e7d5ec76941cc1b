* steer_ota

.subckt steer_ota VDD VSS pd pdb iota boost dp dn sp sn vg

* bias from the ptat current
xbias_n1 iota iota VSS VSS sg13_hv_nmos w=4u l=4u
xbias_n2 iota iota VSS VSS sg13_hv_nmos w=4u l=4u
xbias_sink bias_p iota VSS VSS sg13_hv_nmos w=4u l=4u
xbias_p bias_p bias_p VDD VDD sg13_hv_pmos w=4u l=4u

* tail and degeneration
* The 80 kOhm rhigh legs hold Gm near 1/(Rs + 1/gm), so Gm follows the
* rhigh loads of the core. They are shorter than the pair's own 1/gm would
* need for a flat Gm, because the folding sources' and mirror's mismatch is
* referred to the input through Rs.
xtail1 tail iota VSS VSS sg13_hv_nmos w=4u l=4u
xtail2 tail iota VSS VSS sg13_hv_nmos w=4u l=4u
xdegen_plus1 sp degen_plus VSS rhigh w=1u l=30u
xdegen_plus2 degen_plus tail VSS rhigh w=1u l=30u
xdegen_minus1 sn degen_minus VSS rhigh w=1u l=30u
xdegen_minus2 degen_minus tail VSS rhigh w=1u l=30u
* at codes 0 and 1 the loop gain is about ten times lower than at code 16,
* so half of the degeneration is shorted there and the code-0 wake-up climbs
* faster; shorting all of it overshot by 13% at code 0, slow
xboost_plus sp boost degen_plus VSS sg13_hv_nmos w=4u l=0.5u
xboost_minus sn boost degen_minus VSS sg13_hv_nmos w=4u l=0.5u

* folding sources
xfold_plus1 dp bias_p VDD VDD sg13_hv_pmos w=4u l=4u
xfold_plus2 dp bias_p VDD VDD sg13_hv_pmos w=4u l=4u
xfold_minus1 dn bias_p VDD VDD sg13_hv_pmos w=4u l=4u
xfold_minus2 dn bias_p VDD VDD sg13_hv_pmos w=4u l=4u

* pmos cascode bias
xcascode_p_diode cascode_p_top cascode_p_top VDD VDD sg13_hv_pmos w=8u l=3u
xcascode_p_drop cascode_p_top cascode_p VSS rhigh w=1u l=175u
xcascode_p_sink cascode_p iota VSS VSS sg13_hv_nmos w=4u l=4u

* nmos cascode bias
xcascode_n_source cascode_n bias_p VDD VDD sg13_hv_pmos w=4u l=4u
xcascode_n_drop cascode_n cascode_n_bottom VSS rhigh w=1u l=140u
xcascode_n_diode cascode_n_bottom cascode_n_bottom VSS VSS sg13_hv_nmos w=24u l=3u

* cascodes
xcasp_plus mirror cascode_p dp VDD sg13_hv_pmos w=8u l=3u
xcasp_minus vg cascode_p dn VDD sg13_hv_pmos w=8u l=3u
xcasn_plus mirror cascode_n mirror_plus VSS sg13_hv_nmos w=24u l=3u
xcasn_minus vg cascode_n mirror_minus VSS sg13_hv_nmos w=24u l=3u

* mirror load
xmirror_plus mirror_plus mirror VSS VSS sg13_hv_nmos w=32u l=4u
xmirror_minus mirror_minus mirror VSS VSS sg13_hv_nmos w=32u l=4u

* compensation
* sized with Rs for a 60 degree margin at code 16, slow
xcomp vg VSS cap_cmim w=40u l=40u
xwire_vg vg VSS cparasitic c=50f

* power-down clamps
xpd_iota iota pd VSS VSS sg13_hv_nmos w=1u l=0.5u
xpd_cascode_n cascode_n pd VSS VSS sg13_hv_nmos w=1u l=0.5u
xpd_mirror mirror pd VSS VSS sg13_hv_nmos w=1u l=0.5u
* The tail is held at VDD in power-down, where the pair's gates also sit at
* VDD. At wake-up the tail then falls to its working point within a few
* hundred ns, where rising from VSS through the pair took over a microsecond.
xpd_tail tail pdb VDD VDD sg13_hv_pmos w=1u l=0.5u
xpd_bias_p bias_p pdb VDD VDD sg13_hv_pmos w=1u l=0.5u
xpd_cascode_p cascode_p pdb VDD VDD sg13_hv_pmos w=1u l=0.5u

.ends steer_ota
