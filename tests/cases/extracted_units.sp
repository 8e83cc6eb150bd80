* core, written by hand in the form that Magic extracts
.subckt core tank gate well vss
X0 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X1 gate well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X2 tank gate sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X3 gate well vss sky130_fd_pr__cap_var_lvt w=2
+ l=0.18
X4 vss well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=2
X5 vss well vss sky130_fd_pr__cap_var_lvt w=2 l=0.18
X6 gate well vss sky130_fd_pr__cap_var_lvt w=4 l=0.18
X7 tank gate src src sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=3.1 ps=20.62 w=10 l=0.15
X8 src gate tank src sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X9 tank gate src src sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=5 l=0.15
C0 gate vss 7.9e-15
.ends core
