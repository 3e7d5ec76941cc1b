.subckt steer_ready VDD VSS pd
xq_n1 ready_q pd VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends steer_ready
