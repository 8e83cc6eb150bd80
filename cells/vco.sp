* VCO macro

.subckt vco vdd vss ibias vtune bank0 bank1 bank2 bank3 bias_en fast outp outn
Xtank tankp tankn srcp srcn vtune vvar vraw bank0 bank1 bank2 bank3 vdd vss tank
Xtail srcp srcn vtail_ref vtail_gate vcas vdd vss tail_mirror
Xbias ibias bias_en fast vtail_ref vtail_gate vcas vbuf vvar vraw vtune vdd vss bias
Xbuffer tankp tankn outp outn vbuf vdd vss output_buffer

* lines between blocks
* Each drawn block's extraction holds its own wiring. The lines that join the
* blocks are estimated here until the vco level is drawn.
Cline_srcp srcp vss 10f
+ $ the source line from the pair's island to the cascode drains
Cline_srcn srcn vss 10f
+ $ matched to Cline_srcp
Cline_vvar vvar vss 30f
+ $ the vvar line from the bias block to the bank
Cline_vtail_ref vtail_ref vss 20f
+ $ the reference line to the tail mirror's diode
Cline_vcas vcas vss 20f
+ $ the cascode gate line to the tail mirror
Cline_vbuf vbuf vss 20f
+ $ the sink gate line to the output buffer
Cline_outp outp vss 30f
+ $ the output line from the follower to the macro's pin
Cline_outn outn vss 30f
+ $ matched to Cline_outp
.ends vco
