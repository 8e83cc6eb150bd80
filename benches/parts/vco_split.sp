* VCO with split supplies

.subckt vco_split vdd_pair vdd_tail vdd_bank vdd_var vdd_buffer vdd_load vss ibias vtune bank0 bank1 bank2 bank3
+ bias_en fast outp outn
Xtank tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 vdd_pair vss tank
Xtail srcp srcn vtail_ref vtail_gate vcas vdd_tail vss tail_mirror
Xbuffer tankp tankn outp outn vbuf vdd_buffer vss output_buffer

* bias copies
* Each copy feeds one group and leaves its other outputs unloaded, which moves
* nothing that the group sees. The vvar copy holds the tuning line, and the
* others short their tuning capacitor to vss.
Xbias_tail ibias bias_en fast vtail_ref vtail_gate vcas tail_vbuf tail_vvar tail_vraw vss vdd_tail vss bias
Xbias_bank bank_ibias bias_en fast bank_vtail_ref bank_vtail_gate bank_vcas bank_vbuf bank_vvar vraw vss vdd_bank vss bias
Xbias_var var_ibias bias_en fast var_vtail_ref var_vtail_gate var_vcas var_vbuf vvar var_vraw vtune vdd_var vss bias
Xbias_buffer buffer_ibias bias_en fast buffer_vtail_ref buffer_vtail_gate buffer_vcas vbuf buffer_vvar buffer_vraw
+ vss vdd_buffer vss bias

* lines between blocks, as cells/vco.sp estimates them
Cline_srcp srcp vss 10f
Cline_srcn srcn vss 10f
Cline_vvar vvar vss 30f
Cline_vtail_ref vtail_ref vss 20f
Cline_vcas vcas vss 20f
Cline_vbuf vbuf vss 20f
Cline_outp outp vss 30f
Cline_outn outn vss 30f

* bench currents of the copies
Xsource_bank bank_ibias vdd_load vss bias_source
Xsource_var var_ibias vdd_load vss bias_source
Xsource_buffer buffer_ibias vdd_load vss bias_source

.ends vco_split
