Wake bench

.param vtune=0.8 b0=0 b1=0 b2=0 b3=1
.param ibias_scale=1
.param t_en=150n

* Ramp both supplies from zero and start with no operating point
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vload vdd_load 0 pwl(0 0 100n {vdd})
.include parts/macro_harness.sp
.include parts/wake_sequencer_cosim.sp

* Start from the extracted core's own asymmetry as the supply ramps
* A trrandom seed would need a delay to keep its steps off the reference's edges,
* whose breakpoints beside one of its steps once stopped a run with a timestep
* too small, and ngspice 45 gives no current from a trrandom source with a delay.

* Hold en low through the supply ramp, then enable
Ven en_set 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
Ren en_set en 1k

.options method=trap gminsteps=0
.control
save v(en) v(ready) v(xmacro.xvco.tankp) v(xmacro.xvco.tankn) v(outp) v(outn) v(divp) v(divn) v(xmacro.xvco.vraw) v(xmacro.xvco.vvar)
set numdgt=12
tran 1p 3.75u 0 5.7p uic
let carrier = v(outp) - v(outn)
let divider = v(divp) - v(divn)
wrdata wake.txt v(en) v(ready) v(xmacro.xvco.tankp) v(xmacro.xvco.tankn) carrier divider v(xmacro.xvco.vraw) v(xmacro.xvco.vvar)
.endc
.end
