Wake bench

.param vtune=0.8 b0=0 b1=0 b2=0 b3=1
.param ibias_scale=1
.param t_en=150n

* Ramp both supplies from zero and start with no operating point
Vsupply vdd 0 pwl(0 0 100n {vdd})
Vload vdd_load 0 pwl(0 0 100n {vdd})
.include parts/vco_harness.sp
.include parts/seed.sp
.include parts/wake_sequencer_cosim.sp

* Reference clock with 1 ns edges through 50 ohm
Vclock clock_set 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclock clock_set clk 50

* Hold en low through the supply ramp, then enable
Ven en_set 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
Ren en_set en 1k

Xsequencer clk en bias_en fast ready vdd 0 wake_sequencer_cosim

.options method=trap gminsteps=0
.control
save v(en) v(ready) v(xvco.tankp) v(xvco.tankn) v(outp) v(outn) v(divp) v(divn)
set numdgt=12
tran 1p 3.75u 0 5.7p uic
let carrier = v(outp) - v(outn)
let divider = v(divp) - v(divn)
wrdata wake.txt v(en) v(ready) v(xvco.tankp) v(xvco.tankn) carrier divider
.endc
.end
