* bench bias source

.subckt bias_source ibias vdd vss scale=1

* reference, the one ideal element, sets both gates at scale times 20 uA
iref gcas vss dc {20u*scale}

* Rcas holds the source of the output device at about 0.25 V below vdd.
* $ 53/1.41 high poly, 12.5 kohm, 0.25 V at 20 uA
xrcas gsrc gcas vss sky130_fd_pr__res_high_po w=1.41 l=53
* $ 4 fingers of 10/2, L 2 for output resistance
xref rsrc gsrc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* $ 4 fingers of 10/1, cascode of the reference
xrefcas gsrc gcas rsrc vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* output, a copy of the reference
* $ as the reference
xout osrc gsrc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* $ as the reference cascode
xoutcas ibias gcas osrc vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

.ends bias_source
