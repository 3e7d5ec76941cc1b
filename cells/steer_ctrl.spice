.subckt steer_ctrl VDD VSS PD_PIN CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] bg iok wok rok
+ pd pdb c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 boost READY t0

* power-down buffer
* the input port is not called PD because ngspice folds case and would merge
* it with pd
xpd1_n pd_stage1 PD_PIN VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xpd1_p pd_stage1 PD_PIN VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xpd2_n pd_stage2 pd_stage1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpd2_p pd_stage2 pd_stage1 VDD VDD sg13_hv_pmos w=5u l=0.4u
xpd3_n pd_stage3 pd_stage2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpd3_p pd_stage3 pd_stage2 VDD VDD sg13_hv_pmos w=5u l=0.4u
xpdb_n pdb pd_stage2 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpdb_p pdb pd_stage2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=4
xpd_n pd pd_stage3 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpd_p pd pd_stage3 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=4
* power-down wire loads
xpd_wire pd VSS cparasitic c=150f
xpdb_wire pdb VSS cparasitic c=150f

* code buffers
xcode4_n code4_bar CODE[4] VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xcode4_p code4_bar CODE[4] VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xc4_n c4 code4_bar VSS VSS sg13_hv_nmos w=2u l=0.45u
xc4_p c4 code4_bar VDD VDD sg13_hv_pmos w=5u l=0.4u
xcb4_n cb4 c4 VSS VSS sg13_hv_nmos w=2u l=0.45u
xcb4_p cb4 c4 VDD VDD sg13_hv_pmos w=5u l=0.4u

xcode3_n code3_bar CODE[3] VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xcode3_p code3_bar CODE[3] VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xc3_n c3 code3_bar VSS VSS sg13_hv_nmos w=2u l=0.45u
xc3_p c3 code3_bar VDD VDD sg13_hv_pmos w=5u l=0.4u
xcb3_n cb3 c3 VSS VSS sg13_hv_nmos w=2u l=0.45u
xcb3_p cb3 c3 VDD VDD sg13_hv_pmos w=5u l=0.4u

xcode2_n code2_bar CODE[2] VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xcode2_p code2_bar CODE[2] VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xc2_n c2 code2_bar VSS VSS sg13_hv_nmos w=2u l=0.45u
xc2_p c2 code2_bar VDD VDD sg13_hv_pmos w=5u l=0.4u
xcb2_n cb2 c2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xcb2_p cb2 c2 VDD VDD sg13_hv_pmos w=5u l=0.4u

xcode1_n code1_bar CODE[1] VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xcode1_p code1_bar CODE[1] VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xc1_n c1 code1_bar VSS VSS sg13_hv_nmos w=2u l=0.45u
xc1_p c1 code1_bar VDD VDD sg13_hv_pmos w=5u l=0.4u
xcb1_n cb1 c1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xcb1_p cb1 c1 VDD VDD sg13_hv_pmos w=5u l=0.4u

xcode0_n code0_bar CODE[0] VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xcode0_p code0_bar CODE[0] VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xc0_n c0 code0_bar VSS VSS sg13_hv_nmos w=2u l=0.45u
xc0_p c0 code0_bar VDD VDD sg13_hv_pmos w=5u l=0.4u
xcb0_n cb0 c0 VSS VSS sg13_hv_nmos w=2u l=0.45u
xcb0_p cb0 c0 VDD VDD sg13_hv_pmos w=5u l=0.4u

* code wire loads
xc4_wire c4 VSS cparasitic c=60f
xc3_wire c3 VSS cparasitic c=60f
xc2_wire c2 VSS cparasitic c=60f
xc1_wire c1 VSS cparasitic c=60f
xc0_wire c0 VSS cparasitic c=60f
xcb4_wire cb4 VSS cparasitic c=60f
xcb3_wire cb3 VSS cparasitic c=60f
xcb2_wire cb2 VSS cparasitic c=60f
xcb1_wire cb1 VSS cparasitic c=60f
xcb0_wire cb0 VSS cparasitic c=60f

* supply headroom
* every flag holds at scaled-down currents on a slow ramp, so the sensor
* waits until VDD stands a pmos threshold above the ladder top
xheadroom_sense headroom t0 VDD VDD sg13_hv_pmos w=1u l=4u
xheadroom_sink1 headroom pdb headroom_mid VSS sg13_hv_nmos w=0.3u l=100u
xheadroom_sink2 headroom_mid pdb VSS VSS sg13_hv_nmos w=0.3u l=100u
xhok_bar_n hok_bar headroom VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xhok_bar_p hok_bar headroom VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xhok_n hok hok_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xhok_p hok hok_bar VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* all flags and pdb
xgood_p1 good_n bg VDD VDD sg13_hv_pmos w=1u l=0.4u
xgood_p2 good_n iok VDD VDD sg13_hv_pmos w=1u l=0.4u
xgood_p3 good_n wok VDD VDD sg13_hv_pmos w=1u l=0.4u
xgood_p4 good_n rok VDD VDD sg13_hv_pmos w=1u l=0.4u
xgood_p5 good_n pdb VDD VDD sg13_hv_pmos w=1u l=0.4u
xgood_p6 good_n hok VDD VDD sg13_hv_pmos w=1u l=0.4u
xgood_n1 good_n bg good_s1 VSS sg13_hv_nmos w=2u l=0.45u
xgood_n2 good_s1 iok good_s2 VSS sg13_hv_nmos w=2u l=0.45u
xgood_n3 good_s2 wok good_s3 VSS sg13_hv_nmos w=2u l=0.45u
xgood_n4 good_s3 rok good_s4 VSS sg13_hv_nmos w=2u l=0.45u
xgood_n5 good_s4 pdb good_s5 VSS sg13_hv_nmos w=2u l=0.45u
xgood_n6 good_s5 hok VSS VSS sg13_hv_nmos w=2u l=0.45u

* settle timer
* about 1.5 us to half supply. The resistor is rppd because rhigh moves by a
* factor of two over corners.
xtimer_charge timer_top good_n VDD VDD sg13_hv_pmos w=1u l=0.4u
xtimer_r1 timer_top timer_mid VSS rppd w=0.5u l=85u b=9
xtimer_r2 timer_mid timer_low VSS rppd w=0.5u l=85u b=9
* below code 8 no window resolves 5% of the load drop, so the timer runs
* about three times longer there and READY order rests on it
xtimer_r3 timer_low timer VSS rppd w=0.5u l=140u b=24
xtimer_bypass timer_low code_high timer VSS sg13_hv_nmos w=2u l=0.45u
xcode_high_p1 code_high cb4 VDD VDD sg13_hv_pmos w=1u l=0.4u
xcode_high_p2 code_high cb3 VDD VDD sg13_hv_pmos w=1u l=0.4u
xcode_high_n1 code_high cb4 code_high_s VSS sg13_hv_nmos w=1u l=0.45u
xcode_high_n2 code_high_s cb3 VSS VSS sg13_hv_nmos w=1u l=0.45u

* ota boost at codes 0 and 1
xcode_above1_p1 code_above1 cb4 VDD VDD sg13_hv_pmos w=1u l=0.4u
xcode_above1_p2 code_above1 cb3 VDD VDD sg13_hv_pmos w=1u l=0.4u
xcode_above1_p3 code_above1 cb2 VDD VDD sg13_hv_pmos w=1u l=0.4u
xcode_above1_p4 code_above1 cb1 VDD VDD sg13_hv_pmos w=1u l=0.4u
xcode_above1_n1 code_above1 cb4 code_above1_s1 VSS sg13_hv_nmos w=2u l=0.45u
xcode_above1_n2 code_above1_s1 cb3 code_above1_s2 VSS sg13_hv_nmos w=2u l=0.45u
xcode_above1_n3 code_above1_s2 cb2 code_above1_s3 VSS sg13_hv_nmos w=2u l=0.45u
xcode_above1_n4 code_above1_s3 cb1 VSS VSS sg13_hv_nmos w=2u l=0.45u
xboost_n boost code_above1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xboost_p boost code_above1 VDD VDD sg13_hv_pmos w=2.5u l=0.4u
xcode_above1_wire code_above1 VSS cparasitic c=5f
xboost_wire boost VSS cparasitic c=20f
xcode_high_wire code_high VSS cparasitic c=5f
xtimer_low_wire timer_low VSS cparasitic c=5f
xtimer_clear timer good_n VSS VSS sg13_hv_nmos w=1u l=0.45u
xtimer_cap timer VSS cap_cmim w=40u l=40u
xtimer1_n timer_bar timer VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xtimer1_p timer_bar timer VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xtimer2_n timer_done timer_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xtimer2_p timer_done timer_bar VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* power-on reset
* the long pmos stays off until VDD passes its threshold and then lags the
* ramp, so por is held high until VDD is well above the latch's threshold
xpor_charge por_sense VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
xpor_cap por_sense VSS cap_cmim w=15u l=15u
xpor_n por por_sense VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xpor_p por por_sense VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* bias-good complement
xbg_bar_n bg_bar bg VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xbg_bar_p bg_bar bg VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* load-drop complement
xiok_bar_n iok_bar iok VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xiok_bar_p iok_bar iok VDD VDD sg13_hv_pmos w=1.5u l=0.4u

* ready latch, reset dominant
* the supply flags clear it like pd, so READY sets again only through the
* whole wake-up; the load-drop flag covers a 1.5 V dip at fast, which the
* headroom sensor reads as good for about 0.7 us
xq_n1 ready_q pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n2 ready_q por VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n3 ready_q ready_qb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n4 ready_q hok_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n5 ready_q bg_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n6 ready_q iok_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_p1 ready_q_p1 pd VDD VDD sg13_hv_pmos w=3u l=0.4u
xq_p2 ready_q_p2 por ready_q_p1 VDD sg13_hv_pmos w=3u l=0.4u
xq_p4 ready_q_p4 hok_bar ready_q_p2 VDD sg13_hv_pmos w=3u l=0.4u
xq_p5 ready_q_p5 bg_bar ready_q_p4 VDD sg13_hv_pmos w=3u l=0.4u
xq_p6 ready_q_p6 iok_bar ready_q_p5 VDD sg13_hv_pmos w=3u l=0.4u
xq_p3 ready_q ready_qb ready_q_p6 VDD sg13_hv_pmos w=3u l=0.4u
xqb_n1 ready_qb timer_done VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xqb_n2 ready_qb ready_q VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xqb_p1 ready_qb_p1 timer_done VDD VDD sg13_hv_pmos w=2u l=0.4u
xqb_p2 ready_qb ready_q ready_qb_p1 VDD sg13_hv_pmos w=2u l=0.4u

* READY driver
xready1_n ready_bar ready_q VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xready1_p ready_bar ready_q VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xready2_n READY ready_bar VSS VSS sg13_hv_nmos w=2u l=0.45u
xready2_p READY ready_bar VDD VDD sg13_hv_pmos w=5u l=0.4u
xready_wire READY VSS cparasitic c=30f

* internal wire loads
* a few fF on each node of the timer, reset and latch; without them the latch
* regenerates with no capacitance and the transient step collapses as it sets
xgood_n_wire good_n VSS cparasitic c=5f
xtimer_bar_wire timer_bar VSS cparasitic c=5f
xtimer_done_wire timer_done VSS cparasitic c=5f
xpor_wire por VSS cparasitic c=5f
xready_q_wire ready_q VSS cparasitic c=5f
xready_q_p4_wire ready_q_p4 VSS cparasitic c=5f
xready_q_p5_wire ready_q_p5 VSS cparasitic c=5f
xbg_bar_wire bg_bar VSS cparasitic c=5f
xiok_bar_wire iok_bar VSS cparasitic c=5f
xready_q_p6_wire ready_q_p6 VSS cparasitic c=5f
xready_qb_wire ready_qb VSS cparasitic c=5f
xready_bar_wire ready_bar VSS cparasitic c=5f
xpd_stage1_wire pd_stage1 VSS cparasitic c=5f
xpd_stage2_wire pd_stage2 VSS cparasitic c=5f
xpd_stage3_wire pd_stage3 VSS cparasitic c=5f
xgood_s1_wire good_s1 VSS cparasitic c=5f
xgood_s2_wire good_s2 VSS cparasitic c=5f
xgood_s3_wire good_s3 VSS cparasitic c=5f
xgood_s4_wire good_s4 VSS cparasitic c=5f
xgood_s5_wire good_s5 VSS cparasitic c=5f
xheadroom_wire headroom VSS cparasitic c=5f
xheadroom_mid_wire headroom_mid VSS cparasitic c=5f
xhok_bar_wire hok_bar VSS cparasitic c=5f
xhok_wire hok VSS cparasitic c=5f

.ends steer_ctrl
