* core, written by hand in the form that Magic extracts
.subckt core tank source gate vss
X0 tank source sky130_fd_pr__cap_mim_m3_1 l=19.7 w=19.7
C0 tank source 1.5e-14
C1 source tank 2.5f
C2 gate tank
+ 300a
C3 vss tank 4e-15
.ends core
