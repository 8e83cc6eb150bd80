Wake bench

.param vtune=0.8 b0=0 b1=0 b2=0 b3=1
.param ibias_scale=1
.param t_en=150n

* Ramp both supplies from zero and start with no operating point
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vload vdd_load 0 pwl(0 0 100n {vdd})
.include parts/macro_harness.sp
.include parts/wake_sequencer_cosim.sp

* Seed the start as parts/seed.sp does, into the macro's tank
Iseed 0 xmacro.xvco.tankp dc 0 trrandom(2 1n 0.37n 4n 0)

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
