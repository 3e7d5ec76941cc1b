.subckt steer_ctrl VDD VSS pd por bg hok iok timer_done READY
xbg_bar_n bg_bar hok VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xbg_bar_p bg_bar hok VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xhok_bar_n hok_bar headroom VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xhok_bar_p hok_bar headroom VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xhok_n hok hok_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xhok_p hok hok_bar VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xiok_bar_n iok_bar iok VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xiok_bar_p iok_bar iok VDD VDD sg13_hv_pmos w=1.5u l=0.4u
xq_n1 ready_q pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n2 ready_q por VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n3 ready_q ready_qb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n4 ready_q hok_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n5 VSS bg_bar ready_q VSS
+ sg13_hv_nmos w=0.6u l=0.45u
xq_n6 ready_q iok_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xqb_n1 ready_qb timer_done VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends steer_ctrl
