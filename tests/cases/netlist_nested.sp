* Nested netlist for the device walk

.subckt inner a b vss
XM1 a g b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XV1 g a vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=3
XC1 a g sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends inner

.subckt outer p n vdd vss
Xleft p mid vss inner
Xright mid n vss inner
XMp n p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comment
.ends outer
