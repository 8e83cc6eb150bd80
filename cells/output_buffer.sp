* Output buffer

.subckt output_buffer tankp tankn outp outn vbuf vdd vss

* followers
* Junctions are the drawn stripes': each follower's drain takes the three outer
* stripes at vdd, so that only the two inner ones load the output.
XMfp vdd tankp outp vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=5.7 as=3.96 pd=37.9 ps=25.32
+ $ gm/ID 12 at 0.3 mA gives 3.6 mS, about 40 fF on the tank
XMfn vdd tankn outn vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=5.7 as=3.96 pd=37.9 ps=25.32
+ $ matched to XMfp

* sinks mirrored from vbuf
XMsp outp vbuf vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=30 ad=17.4 as=17.4 pd=128.7 ps=128.7
+ $ 30 copies of the 4/1 diode at 10 uA in the bias block
XMsn outn vbuf vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 nf=30 ad=17.4 as=17.4 pd=128.7 ps=128.7
+ $ matched to XMsp

.ends output_buffer
