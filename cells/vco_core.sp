* VCO core

.subckt vco_core tankp tankn srcp srcn vtune vvar bank0 bank1 bank2 bank3 vdd vss
Xpair tankp tankn srcp srcn vdd vss colpitts_pair
Xbank tankp tankn vtune vvar bank0 bank1 bank2 bank3 vdd vss varactor_bank
.ends vco_core
