* VCO core

.subckt vco_core tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 wellp welln vdd vss
Xpair tankp tankn srcp srcn vdd vss colpitts_pair
Xbank tankp tankn vtune vvar vraw bank0 bank1 bank2 bank3 wellp welln vss varactor_bank
.ends vco_core
