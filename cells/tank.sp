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
Rtrackp padp tankp sky130_fd_pr__res_generic_m5 w=39.98 l=13.15
+ $ drawn width and length of the tankp track on met5
Rtrackn padn tankn sky130_fd_pr__res_generic_m5 w=39.98 l=13.15
+ $ drawn width and length of the tankn track on met5

Xcore tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 wellp welln vdd vss vco_core

* p-well to deep n-well junctions
* Magic extracts no junction between the pair's p-well islands and the deep
* n-well, so it is added here. The kit's pw2dn diode puts a series resistance
* of about 3e-12 ohm on a junction of this area, which leaves its inner node
* singular in ngspice's operating point, so each junction is written as its
* capacitance at 0.7 V of reverse bias, scaled by the kit's junction corner.
* The bias across it stays near one VGS, which is why a fixed value serves.
Cpwellp srcp vdd {123f*sw_func_pw_dnw_cj}
+ $ drawn p-well of the two srcp islands, 317.52 um2 and 100.8 um, at the kit's cj and cjsw of pw2dn
Cpwelln srcn vdd {123f*sw_func_pw_dnw_cj}
+ $ matched to Cpwellp

.ends tank
