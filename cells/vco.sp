* VCO macro

.subckt vco vdd vss ibias vtune bank0 bank1 bank2 bank3 bias_en fast outp outn
Xtank tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 vdd vss tank
Xtail srcp srcn vtail_ref vtail_gate vcas vdd vss tail_mirror
Xbias ibias bias_en fast vtail_ref vtail_gate vcas vbuf vvar vraw vtune vdd vss bias
Xbuffer tankp tankn outp outn vbuf vdd vss output_buffer
.ends vco
