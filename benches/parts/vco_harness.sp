* VCO bench harness

.include ../../cells/vco.sp
.include ../../cells/tank.sp
.include ../../cells/vco_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Xvco vdd 0 ibias vtune bank0 bank1 bank2 bank3 bias_en fast outp outn vco
.include bench_sources.sp

* Start the operating point at the varactors' bias levels, for the same reason
* that the benches use source stepping.
.nodeset v(xvco.vvar)=1 v(xvco.vraw)=1 v(xvco.xbias.vfilt)=1 v(vtune)=0.8
.nodeset v(xvco.xtank.wellp)=0.8 v(xvco.xtank.welln)=0.8
