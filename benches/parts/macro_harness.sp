* Macro bench harness

.include ../../cells/islecolpittsvco.sp
.include ../../cells/vco.sp
.include ../../cells/tank.sp
.include ../../cells/vco_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Xmacro vdd 0 clk en ibias vtune bank0 bank1 bank2 bank3 outp outn ready islecolpittsvco
.include bench_sources.sp

* reference clock with 1 ns edges through 50 ohm
Vclock clock_set 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclock clock_set clk 50

* ready into the next gate
Cready ready 0 5f

