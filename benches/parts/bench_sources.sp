* Bench sources and loads

.include bias_source.sp
.include divider_input.sp

* The divider input, the bench current source and the bench's drivers run from
* their own supply vdd_load, which each deck sets, so the VCO's supply current
* holds only the macro.
Xdivider outp outn divp divn vdd_load 0 divider_input

* bench current, read by a 0 V source at the bias input
* ibias_scale comes from the corner, or else from the deck or the command bench's header, which set 1.
Xsource ibias_source vdd_load 0 bias_source scale={ibias_scale}
Vbias_sense ibias_source ibias 0

* tuning voltage through the loop filter's 1 kohm
Vtune vtune_set 0 {vtune}
Rtune vtune_set vtune 1k

* static bank pins
Vbank0 bank0_set 0 {b0*vdd}
Rbank0 bank0_set bank0 1k
Vbank1 bank1_set 0 {b1*vdd}
Rbank1 bank1_set bank1 1k
Vbank2 bank2_set 0 {b2*vdd}
Rbank2 bank2_set bank2 1k
Vbank3 bank3_set 0 {b3*vdd}
Rbank3 bank3_set bank3 1k
