* steer_input

.subckt steer_input VDD VSS IREF hold pdb vcn vg vgo vgr taila

* reference diode
* The diode cascode takes its gate from the pin and the diode its gate from
* below the series resistor, so the diode drain sits near the copy's drain
* without any bias that power-down removes.
* 231 um (about 120 kOhm) lifts the diode drain to within 40 mV of the copy's,
* whose drain follows the sink drains near 0.5 V
xreference_drop IREF diode_gate VSS rppd w=0.5u l=231u
xdiode_cascode diode_gate IREF diode_drain VSS sg13_hv_nmos w=80u l=1u ng=8
xdiode1 diode_drain diode_gate VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xdiode2 diode_drain diode_gate VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xdiode3 diode_drain diode_gate VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xdiode4 diode_drain diode_gate VSS VSS sg13_hv_nmos w=24u l=3u ng=4

* copy into the pair A tail
xcopy1 copy_drain diode_gate VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy2 copy_drain diode_gate VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy3 copy_drain diode_gate VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy4 copy_drain diode_gate VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xcopy_cascode taila vcn copy_drain VSS sg13_hv_nmos w=80u l=1u ng=8

* gate line pre-charge
* lines held 80 mV below the code-0 gate voltage until vcn is within 10%,
* so every code approaches from below; the level uses pin current only
xpre_switch diode_gate hold pre_top VSS sg13_hv_nmos w=1u l=1u
xpre_drop pre_top pre VSS rhigh w=0.5u l=960u
xpre_diode1 pre pre VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xpre_diode2 pre pre VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xpre_diode3 pre pre VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xpre_diode4 pre pre VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xpre_diode5 pre pre VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xpre_diode6 pre pre VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xpre_diode7 pre pre VSS VSS sg13_hv_nmos w=24u l=3u ng=4
xpre_diode8 pre pre VSS VSS sg13_hv_nmos w=24u l=3u ng=4
* the cap takes the charge that the sink drains couple in as the cascodes rise
xpre_cap pre VSS cap_cmim w=30u l=30u
xprecharge_vg vg hold pre VSS sg13_hv_nmos w=1u l=1u
xprecharge_vgo vgo hold pre VSS sg13_hv_nmos w=1u l=1u
xprecharge_vgr vgr hold pre VSS sg13_hv_nmos w=1u l=1u

xwire_gate diode_gate VSS cparasitic c=50f
xwire_pre_top pre_top VSS cparasitic c=5f

.ends steer_input
