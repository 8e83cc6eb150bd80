* core, extracted by Magic
.subckt core tank gate well vss
X0 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X1 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X2 tank gate sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X3 gate well vss sky130_fd_pr__cap_var_lvt w=2
+ l=0.18
X4 vss well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=2
X5 vss well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X6 gate well vss sky130_fd_pr__cap_var_lvt w=4 l=0.18
C0 gate vss 7.9e-15
.ends core
