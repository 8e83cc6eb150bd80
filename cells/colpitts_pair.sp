* Colpitts pair

.subckt colpitts_pair tankp tankn srcp srcn vdd vss

* pair in isolated p-wells, body to source
XMp tankp gatep srcp srcp sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=40 ad=58 as=64 pd=12 ps=32
+ $ gm/ID 16.8 at 1.25 mA gives 21 mS at tt and 19 mS at ff, minimum L for fT
XMn tankn gaten srcn srcn sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=40 ad=58 as=64 pd=12 ps=32
+ $ matched to XMp

* capacitive divider
XC1p tankp srcp sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
+ $ 0.86 pF, with the drawn core's 0.13 pF from tank to source in parallel it centres code 8 and 0.8 V
XC1n tankn srcn sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7
+ $ matched to XC1p
XC2p srcp vss sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9 m=4
+ $ 1.33 pF in four MIMs, n = C1/(C1+C2) near 0.4 with the drawn core's wiring keeps the source swing inside the tail headroom
XC2n srcn vss sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9 m=4
+ $ matched to XC2p

* cross-coupled gates
XCcp gatep tankn sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
+ $ 0.67 pF, with the drawn core's 37 fF from tank to far gate keeps the differential loop gain above 2.2 at ff, where 0.3 pF gave 1.6
XCcn gaten tankp sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
+ $ matched to XCcp
XRgp gatep vdd vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ 21 kohm to vdd, corner near 7 MHz with the coupling MIM and Cgs
XRgn gaten vdd vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ matched to XRgp

.ends colpitts_pair
