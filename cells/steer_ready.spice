.subckt steer_ready VDD VSS pd pdb irdy la lb icopy irep iok wok rok

* comparator bias
xbias irdy irdy VSS VSS sg13_hv_nmos w=8u l=4u ng=8
xbias_off irdy pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* copy and replica sources
xcopy_diode icopy icopy VDD VDD sg13_hv_pmos w=100u l=4u ng=100
xreplica_diode irep irep VDD VDD sg13_hv_pmos w=100u l=4u ng=100
xcopy_off icopy pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xreplica_off irep pdb VDD VDD sg13_hv_pmos w=0.6u l=0.4u
xcopy_wire icopy VSS cparasitic c=20f
xreplica_wire irep VSS cparasitic c=20f

* replica turned around at one fifth
* the replica takes the slow path, so a lagging turnaround at wake-up reads
* as a short replica and never as a false pass
xreplica_mirror turn irep VDD VDD sg13_hv_pmos w=20u l=4u ng=20
xturn turn turn VSS VSS sg13_hv_nmos w=10u l=4u ng=20
xturn_off turn pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* 95 and 105 percent compare
xlow_source short_low icopy VDD VDD sg13_hv_pmos w=19u l=4u ng=19
xlow_sink short_low turn VSS VSS sg13_hv_nmos w=10u l=4u ng=20
xhigh_source short_high icopy VDD VDD sg13_hv_pmos w=21u l=4u ng=21
xhigh_sink short_high turn VSS VSS sg13_hv_nmos w=10u l=4u ng=20
* clamps hold a short compare node about one pmos threshold above v(turn),
* which cuts the swing to the trip to a third
xlow_clamp VSS turn short_low short_low sg13_hv_pmos w=1u l=1u
xhigh_clamp VSS turn short_high short_high sg13_hv_pmos w=1u l=1u
xlow_off short_low pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xhigh_off short_high pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* current flags
* one turnaround finger loaded by one copy finger runs at the diode's own
* density, so each compare node trips near v(turn) and every mirror sees
* the drain voltage of its diode at the trip
xlow_detect above_low short_low VSS VSS sg13_hv_nmos w=0.5u l=4u
xlow_detect_load above_low icopy VDD VDD sg13_hv_pmos w=1u l=4u
xhigh_detect above_high short_high VSS VSS sg13_hv_nmos w=0.5u l=4u
xhigh_detect_load above_high icopy VDD VDD sg13_hv_pmos w=1u l=4u
xabove_low_off above_low pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xabove_high_off above_high pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xbelow_low_n below_low above_low VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xbelow_low_p below_low above_low VDD VDD sg13_hv_pmos w=1.2u l=0.4u

* window comparators
* the input pairs are 4 fingers against 3, which offsets each trip by about
* n VT ln(4/3), so the window is about 10 mV a side without a reference
xupper_plus upper_mirror lb upper_tail VSS sg13_hv_nmos w=6u l=1u ng=4
xupper_minus upper_out la upper_tail VSS sg13_hv_nmos w=4.5u l=1u ng=3
xupper_tail upper_tail irdy VSS VSS sg13_hv_nmos w=1u l=4u
xupper_diode upper_mirror upper_mirror VDD VDD sg13_hv_pmos w=2u l=2u
xupper_load upper_out upper_mirror VDD VDD sg13_hv_pmos w=2u l=2u

xlower_plus lower_mirror la lower_tail VSS sg13_hv_nmos w=6u l=1u ng=4
xlower_minus lower_out lb lower_tail VSS sg13_hv_nmos w=4.5u l=1u ng=3
xlower_tail lower_tail irdy VSS VSS sg13_hv_nmos w=1u l=4u
xlower_diode lower_mirror lower_mirror VDD VDD sg13_hv_pmos w=2u l=2u
xlower_load lower_out lower_mirror VDD VDD sg13_hv_pmos w=2u l=2u

* load drop comparator
* its low output is the pass state, so the power-down clamp leaves iok false
* and a comparator still biasing up at wake-up cannot pass
xdrop_plus drop_mirror la drop_tail VSS sg13_hv_nmos w=6u l=1u ng=4
xdrop_minus drop_out VDD drop_tail VSS sg13_hv_nmos w=4.5u l=1u ng=3
xdrop_tail drop_tail irdy VSS VSS sg13_hv_nmos w=1u l=4u
xdrop_diode drop_mirror drop_mirror VDD VDD sg13_hv_pmos w=1u l=1u
xdrop_load drop_out drop_mirror VDD VDD sg13_hv_pmos w=1u l=1u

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

* rok nor
* no pd input: the clamps already hold below_low high in power-down, and a
* third series pmos would leave its stack node set only by leakage
xrok_n1 rok below_low VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xrok_n2 rok above_high VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xrok_p1 rok_p1 below_low VDD VDD sg13_hv_pmos w=2u l=0.4u
xrok_p2 rok above_high rok_p1 VDD sg13_hv_pmos w=2u l=0.4u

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
xabove_high_wire above_high VSS cparasitic c=5f
xabove_low_wire above_low VSS cparasitic c=5f
xbelow_low_wire below_low VSS cparasitic c=5f
xshort_high_wire short_high VSS cparasitic c=5f
xshort_low_wire short_low VSS cparasitic c=5f
xupper_out_wire upper_out VSS cparasitic c=5f
xlower_out_wire lower_out VSS cparasitic c=5f
xdrop_out_wire drop_out VSS cparasitic c=5f
xupper_fail_wire upper_fail VSS cparasitic c=5f
xlower_fail_wire lower_fail VSS cparasitic c=5f
xdrop_pass_wire drop_pass VSS cparasitic c=5f
xdrop_fail_wire drop_fail VSS cparasitic c=5f

.ends steer_ready
