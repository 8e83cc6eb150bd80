* bench bias source

.subckt bias_source ibias vdd vss scale=1

* reference
iref gcas vss dc {20u*scale}
+ $ scale times the 20 uA bench current, the one ideal element, sets both gates

* Rcas holds the source of the output device at about 0.25 V below vdd.
xrcas gsrc gcas vss sky130_fd_pr__res_high_po w=1.41 l=53
+ $ 53/1.41 high poly, 12.5 kohm, holds the output device's source 0.25 V below vdd at 20 uA
xref rsrc gsrc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
+ $ 4 fingers of 10/2, L 2 for output resistance
xrefcas gsrc gcas rsrc vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
+ $ 4 fingers of 10/1, cascode of the reference

* output
xout osrc gsrc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
+ $ matched to xref
xoutcas ibias gcas osrc vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
+ $ matched to xrefcas

.ends bias_source
