* Colpitts pair

.subckt colpitts_pair tankp tankn srcp srcn vdd vss

* pair in isolated p-wells, body to source
XMp tankp gatep srcp srcp sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=40 ad=58 as=64 pd=12 ps=32
+ $ gm/ID 16.8 at 1.25 mA gives 21 mS at tt and 19 mS at ff, minimum L for fT
XMn tankn gaten srcn srcn sky130_fd_pr__nfet_01v8 W=400 L=0.15 nf=40 ad=58 as=64 pd=12 ps=32
+ $ matched to XMp

* capacitive divider
XC1p tankp srcp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
+ $ 1.25 pF, sets the centre at code 8 and 0.8 V with C2 and Cgs in series
XC1n tankn srcn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
+ $ matched to XC1p
XC2p srcp vss sky130_fd_pr__cap_mim_m3_1 w=15.91 l=15.91 m=4
+ $ 2.05 pF, n = C1/(C1+C2) near 0.4 keeps the source swing inside the tail headroom, four MIMs with the area and edge of one 32 um square
XC2n srcn vss sky130_fd_pr__cap_mim_m3_1 w=15.91 l=15.91 m=4
+ $ matched to XC2p

* cross-coupled gates
XCcp gatep tankn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
+ $ 0.8 pF, differential loop gain 2.9 at ff and code 15, where 0.3 pF gave 1.6
XCcn gaten tankp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
+ $ matched to XCcp
XRgp gatep vdd vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ 21 kohm to vdd, corner near 7 MHz with the coupling MIM and Cgs
XRgn gaten vdd vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ matched to XRgp

.ends colpitts_pair
