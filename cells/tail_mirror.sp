* tail mirror

.subckt tail_mirror srcp srcn vtail_ref vtail_gate vcas vdd vss

* reference
xref dref vtail_ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
+ $ 5 fingers of 4/1 at 10 uA each, gm/ID 12.5, the unit of the 1:25 ratio
xrefcas vtail_ref vcas dref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
+ $ 5 fingers of 2/0.5, a low-voltage cascode that holds dref where the sinks' drains sit

* sink for srcp
xsinkp sinkp vtail_gate vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=125 ad=73.08 as=73.08 pd=540.5 ps=540.5
+ $ 125 fingers of 4/1, 1.25 mA, vdsat 0.12 to 0.16 V, L 1 for output resistance and matching
xcasp srcp vcas sinkp vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=125 ad=36.54 as=36.54 pd=288.5 ps=288.5
+ $ 125 fingers of 2/0.5, half the sink's width, puts 0.13 pF on srcp

* sink for srcn
xsinkn sinkn vtail_gate vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=125 ad=73.08 as=73.08 pd=540.5 ps=540.5
+ $ matched to xsinkp
xcasn srcn vcas sinkn vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=125 ad=36.54 as=36.54 pd=288.5 ps=288.5
+ $ matched to xcasp

* supply ripple return
* Feed each source's ripple current from vdd into its cascode's source, so that
* the pair does not supply it. The sources follow a supply ripple, and the 1.5 pF
* from each to vss would otherwise draw it from the pair and move the amplitude
* and, through the varactors, the frequency.
xsupplyp sinkp vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
+ $ 1.46 pF, the C2 MIMs, the cascode drain and the source wiring to vss, top plate on the cascode source
xsupplyn sinkn vdd sky130_fd_pr__cap_mim_m3_1 w=27 l=27
+ $ matched to xsupplyp

* gate filter capacitor
xfilter1 vtail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
+ $ 1.8 pF, four of them with the sinks' 5.5 pF of gate set the corner behind 214 kohm near 59 kHz at tt
xfilter2 vtail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
+ $ matched to xfilter1
xfilter3 vtail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
+ $ matched to xfilter1
xfilter4 vtail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
+ $ matched to xfilter1

.ends tail_mirror
