* VCO macro

.subckt vco vdd vss ibias vtune bank0 bank1 bank2 bank3 bias_en fast outp outn

* inductor halves
Lp vdd tankp_l 3.2n
Rp tankp_l tankp 3.54
Ln vdd tankn_l 3.2n
Rn tankn_l tankn 3.54

Xcore tankp tankn srcp srcn vtune vvar bank0 bank1 bank2 bank3 vdd vss vco_core
Xtail srcp srcn vtail_ref vtail_gate vcas vss tail_mirror
Xbias ibias bias_en fast vtail_ref vtail_gate vcas vbuf vvar vdd vss bias
Xbuffer tankp tankn outp outn vbuf vdd vss output_buffer

.ends vco
