* Output buffer

.subckt output_buffer tankp tankn outp outn vbuf vdd vss

* followers
XMfp vdd tankp outp vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.5 as=5.2 pd=2 ps=15
+ $ gm/ID 12 at 0.3 mA gives 3.6 mS, about 40 fF on the tank
XMfn vdd tankn outn vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.5 as=5.2 pd=2 ps=15
+ $ matched to XMfp

* sinks mirrored from vbuf
XMsp outp vbuf vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=30 ad=17.4 as=18 pd=9 ps=26
+ $ 30 copies of the 4/1 diode at 10 uA in the bias block
XMsn outn vbuf vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=30 ad=17.4 as=18 pd=9 ps=26
+ $ matched to XMsp

* wire loads
Cwire_outp outp vss 30f
+ $ the output line from the follower to the macro's pin
Cwire_outn outn vss 30f
+ $ matched to Cwire_outp

.ends output_buffer
