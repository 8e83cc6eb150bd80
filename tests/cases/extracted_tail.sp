* tail, written by hand in the form that Magic extracts
.subckt tail srcp vtail_ref vtail_gate vcas vdd vss
X0 sinkp vtail_gate vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X1 vss vtail_gate sinkp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X2 sinkp vtail_gate vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=165.88 ps=1.22694k w=4 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X5 sinkp vcas srcp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X6 srcp vcas sinkp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29
+ ps=2.29 w=2 l=0.5
X7 dref vtail_ref vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X8 sinkp vdd sky130_fd_pr__cap_mim_m3_1 l=27 w=27
C0 vtail_gate vss 2.1f
.ends tail
