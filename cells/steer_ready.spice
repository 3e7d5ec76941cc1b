.subckt steer_ready VDD VSS pd pdb irdy la lb icopy irep iok wok rok

* comparator bias
xbias irdy irdy VSS VSS sg13_hv_nmos w=8u l=4u ng=8
xbias_off irdy pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* replica compare at full current
* The replica drain is loaded by 95% of the copy, so it falls once the
* replica passes 95% and no mirror step sits between the two. The cascode
* keeps the large copy mirror's drain off the compare node.
xcopy_diode icopy icopy VDD VDD sg13_hv_pmos w=200u l=4u ng=40
xcopy_off icopy pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xcopy_wire icopy VSS cparasitic c=20f
xsource95 source95 icopy VDD VDD sg13_hv_pmos w=190u l=4u ng=38
xcascode95 irep icopy_cascode source95 VDD sg13_hv_pmos w=4u l=1u
xcascode95_bias icopy_cascode icopy_cascode VDD_cascode VDD sg13_hv_pmos w=1u l=4u
xcascode95_top VDD_cascode VDD_cascode VDD VDD sg13_hv_pmos w=4u l=1u
xcascode95_sink icopy_cascode irdy VSS VSS sg13_hv_nmos w=1u l=4u
xcascode95_off icopy_cascode pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xsource95_off source95 pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xreplica_off irep pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xreplica_wire irep VSS cparasitic c=10f
xsource95_wire source95 VSS cparasitic c=5f
xcascode95_wire icopy_cascode VSS cparasitic c=5f
xcascode95_top_wire VDD_cascode VSS cparasitic c=5f

* replica flag
* irep falls towards the replica cascode once the replica carries more than
* 95% of the copy; the long first inverter keeps its trip near mid-supply
xpass_n replica_pass irep VSS VSS sg13_hv_nmos w=0.6u l=2u
xpass_p replica_pass irep VDD VDD sg13_hv_pmos w=0.6u l=2u

* window comparators
* The input pairs are 4 fingers against 2, which offsets each trip by
* n VT ln 2, about 23 mV at 27 C, several times the settled OTA offset
* (about 1.3 mV sigma). So wide a window cannot see a 5% tail error at code 16,
* and the order there rests on the settle timer as well.
xupper_plus upper_mirror lb upper_tail VSS sg13_hv_nmos w=24u l=2u ng=4
xupper_minus upper_out la upper_tail VSS sg13_hv_nmos w=12u l=2u ng=2
xupper_tail upper_tail irdy VSS VSS sg13_hv_nmos w=1u l=4u
xupper_diode upper_mirror upper_mirror VDD VDD sg13_hv_pmos w=8u l=4u
xupper_load upper_out upper_mirror VDD VDD sg13_hv_pmos w=8u l=4u

xlower_plus lower_mirror la lower_tail VSS sg13_hv_nmos w=24u l=2u ng=4
xlower_minus lower_out lb lower_tail VSS sg13_hv_nmos w=12u l=2u ng=2
xlower_tail lower_tail irdy VSS VSS sg13_hv_nmos w=1u l=4u
xlower_diode lower_mirror lower_mirror VDD VDD sg13_hv_pmos w=8u l=4u
xlower_load lower_out lower_mirror VDD VDD sg13_hv_pmos w=8u l=4u

* load drop comparator
* its low output is the pass state, so the power-down clamp leaves iok false
* and a comparator still biasing up at wake-up cannot pass
xdrop_plus drop_mirror la drop_tail VSS sg13_hv_nmos w=24u l=2u ng=4
xdrop_minus drop_out VDD drop_tail VSS sg13_hv_nmos w=18u l=2u ng=3
xdrop_tail drop_tail irdy VSS VSS sg13_hv_nmos w=1u l=4u
xdrop_diode drop_mirror drop_mirror VDD VDD sg13_hv_pmos w=8u l=4u
xdrop_load drop_out drop_mirror VDD VDD sg13_hv_pmos w=8u l=4u

* input wire loads
xla_wire la VSS cparasitic c=10f
xlb_wire lb VSS cparasitic c=10f

* level shift to full swing
* the comparator outputs only fall to the tail node, about 1.3 V below the
* inputs, so a current-limited pmos stage restores the logic low
xupper_shift upper_fail upper_out VDD VDD sg13_hv_pmos w=1u l=1u
xupper_sink upper_fail irdy VSS VSS sg13_hv_nmos w=1u l=4u
xlower_shift lower_fail lower_out VDD VDD sg13_hv_pmos w=1u l=1u
xlower_sink lower_fail irdy VSS VSS sg13_hv_nmos w=1u l=4u
xdrop_shift drop_pass drop_out VDD VDD sg13_hv_pmos w=1u l=1u
xdrop_sink drop_pass irdy VSS VSS sg13_hv_nmos w=1u l=4u

* power-down clamps
xupper_out_off upper_out pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xlower_out_off lower_out pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xdrop_out_off drop_out pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xupper_fail_off upper_fail pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xlower_fail_off lower_fail pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xdrop_pass_off drop_pass pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* rok driver
xrok_bar_n rok_bar replica_pass VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xrok_bar_p rok_bar replica_pass VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xrok_n rok rok_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xrok_p rok rok_bar VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* wok nor
xwok_n1 wok upper_fail VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xwok_n2 wok lower_fail VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xwok_n3 wok pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xwok_p1 wok_p1 upper_fail VDD VDD sg13_hv_pmos w=3u l=0.4u
xwok_p2 wok_p2 lower_fail wok_p1 VDD sg13_hv_pmos w=3u l=0.4u
xwok_p3 wok pd wok_p2 VDD sg13_hv_pmos w=3u l=0.4u

* iok inverter
xdrop_fail_n drop_fail drop_pass VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xdrop_fail_p drop_fail drop_pass VDD VDD sg13_hv_pmos w=1.2u l=0.4u
* drop_fail is high in power-down, so iok needs no pd input
xiok_n1 iok drop_fail VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xiok_p1 iok drop_fail VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* output wire loads
xrok_wire rok VSS cparasitic c=10f
xwok_wire wok VSS cparasitic c=10f
xiok_wire iok VSS cparasitic c=10f

* internal wire loads
* a few fF on each compare and logic node; without them a flag switches in
* zero time and the transient step collapses as the loop settles
xupper_out_wire upper_out VSS cparasitic c=5f
xlower_out_wire lower_out VSS cparasitic c=5f
xdrop_out_wire drop_out VSS cparasitic c=5f
xupper_fail_wire upper_fail VSS cparasitic c=5f
xlower_fail_wire lower_fail VSS cparasitic c=5f
xdrop_pass_wire drop_pass VSS cparasitic c=5f
xdrop_fail_wire drop_fail VSS cparasitic c=5f
xrok_bar_wire rok_bar VSS cparasitic c=5f
xreplica_pass_wire replica_pass VSS cparasitic c=5f

.ends steer_ready
