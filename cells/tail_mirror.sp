* tail mirror

.subckt tail_mirror srcp srcn vtail_ref vtail_gate vcas vss

* reference, low-voltage cascode so its drain sits where the sinks' drains sit
* $ 5 fingers of 4/1 at 10 uA each, gm/ID 12.5, the unit of the 1:25 ratio
xref dref vtail_ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* $ 5 fingers of 2/0.5 at 10 uA each, same density as the sink cascodes
xrefcas vtail_ref vcas dref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* sink for srcp
* $ 125 fingers of 4/1, 1.25 mA, vdsat 0.12 to 0.16 V, L 1 for output resistance and matching
xsinkp sinkp vtail_gate vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=125 ad=73.08 as=73.08 pd=540.5 ps=540.5
* $ 125 fingers of 2/0.5, vdsat 0.12 to 0.16 V, half the sink's width, puts 0.13 pF on srcp
xcasp srcp vcas sinkp vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=125 ad=36.54 as=36.54 pd=288.5 ps=288.5

* sink for srcn
* $ as the srcp sink
xsinkn sinkn vtail_gate vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=125 ad=73.08 as=73.08 pd=540.5 ps=540.5
* $ as the srcp cascode
xcasn srcn vcas sinkn vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=125 ad=36.54 as=36.54 pd=288.5 ps=288.5

* gate filter capacitor, bottom plate on vss
* $ 4 x 1.8 pF, with the sinks' 5.5 pF of gate the corner behind 200 kohm is 48 to 65 kHz
xfilter1 vtail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xfilter2 vtail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xfilter3 vtail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xfilter4 vtail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
Cwire_srcp srcp vss 10f
Cwire_srcn srcn vss 10f
Cwire_vcas vcas vss 15f

.ends tail_mirror
