* Varactor and capacitor bank

.subckt varactor_bank tankp tankn vtune vvar vraw bank0 bank1 bank2 bank3 wellp welln vss

* Each side has two varactor halves of equal size biased at vvar less vtune.
* Half A takes the tank on its gate and half B on its well, so a supply step
* that moves both tanks raises one half's capacitance and lowers the other's.

* half A, tankp
XCap tankp gatep sky130_fd_pr__cap_mim_m3_1 w=22 l=22
+ $ 0.97 pF, about 1.4 times the varactor's largest value so most of the swing reaches it
XVap gatep vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170
+ $ 0.27 to 0.68 pF in 170 units of 2 um by 0.18 um, short enough to keep Q above 17 in the transition
XRap gatep vvar vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ 21 kohm, corner near 5 MHz with the MIM and varactor

* half B, tankp
XCbp tankp wellp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
+ $ matched to XCap
XVbp vvar wellp vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170
+ $ matched to XVap, well on the tank side
XRbp wellp vtune vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ matched to XRap

* half A, tankn
XCan tankn gaten sky130_fd_pr__cap_mim_m3_1 w=22 l=22
+ $ matched to XCap
XVan gaten vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170
+ $ matched to XVap
XRan gaten vvar vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ matched to XRap

* half B, tankn
XCbn tankn welln sky130_fd_pr__cap_mim_m3_1 w=22 l=22
+ $ matched to XCap
XVbn vvar welln vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=170
+ $ matched to XVap
XRbn welln vtune vss sky130_fd_pr__res_high_po_0p35 l=20
+ $ matched to XRap

* vvar decoupling
* Hold vvar at the varactors, because the half-B gates on it carry the tanks'
* common-mode ripple into the line and the bias filter is too weak at 16 MHz.
XCvvar1 vvar vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
+ $ 5 pF, with XCvvar2 makes vvar 1 kohm to vss at 16 MHz
XCvvar2 vvar vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
+ $ matched to XCvvar1

* Each bank bit is a MIM pair with an NMOS switch between the MIMs. Both switch
* terminals return through 51 kohm to the bit's complement, which the bit's
* inverter takes from vraw, so an off switch's terminals sit near 1 V with its
* gate at vss and an on switch's terminals sit at vss. A return to vdd would put
* the tank swing on top of vdd across an off switch's gate.

* bit 0
XM0i bank0_b bank0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
+ $ static inverter, minimum size
XM0ip bank0_b bank0 vraw vraw sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
+ $ static inverter from vraw, in its own n-well
XC0p tankp bit0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
+ $ 50 fF, LSB of about 14 MHz at tt
XC0n tankn bit0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
+ $ matched to XC0p
XM0 bit0p bank0 bit0n vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
+ $ 10 um per LSB, 63 ohm on for a switched branch Q near 60 at tt
XR0p bit0p bank0_b vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ 51 kohm return, well above the MIM reactance
XR0n bit0n bank0_b vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ matched to XR0p

* bit 1
XM1i bank1_b bank1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
+ $ static inverter, minimum size
XM1ip bank1_b bank1 vraw vraw sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
+ $ static inverter from vraw, in its own n-well
XC1p tankp bit1p sky130_fd_pr__cap_mim_m3_1 w=10 l=5
+ $ twice the LSB
XC1n tankn bit1n sky130_fd_pr__cap_mim_m3_1 w=10 l=5
+ $ matched to XC1p
XM1 bit1p bank1 bit1n vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
+ $ twice the LSB switch
XR1p bit1p bank1_b vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ 51 kohm return
XR1n bit1n bank1_b vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ matched to XR1p

* bit 2
XM2i bank2_b bank2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
+ $ static inverter, minimum size
XM2ip bank2_b bank2 vraw vraw sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
+ $ static inverter from vraw, in its own n-well
XC2p tankp bit2p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
+ $ four times the LSB
XC2n tankn bit2n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
+ $ matched to XC2p
XM2 bit2p bank2 bit2n vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
+ $ four times the LSB switch
XR2p bit2p bank2_b vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ 51 kohm return
XR2n bit2n bank2_b vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ matched to XR2p

* bit 3
XM3i bank3_b bank3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
+ $ static inverter, minimum size
XM3ip bank3_b bank3 vraw vraw sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
+ $ static inverter from vraw, in its own n-well
XC3p tankp bit3p sky130_fd_pr__cap_mim_m3_1 w=20 l=10
+ $ eight times the LSB
XC3n tankn bit3n sky130_fd_pr__cap_mim_m3_1 w=20 l=10
+ $ matched to XC3p
XM3 bit3p bank3 bit3n vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
+ $ eight times the LSB switch
XR3p bit3p bank3_b vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ 51 kohm return
XR3n bit3n bank3_b vss sky130_fd_pr__res_high_po_0p35 l=50
+ $ matched to XR3p

.ends varactor_bank
