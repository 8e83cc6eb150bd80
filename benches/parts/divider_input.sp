* Divider CML input

.subckt divider_input inp inn divp divn vdd vss

* AC coupling
XCp inp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
+ $ 0.2 pF, the followers' DC level of 0.7 to 1.2 V must not reach the CML pair
XCn inn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10
+ $ matched to XCp

* input bias near vdd/2 plus a Vgs margin
XRb1 vdd vbias vss sky130_fd_pr__res_high_po_0p35 l=40
+ $ 41 kohm upper leg
XRb2 vbias vss vss sky130_fd_pr__res_high_po_0p35 l=60
+ $ 61 kohm lower leg, 1.08 V at 1.8 V
XRgp gatep vbias vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ 21 kohm, corner 38 MHz with the coupling MIM
XRgn gaten vbias vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ matched to XRgp
XCb vbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
+ $ 0.8 pF decoupling of the bias divider

* CML pair and loads
XM1 divn gatep tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.6 ps=8.6
+ $ a divide-by-two latch input of this size
XM2 divp gaten tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.6 ps=8.6
+ $ matched to XM1
XRl1 vdd divn vss sky130_fd_pr__res_high_po_0p35 l=3.5
+ $ 3.6 kohm load, 0.36 V swing at 100 uA
XRl2 vdd divp vss sky130_fd_pr__res_high_po_0p35 l=3.5
+ $ matched to XRl1

* tail
XRt vdd tail_ref vss sky130_fd_pr__res_high_po_0p35 l=12
+ $ 12.6 kohm sets about 100 uA in the diode at 1.8 V
XMtr tail_ref tail_ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
+ $ tail reference diode
XMt tail tail_ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
+ $ 1:1 tail

.ends divider_input
