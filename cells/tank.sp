* VCO tank

.subckt tank tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 vdd vss

* inductor halves
Lp vdd inductorp 3.2n
+ $ half of the lumped 6.4 nH off the die, uncoupled since that is the harder case for the common mode
Rp inductorp padp 3.54
+ $ loss of a 3.2 nH half at Q 10 and 1.76 GHz
Ln vdd inductorn 3.2n
+ $ matched to Lp
Rn inductorn padn 3.54
+ $ matched to Rp

* tank tracks from the inductor to the core
Rtrackp padp tankp sky130_fd_pr__res_generic_m5 w=20 l=30
+ $ drawn width and length of the tankp track on met5
Rtrackn padn tankn sky130_fd_pr__res_generic_m5 w=20 l=30
+ $ drawn width and length of the tankn track on met5

Xcore tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 wellp welln vdd vss vco_core

* junctions that the core's extraction leaves out
XDp srcp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=360p perim=84u
+ $ p-well of the pair's srcp islands over the deep n-well, in m and m2 since the diode takes no scale
XDn srcn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=360p perim=84u
+ $ matched to XDp
XDdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1000p perim=130u
+ $ the pair's deep n-well over the substrate
XDwellp vss wellp sky130_fd_pr__model__parasitic__diode_pd2nw area=400p perim=120u
+ $ n-well of half B on tankp over the substrate
XDwelln vss welln sky130_fd_pr__model__parasitic__diode_pd2nw area=400p perim=120u
+ $ matched to XDwellp

.ends tank
