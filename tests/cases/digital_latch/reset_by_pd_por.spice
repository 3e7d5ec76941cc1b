.subckt steer_ctrl VDD VSS pd por timer_done READY
xq_n1 ready_q pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n2 ready_q por VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_n3 ready_q ready_qb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xq_p1 ready_q pd VDD VDD sg13_hv_pmos w=3u l=0.4u
xqb_n1 ready_qb timer_done VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xqb_n2 ready_qb ready_q VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends steer_ctrl
